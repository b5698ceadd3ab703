odisyn latch timing on each cell's own switches, close, hold, reset and power
.include $ROOT/spice/odisyn_latch.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param search=0 arrive_0=0 arrive_1=0 arrive_2=0 arrive_3=0

* each latch under test on a supply of its own, every other device on VDDX
VDD_0 VDD_0 0 {vdd}
VDD_1 VDD_1 0 {vdd}
VDD_2 VDD_2 0 {vdd}
VDD_3 VDD_3 0 {vdd}
VDD_UNARY VDD_UNARY 0 {vdd}
VDDX VDDX 0 {vdd}
VSOURCE switch_source 0 0.6
VDRAIN switch_drain 0 0.3

.subckt driver in out supply
XA mid in supply 0 sg13g2_inv_1
XB out mid supply 0 sg13g2_inv_1
.ends

* switch loads as the extraction of the drawn core holds them, every finger a device of its own;
* CLINE is the gate line of the extraction and CW the wiring estimate of the top level
.subckt switch_1 gate supply source drain
XF1 drain gate source supply sg13_lv_pmos w=1u l=0.13u ng=1
CLINE gate 0 0.21f
CW gate 0 4f
.ends

.subckt switch_2 gate supply source drain
XF1 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
CLINE gate 0 0.23f
CW gate 0 4f
.ends

.subckt switch_4 gate supply source drain
XF1 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
XF2 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
CLINE gate 0 0.44f
CW gate 0 4f
.ends

.subckt switch_8 gate supply source drain
XF1 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
XF2 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
XF3 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
XF4 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
CLINE gate 0 0.84f
CW gate 0 4f
.ends

.subckt switch_16 gate supply source drain
XF1 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
XF2 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
XF3 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
XF4 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
XF5 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
XF6 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
XF7 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
XF8 drain gate source supply sg13_lv_pmos w=2u l=0.13u ng=1
CLINE gate 0 1.65f
CW gate 0 4f
.ends

* stimulus of the main run: d toggles 100 ps after each clk rise, clk falls at 20 ns with d high
* and at 40 ns with d low, and rst_n falls at 72 ns with clk high, the latches holding 1 and d at 0
VCLK clk_main 0 PWL(0 0 0.1n 0 9.95n 0 10.05n {vdd*(1-search)} 19.95n {vdd*(1-search)} 20.05n 0 20.1n 0) r=0.1n
VD d_main 0 PWL(0 0 0.1n 0 10.05n 0 10.15n {vdd*(1-search)} 30.05n {vdd*(1-search)} 30.15n 0 40.1n 0) r=0.1n
VRST rst_in 0 PWL(0 {vdd} 71.95n {vdd} 72.05n 0)

* stimulus of the close search, added in series: clk rises at 1 ns and d moves arrive_k later,
* rising into cells 0 and 3 and falling into cell 1 and the unary cell
VCLK_SEARCH clk_in clk_main PWL(0 0 0.95n 0 1.05n {vdd*search})
VSD_0 d_in_0 d_main PWL(0 0 {0.95e-9+arrive_0} 0 {1.05e-9+arrive_0} {vdd*search})
VSD_1 d_in_1 d_main PWL(0 {vdd*search} {0.95e-9+arrive_1} {vdd*search} {1.05e-9+arrive_1} 0)
VSD_3 d_in_3 d_main PWL(0 0 {0.95e-9+arrive_2} 0 {1.05e-9+arrive_2} {vdd*search})
VSD_UNARY d_in_unary d_main PWL(0 {vdd*search} {0.95e-9+arrive_3} {vdd*search} {1.05e-9+arrive_3} 0)

XCLK_0 clk_in clk_0 VDDX driver
XD_0 d_in_0 d_0 VDDX driver
XRST_0 rst_in rst_n_0 VDDX driver
XDUT_0 d_0 clk_0 rst_n_0 swp_0 swn_0 VDD_0 0 odisyn_latch
XLP_0 swp_0 VDDX switch_source switch_drain switch_1
XLN_0 swn_0 VDDX switch_source switch_drain switch_1

XCLK_1 clk_in clk_1 VDDX driver
XD_1 d_in_1 d_1 VDDX driver
XRST_1 rst_in rst_n_1 VDDX driver
XDUT_1 d_1 clk_1 rst_n_1 swp_1 swn_1 VDD_1 0 odisyn_latch
XLP_1 swp_1 VDDX switch_source switch_drain switch_2
XLN_1 swn_1 VDDX switch_source switch_drain switch_2

