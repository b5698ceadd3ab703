odisyn latch timing, close, reset and power
.include $ROOT/spice/odisyn_latch.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param arrive_rise=0 arrive_fall=0

* latch under test on VDD alone, every other device on VDDX
VDD VDD 0 {vdd}
VDDX VDDX 0 {vdd}
VSOURCE switch_source 0 0.6
VDRAIN switch_drain 0 0.3

.subckt driver in out supply
XA mid in supply 0 sg13g2_inv_1
XB out mid supply 0 sg13g2_inv_1
.ends

.subckt switch_gate gate supply source drain
XM drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
CW gate 0 5f
.ends

* timing and power, d toggling 100 ps after each clk rise
VCLK clk_in 0 PWL(0 0 0.1n 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0 20.1n 0) r=0.1n
VD d_in 0 PWL(0 0 0.1n 0 10.05n 0 10.15n {vdd} 30.05n {vdd} 30.15n 0 40.1n 0) r=0.1n
VRST rst_in 0 PWL(0 0 1.95n 0 2.05n {vdd})
XCLK clk_in clk VDDX driver
XD d_in d VDDX driver
XRST rst_in rst_n VDDX driver
XDUT d clk rst_n swp swn VDD 0 odisyn_latch
XLP swp VDDX switch_source switch_drain switch_gate
XLN swn VDDX switch_source switch_drain switch_gate

* reset with clk held high, holding 1 while d is 0
VRCLK reset_clk_in 0 PWL(0 0 4.95n 0 5.05n {vdd})
VRD reset_d_in 0 PWL(0 {vdd} 5.95n {vdd} 6.05n 0)
VRRST reset_rst_in 0 PWL(0 {vdd} 7.95n {vdd} 8.05n 0)
XRCLK reset_clk_in reset_clk VDDX driver
XRD reset_d_in reset_d VDDX driver
XRRST reset_rst_in reset_rst_n VDDX driver
XRESET reset_d reset_clk reset_rst_n reset_swp reset_swn VDDX 0 odisyn_latch
XRLP reset_swp VDDX switch_source switch_drain switch_gate
XRLN reset_swn VDDX switch_source switch_drain switch_gate

* close, d moving arrive_rise or arrive_fall after clk rises at 3 ns
VCCLK close_clk_in 0 PWL(0 0 2.95n 0 3.05n {vdd})
VCDR close_rise_in 0 PWL(0 0 {2.95e-9+arrive_rise} 0 {3.05e-9+arrive_rise} {vdd})
VCDF close_fall_in 0 PWL(0 {vdd} {2.95e-9+arrive_fall} {vdd} {3.05e-9+arrive_fall} 0)
XCCLK close_clk_in close_clk VDDX driver
XCDR close_rise_in close_rise_d VDDX driver
XCDF close_fall_in close_fall_d VDDX driver
XCLOSER close_rise_d close_clk VDDX close_rise_swp close_rise_swn VDDX 0 odisyn_latch
XCLOSEF close_fall_d close_clk VDDX close_fall_swp close_fall_swn VDDX 0 odisyn_latch
XCRLP close_rise_swp VDDX switch_source switch_drain switch_gate
XCRLN close_rise_swn VDDX switch_source switch_drain switch_gate
XCFLP close_fall_swp VDDX switch_source switch_drain switch_gate
XCFLN close_fall_swn VDDX switch_source switch_drain switch_gate

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) vdd#branch clk swp swn reset_rst_n reset_swp close_clk close_rise_d close_fall_d close_rise_swp close_rise_swn close_fall_swp close_fall_swn

tran 3p 101n
meas tran supply find v(vdd) at=1n
let half = supply/2

* clk falls at 60 ns with d high and at 80 ns with d low
meas tran t_open_high when v(clk)=half fall=3
meas tran t_open_low when v(clk)=half fall=4
meas tran t_swp_fall when v(swp)=half fall=2
meas tran t_swn_rise when v(swn)=half rise=2
meas tran t_swn_fall when v(swn)=half fall=2
meas tran t_swp_rise when v(swp)=half rise=2
let swp_fall_ps = (t_swp_fall - t_open_high)*1e12
let swn_rise_ps = (t_swn_rise - t_open_high)*1e12
let swn_fall_ps = (t_swn_fall - t_open_low)*1e12
let swp_rise_ps = (t_swp_rise - t_open_low)*1e12
let fall_later = swn_fall_ps gt swp_fall_ps
let rise_later = swn_rise_ps gt swp_rise_ps
let delay_fall_ps = swp_fall_ps + (swn_fall_ps - swp_fall_ps)*fall_later
let delay_rise_ps = swp_rise_ps + (swn_rise_ps - swp_rise_ps)*rise_later
let fall_first = swp_fall_ps + (swn_fall_ps - swp_fall_ps)*(1 - fall_later)
let rise_first = swp_rise_ps + (swn_rise_ps - swp_rise_ps)*(1 - rise_later)
let latest = delay_fall_ps + (delay_rise_ps - delay_fall_ps)*(delay_rise_ps gt delay_fall_ps)
let earliest = fall_first + (rise_first - fall_first)*(rise_first lt fall_first)
let skew_ps = latest - earliest

