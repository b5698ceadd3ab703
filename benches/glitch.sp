odisyn glitch at the major carry, codes 127 and 128 in turn after a full-scale step, then with DEM

.include $ROOT/benches/environment.inc
.include $ROOT/benches/whole_dac.inc

* 255 waits in the register's input through reset and is switched in at 60 ns; each later code is
* set up 2 ns after a switching edge, sampled 8 ns later and switched in 10 ns after that, 127 at
* 80 ns, 128 at 100 ns and 127 at 120 ns
* DEM rises at 132 ns, after the last window of the plain thermometer. With DEM at 1 every step
* between 127 and 128 moves all 15 unary cells, since 8 cells take over from 7; 128 at 160 ns, 127 at
* 180 ns, 127 again at 200 ns to turn the pointer by 7, then 128 at 220 ns and 127 at 240 ns
VDEM DEM 0 PWL(0 0 132n 0 132.1n {vdd})
VCODEHIGH CODEHIGH 0 PWL(0 {vdd} 62n {vdd} 62.1n 0 82n 0 82.1n {vdd} 102n {vdd} 102.1n 0
+ 142n 0 142.1n {vdd} 162n {vdd} 162.1n 0 202n 0 202.1n {vdd} 222n {vdd} 222.1n 0)
VCODEBITS CODEBITS 0 PWL(0 {vdd} 82n {vdd} 82.1n 0 102n 0 102.1n {vdd}
+ 142n {vdd} 142.1n 0 162n 0 162.1n {vdd} 202n {vdd} 202.1n 0 222n 0 222.1n {vdd})
RC0 CODEBITS CODE0 1k
RC1 CODEBITS CODE1 1k
RC2 CODEBITS CODE2 1k
RC3 CODEBITS CODE3 1k
RC4 CODEBITS CODE4 1k
RC5 CODEBITS CODE5 1k
RC6 CODEBITS CODE6 1k
RC7 CODEHIGH CODE7 1k

.option method=gear reltol=1e-4 klu
.control
* ngspice cuts trtol to 1 when XSPICE devices are present, which doubles the time points;
* the default of 7 holds for the analog blocks here, while 14 moved the glitch by 0.02 LSB ns
set xtrtol=7
save i(vmp) i(vmn) v(clk)

* a 0.2 ns step limit keeps the tails of the 2 LSB steps within 0.015 LSB ns of a run at 0.1 ns at
* either range;
* the time points are written as they are, since tools/glitch.py integrates the residual on them
tran 10p 250n 0 0.2n
let difference = i(vmp) - i(vmn)
let clock = v(clk)
set wr_singlescale
set wr_vecnames
wrdata glitch.txt difference clock
.endc
.end