XCLK_2 clk_in clk_2 VDDX driver
XD_2 d_main d_2 VDDX driver
XRST_2 rst_in rst_n_2 VDDX driver
XDUT_2 d_2 clk_2 rst_n_2 swp_2 swn_2 VDD_2 0 odisyn_latch
XLP_2 swp_2 VDDX switch_source switch_drain switch_4
XLN_2 swn_2 VDDX switch_source switch_drain switch_4

XCLK_3 clk_in clk_3 VDDX driver
XD_3 d_in_3 d_3 VDDX driver
XRST_3 rst_in rst_n_3 VDDX driver
XDUT_3 d_3 clk_3 rst_n_3 swp_3 swn_3 VDD_3 0 odisyn_latch
XLP_3 swp_3 VDDX switch_source switch_drain switch_8
XLN_3 swn_3 VDDX switch_source switch_drain switch_8

XCLK_UNARY clk_in clk_unary VDDX driver
XD_UNARY d_in_unary d_unary VDDX driver
XRST_UNARY rst_in rst_n_unary VDDX driver
XDUT_UNARY d_unary clk_unary rst_n_unary swp_unary swn_unary VDD_UNARY 0 odisyn_latch
XLP_UNARY swp_unary VDDX switch_source switch_drain switch_16
XLN_UNARY swn_unary VDDX switch_source switch_drain switch_16

* a truncation tolerance of 1 puts the time points on the edges; a fixed 3 ps step everywhere
* gave the same delays and crossings to 0.3 ps and 1 mV at seven times the cost
.options method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
set cells = ( 0 1 2 3 unary )
save vdd_0 clk_0 clk_1 clk_2 clk_3 clk_unary d_0 d_1 d_3 d_unary
save swp_0 swn_0 swp_1 swn_1 swp_2 swn_2 swp_3 swn_3 swp_unary swn_unary
save rst_n_0 rst_n_1 rst_n_2 rst_n_3 rst_n_unary i(vdd_0) i(vdd_1) i(vdd_2) i(vdd_3) i(vdd_unary)

tran 3p 74n 0 50p
meas tran supply find v(vdd_0) at=1n
let half = supply/2

