odisyn settling after a full-scale code step, 0 to 255 and back

.include $ROOT/benches/environment.inc
.include $ROOT/benches/whole_dac.inc

* plain thermometer
VDEM DEM 0 0

* 255 sampled at 110 ns and switched in at 120 ns, 0 sampled at 310 ns and switched in at 320 ns
VCODE CODEALL 0 PWL(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
RC0 CODEALL CODE0 1k
RC1 CODEALL CODE1 1k
RC2 CODEALL CODE2 1k
RC3 CODEALL CODE3 1k
RC4 CODEALL CODE4 1k
RC5 CODEALL CODE5 1k
RC6 CODEALL CODE6 1k
RC7 CODEALL CODE7 1k

.option method=gear reltol=1e-4
.control
* ngspice cuts trtol to 1 when XSPICE devices are present, which doubles the time points;
* the default of 7 holds for the analog blocks here
set xtrtol=7
save i(vmp) i(vmn) v(clk) v(vdd) v(xdut.xcore.c18)
tran 10p 520n 0 0.2n
linearize i(vmp) i(vmn) v(clk) v(vdd) v(xdut.xcore.c18)
let d = i(vmp) - i(vmn)
let up_final = d[31990]
let down_final = d[51990]
let lsb = (up_final - down_final) / 510
let up_error = abs(d - up_final)
let down_error = abs(d - down_final)
let band = 0.5 * lsb
let half = 0.5 * v(vdd)[0]
meas tran clk_up when v(clk)=$&half fall=1 td=115n
meas tran clk_down when v(clk)=$&half fall=1 td=315n
meas tran settled_up when up_error=band fall=last from=115n to=319n
meas tran settled_down when down_error=band fall=last from=315n to=519n
let up_ns = (settled_up - clk_up) * 1e9
let down_ns = (settled_down - clk_down) * 1e9
let worst = max(up_ns, down_ns)
echo "settling_up_ns = $&up_ns"
echo "settling_down_ns = $&down_ns"
echo "settling_ns = $&worst"

* time constant and delay of each step
* these are taken from the vectors rather than with meas, so a step that never crosses a
* level still prints a figure and does not void the run
let index = vector(length(time))
let last = length(time) - 1
let up_start = d[11900]
let down_start = d[31900]
let up_step = up_final - up_start
let down_step = down_final - down_start
let up_progress = (d - up_start) * up_step / (up_step * up_step + 1e-30)
let down_progress = (d - down_start) * down_step / (down_step * down_step + 1e-30)
let up_window = (time gt clk_up) * (time lt 319n)
let down_window = (time gt clk_down) * (time lt 519n)

* tau from the log of the error at the first samples below 5% and 0.5% of the step, each
* after the last excursion above its level
let up_fraction = abs(1 - up_progress) + 1e-12
let down_fraction = abs(1 - down_progress) + 1e-12
let up_first = vecmax(up_window * (up_fraction gt 0.05) * index) + 1
let up_second = vecmax(up_window * (up_fraction gt 0.005) * index) + 1
let down_first = vecmax(down_window * (down_fraction gt 0.05) * index) + 1
let down_second = vecmax(down_window * (down_fraction gt 0.005) * index) + 1
let up_ratio = max(up_fraction[up_first] / up_fraction[up_second], 1.0001)
let down_ratio = max(down_fraction[down_first] / down_fraction[down_second], 1.0001)
let tau_up = (time[up_second] - time[up_first]) / ln(up_ratio) * 1e9
let tau_down = (time[down_second] - time[down_first]) / ln(down_ratio) * 1e9
let tau_worst = max(tau_up, tau_down)
echo "tau_up_ns = $&tau_up"
echo "tau_down_ns = $&tau_down"
echo "tau_ns = $&tau_worst"

* delay from the switching clock edge to 2% of the step
* the gate charge first kicks the output the wrong way, so the progress is signed
let up_moved = up_window * (up_progress gt 0.02)
let down_moved = down_window * (down_progress gt 0.02)
let up_cross = vecmin(up_moved * index + (1 - up_moved) * last)
let down_cross = vecmin(down_moved * index + (1 - down_moved) * last)
let up_previous = up_cross - 1
let down_previous = down_cross - 1
let up_slope = up_progress[up_cross] - up_progress[up_previous] + 1e-12
let down_slope = down_progress[down_cross] - down_progress[down_previous] + 1e-12
let up_time = time[up_previous] + (time[up_cross] - time[up_previous]) * (0.02 - up_progress[up_previous]) / up_slope
let down_time = time[down_previous] + (time[down_cross] - time[down_previous]) * (0.02 - down_progress[down_previous]) / down_slope
let delay_up = (up_time - clk_up) * 1e9
let delay_down = (down_time - clk_down) * 1e9
let delay_worst = max(delay_up, delay_down)
echo "delay_up_ns = $&delay_up"
echo "delay_down_ns = $&delay_down"
echo "delay_ns = $&delay_worst"

* common node of an MSB cell while its switches change over
let common = v(xdut.xcore.c18)
let up_before = common[11900]
let down_before = common[31900]
meas tran up_high max v(xdut.xcore.c18) from=119n to=130n
meas tran up_low min v(xdut.xcore.c18) from=119n to=130n
meas tran down_high max v(xdut.xcore.c18) from=319n to=330n
meas tran down_low min v(xdut.xcore.c18) from=319n to=330n
let rise = max(up_high - up_before, down_high - down_before) * 1e3
let dip = max(up_before - up_low, down_before - down_low) * 1e3
echo "common_rise_mv = $&rise"
echo "common_dip_mv = $&dip"
let fs = up_final * 1e6
echo "full_scale_ua = $&fs"

* the steps for the datasheet's plot
wrdata settle_step.txt d v(clk)
.endc
.end
