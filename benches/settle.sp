odisyn settling after a full-scale code step, 0 to 255 and back

.include $ROOT/benches/environment.inc
.include $ROOT/benches/whole_dac.inc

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
.endc
.end