let delay_fall_ps = 0
let delay_rise_ps = 0
let cross_v = 0
let hold_low_mv = 0
let hold_high_mv = 0
let reset_ns = 0
let power_uw = 0
let overlap_min_ps = 1e6
let overlap_max_ps = 0
let earliest_swp_fall = 1e6
let latest_swp_fall = 0
let earliest_swn_rise = 1e6
let latest_swn_rise = 0
let earliest_swn_fall = 1e6
let latest_swn_fall = 0
let earliest_swp_rise = 1e6
let latest_swp_rise = 0
foreach cell $cells
  * clk falls at 20 ns with d high and at 40 ns with d low
  meas tran t_open_high when v(clk_$cell)=half fall=1
  meas tran t_open_low when v(clk_$cell)=half fall=2
  meas tran t_swp_fall when v(swp_$cell)=half fall=1
  meas tran t_swn_rise when v(swn_$cell)=half rise=1
  meas tran t_swn_fall when v(swn_$cell)=half fall=1
  meas tran t_swp_rise when v(swp_$cell)=half rise=1
  let swp_fall_ps_$cell = (t_swp_fall - t_open_high)*1e12
  let swn_rise_ps_$cell = (t_swn_rise - t_open_high)*1e12
  let swn_fall_ps_$cell = (t_swn_fall - t_open_low)*1e12
  let swp_rise_ps_$cell = (t_swp_rise - t_open_low)*1e12

  * each edge apart over the cells
  let earliest_swp_fall = earliest_swp_fall + (swp_fall_ps_$cell - earliest_swp_fall)*(swp_fall_ps_$cell lt earliest_swp_fall)
  let latest_swp_fall = latest_swp_fall + (swp_fall_ps_$cell - latest_swp_fall)*(swp_fall_ps_$cell gt latest_swp_fall)
  let earliest_swn_rise = earliest_swn_rise + (swn_rise_ps_$cell - earliest_swn_rise)*(swn_rise_ps_$cell lt earliest_swn_rise)
  let latest_swn_rise = latest_swn_rise + (swn_rise_ps_$cell - latest_swn_rise)*(swn_rise_ps_$cell gt latest_swn_rise)
  let earliest_swn_fall = earliest_swn_fall + (swn_fall_ps_$cell - earliest_swn_fall)*(swn_fall_ps_$cell lt earliest_swn_fall)
  let latest_swn_fall = latest_swn_fall + (swn_fall_ps_$cell - latest_swn_fall)*(swn_fall_ps_$cell gt latest_swn_fall)
  let earliest_swp_rise = earliest_swp_rise + (swp_rise_ps_$cell - earliest_swp_rise)*(swp_rise_ps_$cell lt earliest_swp_rise)
  let latest_swp_rise = latest_swp_rise + (swp_rise_ps_$cell - latest_swp_rise)*(swp_rise_ps_$cell gt latest_swp_rise)
  let delay_fall_ps = delay_fall_ps + (swp_fall_ps_$cell - delay_fall_ps)*(swp_fall_ps_$cell gt delay_fall_ps)
  let delay_fall_ps = delay_fall_ps + (swn_fall_ps_$cell - delay_fall_ps)*(swn_fall_ps_$cell gt delay_fall_ps)
  let delay_rise_ps = delay_rise_ps + (swp_rise_ps_$cell - delay_rise_ps)*(swp_rise_ps_$cell gt delay_rise_ps)
  let delay_rise_ps = delay_rise_ps + (swn_rise_ps_$cell - delay_rise_ps)*(swn_rise_ps_$cell gt delay_rise_ps)

  * designed overlap, one gate falling to the other rising, for d rising and d falling
  let overlap_up_ps_$cell = swn_rise_ps_$cell - swp_fall_ps_$cell
  let overlap_down_ps_$cell = swp_rise_ps_$cell - swn_fall_ps_$cell
  let overlap_min_ps = overlap_min_ps + (overlap_up_ps_$cell - overlap_min_ps)*(overlap_up_ps_$cell lt overlap_min_ps)
  let overlap_max_ps = overlap_max_ps + (overlap_up_ps_$cell - overlap_max_ps)*(overlap_up_ps_$cell gt overlap_max_ps)
  let overlap_min_ps = overlap_min_ps + (overlap_down_ps_$cell - overlap_min_ps)*(overlap_down_ps_$cell lt overlap_min_ps)
  let overlap_max_ps = overlap_max_ps + (overlap_down_ps_$cell - overlap_max_ps)*(overlap_down_ps_$cell gt overlap_max_ps)

  * gates cross where swp equals swn
  let gap = v(swp_$cell) - v(swn_$cell)
  meas tran t_cross_high when gap=0 cross=1
  meas tran t_cross_low when gap=0 cross=2
  meas tran v_cross_high find v(swp_$cell) at=t_cross_high
  meas tran v_cross_low find v(swp_$cell) at=t_cross_low
  let cross_v_$cell = v_cross_high + (v_cross_low - v_cross_high)*(v_cross_low gt v_cross_high)
  let cross_v = cross_v + (cross_v_$cell - cross_v)*(cross_v_$cell gt cross_v)

  * held gates while d moves in the high phase
  meas tran swp_held_low max v(swp_$cell) from=29n to=39.9n
  meas tran swn_held_high min v(swn_$cell) from=29n to=39.9n
  meas tran swp_held_high min v(swp_$cell) from=49n to=59.9n
  meas tran swn_held_low max v(swn_$cell) from=49n to=59.9n
  let low_mv = 1e3*(swp_held_low + (swn_held_low - swp_held_low)*(swn_held_low gt swp_held_low))
  let high_mv = 1e3*(supply - swn_held_high + (swn_held_high - swp_held_high)*(swp_held_high lt swn_held_high))
  let hold_low_mv = hold_low_mv + (low_mv - hold_low_mv)*(low_mv gt hold_low_mv)
  let hold_high_mv = hold_high_mv + (high_mv - hold_high_mv)*(high_mv gt hold_high_mv)

  meas tran t_reset when v(rst_n_$cell)=half fall=1
  meas tran t_reset_swp when v(swp_$cell)=half rise=2
  let reset_ns_$cell = (t_reset_swp - t_reset)*1e9
  let reset_ns = reset_ns + (reset_ns_$cell - reset_ns)*(reset_ns_$cell gt reset_ns)

  * one whole data period
  meas tran supply_current avg i(vdd_$cell) from=20.5n to=60.5n
  let power_uw_$cell = -supply_current*supply*1e6
  let power_uw = power_uw + (power_uw_$cell - power_uw)*(power_uw_$cell gt power_uw)
end

