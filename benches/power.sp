odisyn supply power, codes 0 and 255 alternating at 50 MS/s

* d_cosim draws no supply current, so this figure leaves out the register and decoder;
* it holds the array, bias, latches, switch drivers and the kit inverters on the decoded lines

.include $ROOT/benches/environment.inc
.include $ROOT/benches/whole_dac.inc

* 0 and 255 in turn from 60 ns
VCODE CODEALL 0 PULSE(0 {vdd} 60n 100p 100p 19.9n 40n)
RC0 CODEALL CODE0 1k
RC1 CODEALL CODE1 1k
RC2 CODEALL CODE2 1k
RC3 CODEALL CODE3 1k
RC4 CODEALL CODE4 1k
RC5 CODEALL CODE5 1k
RC6 CODEALL CODE6 1k
RC7 CODEALL CODE7 1k

.option method=gear reltol=1e-3 klu
.control
* ngspice cuts trtol to 1 when XSPICE devices are present, which doubles the time points;
* 14, twice the default, moves power_mw by 0.06% against 7 in fewer iterations (doc/notes/bench-cpu.md)
set xtrtol=14
save i(vdd) v(vdd)
tran 50p 2500n 0 1n
meas tran supply_avg avg i(vdd) from=500n to=2500n
let power = -supply_avg * v(vdd)[0] * 1e3
echo "power_mw = $&power"
echo "the register and decoder are left out: d_cosim draws no supply current"
.endc
.end