* gates cross where swp equals swn
let gap = v(swp) - v(swn)
meas tran t_cross_high when gap=0 cross=3
meas tran t_cross_low when gap=0 cross=4
meas tran v_cross_high find v(swp) at=t_cross_high
meas tran v_cross_low find v(swp) at=t_cross_low
let cross_v = v_cross_high + (v_cross_low - v_cross_high)*(v_cross_low gt v_cross_high)

* held gates while d moves in the high phase
meas tran swp_held_low max v(swp) from=69n to=79.9n
meas tran swn_held_high min v(swn) from=69n to=79.9n
meas tran swp_held_high min v(swp) from=89n to=99.9n
meas tran swn_held_low max v(swn) from=89n to=99.9n
let hold_low_mv = 1e3*(swp_held_low + (swn_held_low - swp_held_low)*(swn_held_low gt swp_held_low))
let hold_high_mv = 1e3*(supply - swn_held_high + (swn_held_high - swp_held_high)*(swp_held_high lt swn_held_high))

meas tran t_reset when v(reset_rst_n)=half fall=1
meas tran t_reset_swp when v(reset_swp)=half rise=1
let reset_ns = (t_reset_swp - t_reset)*1e9

* two whole data periods
meas tran supply_current avg vdd#branch from=20.5n to=100.5n
let power_uw = -supply_current*supply*1e6

print swp_fall_ps swn_rise_ps swn_fall_ps swp_rise_ps
print delay_fall_ps delay_rise_ps skew_ps cross_v hold_low_mv hold_high_mv reset_ns power_uw

* search state lives in the const plot, because every tran makes a new plot
set half_v = $&half
setplot const
let rise_low = -100e-12
let rise_high = 300e-12
let fall_low = rise_low
let fall_high = rise_high
let rise_search = 1
let fall_search = 1
let rise_close = 0
let fall_close = 0
let step = 0
while step lt 10
  if step eq 0
    let rise_try = rise_low
    let fall_try = fall_low
  end
  if step eq 1
    let rise_try = rise_high
    let fall_try = fall_high
  end
  if step gt 1
    let rise_try = (rise_low + rise_high)/2
    let fall_try = (fall_low + fall_high)/2
  end
  alterparam arrive_rise = $&rise_try
  alterparam arrive_fall = $&fall_try
  reset
  tran 5p 6.8n
  meas tran t_close when v(close_clk)=$half_v rise=1
  meas tran t_rise_d when v(close_rise_d)=$half_v rise=1
  meas tran t_fall_d when v(close_fall_d)=$half_v fall=1
  meas tran rise_on min v(close_rise_swp) from=3n to=6.8n
  meas tran rise_off max v(close_rise_swn) from=3n to=6.8n
  meas tran fall_on min v(close_fall_swn) from=3n to=6.8n
  meas tran fall_off max v(close_fall_swp) from=3n to=6.8n
  let rise_at = (t_rise_d - t_close)*1e12
  let fall_at = (t_fall_d - t_close)*1e12
  let rise_passes = (rise_on lt $half_v) or (rise_off gt $half_v)
  let fall_passes = (fall_on lt $half_v) or (fall_off gt $half_v)
  set rise_at_v = $&rise_at
  set fall_at_v = $&fall_at
  set rise_passes_v = $&rise_passes
  set fall_passes_v = $&fall_passes
  setplot const
  let rise_at = $rise_at_v
  let fall_at = $fall_at_v
  let rise_passes = $rise_passes_v
  let fall_passes = $fall_passes_v

  * an early arrival that is held, or a late one that passes, ends the search there
  if rise_search eq 1 and step eq 0 and rise_passes eq 0
    let rise_close = rise_at
    let rise_search = 0
  end
  if rise_search eq 1 and step eq 1 and rise_passes eq 1
    let rise_close = rise_at
    let rise_search = 0
  end
  if rise_search eq 1 and step gt 0
    if rise_passes eq 1
      let rise_low = rise_try
    else
      let rise_high = rise_try
      let rise_close = rise_at
    end
  end
  if fall_search eq 1 and step eq 0 and fall_passes eq 0
    let fall_close = fall_at
    let fall_search = 0
  end
  if fall_search eq 1 and step eq 1 and fall_passes eq 1
    let fall_close = fall_at
    let fall_search = 0
  end
  if fall_search eq 1 and step gt 0
    if fall_passes eq 1
      let fall_low = fall_try
    else
      let fall_high = fall_try
      let fall_close = fall_at
    end
  end
  let step = step + 1
end
let close_rise_ps = rise_close
let close_fall_ps = fall_close
let close_ps = close_rise_ps + (close_fall_ps - close_rise_ps)*(close_fall_ps gt close_rise_ps)
print close_rise_ps close_fall_ps close_ps
.endc

.end