let skew_swp_fall_ps = latest_swp_fall - earliest_swp_fall
let skew_swn_rise_ps = latest_swn_rise - earliest_swn_rise
let skew_swn_fall_ps = latest_swn_fall - earliest_swn_fall
let skew_swp_rise_ps = latest_swp_rise - earliest_swp_rise
let skew_ps = skew_swp_fall_ps
let skew_ps = skew_ps + (skew_swn_rise_ps - skew_ps)*(skew_swn_rise_ps gt skew_ps)
let skew_ps = skew_ps + (skew_swn_fall_ps - skew_ps)*(skew_swn_fall_ps gt skew_ps)
let skew_ps = skew_ps + (skew_swp_rise_ps - skew_ps)*(skew_swp_rise_ps gt skew_ps)
let power_total_uw = power_uw_0 + power_uw_1 + power_uw_2 + power_uw_3 + 15*power_uw_unary
print swp_fall_ps_0 swn_rise_ps_0 swn_fall_ps_0 swp_rise_ps_0 overlap_up_ps_0 overlap_down_ps_0
print swp_fall_ps_1 swn_rise_ps_1 swn_fall_ps_1 swp_rise_ps_1 overlap_up_ps_1 overlap_down_ps_1
print swp_fall_ps_2 swn_rise_ps_2 swn_fall_ps_2 swp_rise_ps_2 overlap_up_ps_2 overlap_down_ps_2
print swp_fall_ps_3 swn_rise_ps_3 swn_fall_ps_3 swp_rise_ps_3 overlap_up_ps_3 overlap_down_ps_3
print swp_fall_ps_unary swn_rise_ps_unary swn_fall_ps_unary swp_rise_ps_unary overlap_up_ps_unary overlap_down_ps_unary
print skew_swp_fall_ps skew_swn_rise_ps skew_swn_fall_ps skew_swp_rise_ps skew_ps overlap_min_ps overlap_max_ps
print cross_v_0 cross_v_1 cross_v_2 cross_v_3 cross_v_unary reset_ns_0 reset_ns_1 reset_ns_2 reset_ns_3 reset_ns_unary
print power_uw_0 power_uw_1 power_uw_2 power_uw_3 power_uw_unary power_total_uw
print delay_fall_ps delay_rise_ps cross_v hold_low_mv hold_high_mv reset_ns power_uw

* close search on cells 0, 1, 3 and a unary cell, d rising into cells 0 and 3 and falling into the
* others; its state lives in the const plot, because every tran makes a new plot
set half_v = $&half
setplot const
let low = unitvec(4)*(-100e-12)
let high = unitvec(4)*300e-12
let searching = unitvec(4)
let close = vector(4)*0
let step = 0
alterparam search = 1
while step lt 10
  if step eq 0
    let try = low
  end
  if step eq 1
    let try = high
  end
  if step gt 1
    let try = (low + high)/2
  end
  foreach index 0 1 2 3
    let value = try[$index]
    alterparam arrive_$index = $&value
  end
  reset
  tran 5p 3.5n 0 20p
  set search_plot = $curplot
  setplot const
  let position = 0
  foreach cell 0 1 3 unary
    setplot $search_plot
    meas tran t_close when v(clk_$cell)=$half_v rise=1
    meas tran t_d when v(d_$cell)=$half_v cross=1
    meas tran swp_low min v(swp_$cell) from=1n to=3.5n
    meas tran swp_high max v(swp_$cell) from=1n to=3.5n
    meas tran swn_low min v(swn_$cell) from=1n to=3.5n
    meas tran swn_high max v(swn_$cell) from=1n to=3.5n
    let arrival = (t_d - t_close)*1e12
    let passes = ((swp_low lt $half_v) and (swp_high gt $half_v)) or ((swn_low lt $half_v) and (swn_high gt $half_v))
    set arrival_v = $&arrival
    set passes_v = $&passes
    setplot const
    set index_v = $&position

    * an early arrival that is held, or a late one that passes, ends the search there
    if searching[$index_v] eq 1 and step eq 0 and $passes_v eq 0
      let close[$index_v] = $arrival_v
      let searching[$index_v] = 0
    end
    if searching[$index_v] eq 1 and step eq 1 and $passes_v eq 1
      let close[$index_v] = $arrival_v
      let searching[$index_v] = 0
    end
    if searching[$index_v] eq 1 and step gt 0
      if $passes_v eq 1
        let low[$index_v] = try[$index_v]
      else
        let high[$index_v] = try[$index_v]
        let close[$index_v] = $arrival_v
      end
    end
    let position = position + 1
  end
  let step = step + 1
end
let close_ps_0 = close[0]
let close_ps_1 = close[1]
let close_ps_3 = close[2]
let close_ps_unary = close[3]
let close_ps = vecmax(close)
print close_ps_0 close_ps_1 close_ps_3 close_ps_unary close_ps
.endc

.end
