odisyn logic through d_cosim, decoding and CLK-to-D

.param vdd=1.2
.csparam vdd_level={vdd}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/odisyn_logic_cosim.spice

VDD VDD 0 {vdd}

* clock, reset and DEM
* CLK crosses half of VDD rising at 10 ns + 20 ns * cycle. RST_N is released in
* the high phase of cycle 1, pulled low again in the high phase of cycle 10 and
* released once more in that of cycle 12, away from any clock edge, to show the
* asynchronous clear. DEM is raised in cycle 13 and lowered in cycle 18, each
* 7 ns after the rising edge.
VCLK clk_source 0 PULSE(0 {vdd} 9.95n 100p 100p 9.9n 20n)
RCLK clk_source CLK 1k
VRST rst_n_source 0 PWL(0 0 35n 0 35.1n {vdd} 215n {vdd} 215.1n 0 255n 0 255.1n {vdd})
RRST rst_n_source RST_N 1k
VDEM dem_source 0 PWL(0 0 277n 0 277.1n {vdd} 377n {vdd} 377.1n 0)
RDEM dem_source DEM 1k

* code sequence
* Each code is applied 5 ns before the edge that samples it: 255 twice in
* reset, then 0, 1, 15, 16, 127, 128, 255, 170, and 255 three times more in
* reset; then 117 with DEM at 0, 150, 60, 255, 200 and 45 with DEM at 1, whose
* rotation wraps, and 117 with DEM at 0 again.
VCODE0 code0_source 0 PWL(0 {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 105n {vdd} 105.1n 0
+ 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0 165n 0 165.1n {vdd} 185n {vdd} 185.1n 0
+ 205n 0 205.1n {vdd} 285n {vdd} 285.1n 0 325n 0 325.1n {vdd} 345n {vdd} 345.1n 0
+ 365n 0 365.1n {vdd})
VCODE1 code1_source 0 PWL(0 {vdd} 45n {vdd} 45.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0
+ 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0 165n 0 165.1n {vdd} 265n {vdd} 265.1n 0
+ 285n 0 285.1n {vdd} 305n {vdd} 305.1n 0 325n 0 325.1n {vdd} 345n {vdd} 345.1n 0)
VCODE2 code2_source 0 PWL(0 {vdd} 45n {vdd} 45.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0
+ 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0 165n 0 165.1n {vdd} 185n {vdd} 185.1n 0
+ 205n 0 205.1n {vdd} 345n {vdd} 345.1n 0 365n 0 365.1n {vdd})
VCODE3 code3_source 0 PWL(0 {vdd} 45n {vdd} 45.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0
+ 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0 165n 0 165.1n {vdd} 265n {vdd} 265.1n 0
+ 305n 0 305.1n {vdd} 385n {vdd} 385.1n 0)
VCODE4 code4_source 0 PWL(0 {vdd} 45n {vdd} 45.1n 0 105n 0 105.1n {vdd} 145n {vdd} 145.1n 0
+ 165n 0 165.1n {vdd} 185n {vdd} 185.1n 0 205n 0 205.1n {vdd} 345n {vdd} 345.1n 0
+ 385n 0 385.1n {vdd})
VCODE5 code5_source 0 PWL(0 {vdd} 45n {vdd} 45.1n 0 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0
+ 165n 0 165.1n {vdd} 285n {vdd} 285.1n 0 305n 0 305.1n {vdd} 345n {vdd} 345.1n 0
+ 365n 0 365.1n {vdd})
VCODE6 code6_source 0 PWL(0 {vdd} 45n {vdd} 45.1n 0 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0
+ 165n 0 165.1n {vdd} 185n {vdd} 185.1n 0 205n 0 205.1n {vdd} 285n {vdd} 285.1n 0
+ 325n 0 325.1n {vdd} 365n {vdd} 365.1n 0 385n 0 385.1n {vdd})
VCODE7 code7_source 0 PWL(0 {vdd} 45n {vdd} 45.1n 0 145n 0 145.1n {vdd} 265n {vdd} 265.1n 0
+ 285n 0 285.1n {vdd} 305n {vdd} 305.1n 0 325n 0 325.1n {vdd} 365n {vdd} 365.1n 0)
RCODE0 code0_source CODE0 1k
RCODE1 code1_source CODE1 1k
RCODE2 code2_source CODE2 1k
RCODE3 code3_source CODE3 1k
RCODE4 code4_source CODE4 1k
RCODE5 code5_source CODE5 1k
RCODE6 code6_source CODE6 1k
RCODE7 code7_source CODE7 1k

XLOGIC CLK DEM RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 VDD 0
+ odisyn_logic_cosim

* latch inputs
CD0 D0 0 5f
CD1 D1 0 5f
CD2 D2 0 5f
CD3 D3 0 5f
CD4 D4 0 5f
CD5 D5 0 5f
CD6 D6 0 5f
CD7 D7 0 5f
CD8 D8 0 5f
CD9 D9 0 5f
CD10 D10 0 5f
CD11 D11 0 5f
CD12 D12 0 5f
CD13 D13 0 5f
CD14 D14 0 5f
CD15 D15 0 5f
CD16 D16 0 5f
CD17 D17 0 5f
CD18 D18 0 5f

.control
set num_threads=1
save clk rst_n dem code0 code1 code2 code3 code4 code5 code6 code7
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18
+ xlogic.bridge_d0 xlogic.bridge_d1 xlogic.bridge_d2 xlogic.bridge_d3
+ xlogic.bridge_d4 xlogic.bridge_d5 xlogic.bridge_d6 xlogic.bridge_d7
+ xlogic.bridge_d8 xlogic.bridge_d9 xlogic.bridge_d10 xlogic.bridge_d11
+ xlogic.bridge_d12 xlogic.bridge_d13 xlogic.bridge_d14 xlogic.bridge_d15
+ xlogic.bridge_d16 xlogic.bridge_d17 xlogic.bridge_d18
tran 5p 401n 0 20p

let half = vdd_level / 2
let low_rail = 0.1 * vdd_level
let high_rail = 0.9 * vdd_level
let period = 20n
let previous = vector(19)
let clk_to_d = 1
let clk_to_bridge = 1
let moves = 0

* figures for each cycle
* Measures print to /dev/null, so the log holds only the figures. A moving line
* is searched from the previous sample, not from the clock edge, so a line that
* moves early gives a negative delay instead of a failed measure. The bridge is
* timed where it has left its rail by 1% of VDD.
let cycle = 0
while cycle lt 20
  let search = 9n + cycle * period
  meas tran clk_edge when v(clk)=$&half rise=1 td=$&search > /dev/null
  let sample = clk_edge + period / 2
  let window = sample - period
  meas tran rst_n_edge find v(rst_n) at=$&clk_edge > /dev/null
  meas tran rst_n_sample find v(rst_n) at=$&sample > /dev/null
  let released = (rst_n_edge gt half) * (rst_n_sample gt half)
  meas tran dem_edge find v(dem) at=$&clk_edge > /dev/null
  let dem_state = dem_edge gt half

  let code = 0
  let bit = 0
  while bit lt 8
    meas tran level find v(code$&bit) at=$&clk_edge > /dev/null
    let code = code + (level gt half) * 2^bit
    let bit = bit + 1
  end

  let word = 0
  let off_rail = 0
  let line = 0
  while line lt 19
    meas tran level find v(d$&line) at=$&sample > /dev/null
    let state = level gt half
    let word = word + state * 2^line
    let off_rail = off_rail + (level gt low_rail) * (level lt high_rail)
    let last = previous[line]
    if (cycle gt 0) and (released gt 0.5) and (state ne last)
      meas tran crossing when v(d$&line)=$&half cross=1 td=$&window > /dev/null
      let delay = crossing - clk_edge
      if delay lt clk_to_d
        let clk_to_d = delay
      end
      let departure = (0.99 - 0.98 * state) * vdd_level
      meas tran crossing when v(xlogic.bridge_d$&line)=$&departure cross=1 td=$&window > /dev/null
      let delay = crossing - clk_edge
      if delay lt clk_to_bridge
        let clk_to_bridge = delay
      end
      let moves = moves + 1
    end
    let previous[line] = state
    let line = line + 1
  end

  echo "code_cycle$&cycle = $&code"
  echo "rst_n_cycle$&cycle = $&released"
  echo "dem_cycle$&cycle = $&dem_state"
  echo "lines_cycle$&cycle = $&word"
  echo "off_rail_cycle$&cycle = $&off_rail"
  let cycle = cycle + 1
end

let clk_to_d_ps = clk_to_d * 1e12
let clk_to_bridge_ps = clk_to_bridge * 1e12
echo "timed_moves = $&moves"
echo "clk_to_bridge_ps = $&clk_to_bridge_ps"
echo "clk_to_d_ps = $&clk_to_d_ps"
.endc

.end
