odisyn DEM levels through the logic, each cell's current from plain codes first

.include $ROOT/benches/environment.inc
.include $ROOT/benches/whole_dac.inc

* update u is set up at 40 ns + u 20 ns, sampled 10 ns later and switched in at 60 ns + u 20 ns
* updates 0 to 22, DEM at 0: 0, 1, 2, 4, 8, 16 to 240 by 16, 255, 117 and 90
* updates 23 to 37, DEM at 1: 117 (n = 7) through all 15 pointer positions
* updates 38 to 43, DEM at 1: 90 (n = 5) for two periods of 3
VC0 CODEIN0 0 PWL(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 440n 0 440.1n {vdd} 480n {vdd} 480.1n 0
+ 500n 0 500.1n {vdd} 800n {vdd} 800.1n 0)
RC0 CODEIN0 CODE0 1k
VC1 CODEIN1 0 PWL(0 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 800n 0 800.1n {vdd})
RC1 CODEIN1 CODE1 1k
VC2 CODEIN2 0 PWL(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 440n 0 440.1n {vdd} 480n {vdd} 480.1n 0
+ 500n 0 500.1n {vdd} 800n {vdd} 800.1n 0)
RC2 CODEIN2 CODE2 1k
VC3 CODEIN3 0 PWL(0 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 800n 0 800.1n {vdd})
RC3 CODEIN3 CODE3 1k
VC4 CODEIN4 0 PWL(0 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0
+ 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0 260n 0 260.1n {vdd} 280n {vdd} 280.1n 0
+ 300n 0 300.1n {vdd} 320n {vdd} 320.1n 0 340n 0 340.1n {vdd} 360n {vdd} 360.1n 0
+ 380n 0 380.1n {vdd} 400n {vdd} 400.1n 0 420n 0 420.1n {vdd})
RC4 CODEIN4 CODE4 1k
VC5 CODEIN5 0 PWL(0 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0
+ 320n 0 320.1n {vdd} 360n {vdd} 360.1n 0 400n 0 400.1n {vdd} 480n {vdd} 480.1n 0
+ 500n 0 500.1n {vdd} 800n {vdd} 800.1n 0)
RC5 CODEIN5 CODE5 1k
VC6 CODEIN6 0 PWL(0 0 200n 0 200.1n {vdd} 280n {vdd} 280.1n 0 360n 0 360.1n {vdd})
RC6 CODEIN6 CODE6 1k
VC7 CODEIN7 0 PWL(0 0 280n 0 280.1n {vdd} 460n {vdd} 460.1n 0)
RC7 CODEIN7 CODE7 1k

* DEM rises in the middle of the low phase before update 23 is sampled, away from every clock edge
VDEMIN DEMIN 0 PWL(0 0 505n 0 505.1n {vdd})
RDEM DEMIN DEM 1k

.option method=gear reltol=1e-3 klu
.control
set num_threads=1

* ngspice cuts trtol to 1 when XSPICE devices are present, which doubles the time points;
* 14 as in the ramp, which reads the same settled levels
set xtrtol=14
save i(vmp) i(vmn) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(dem)

* the step limit is half the ramp's. At 1 ns two runs at ss_1v14_0c stopped with a time step too
* small at the end of a CLK rise, which one of them had crossed in a single step. It costs 15% more
* iterations.
tran 50p 940n 0 0.5n
rusage traniter
linearize i(vmp) i(vmn) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(dem)
let ip = i(vmp)
let in = i(vmn)
let half = 0.5 * v(vdd)[0]

* the code and DEM as the register saw them 1 ns before sampling, and each level read in the
* middle of the next high phase and at the end of its cycle
let update = vector(44)
let code = vector(44)
let mode = vector(44)
let plus = vector(44)
let minus = vector(44)
let middle_plus = vector(44)
let middle_minus = vector(44)
let k = 0
while k < 44
  let sample = floor((49n + k * 20n) / 50p + 0.5)
  let middle = floor((75n + k * 20n) / 50p + 0.5)
  let last = floor((80n + k * 20n - 0.1n) / 50p + 0.5)
  let low = (v(code0)[sample] gt half) + 2 * (v(code1)[sample] gt half) + 4 * (v(code2)[sample] gt half) + 8 * (v(code3)[sample] gt half)
  let high = (v(code4)[sample] gt half) + 2 * (v(code5)[sample] gt half) + 4 * (v(code6)[sample] gt half) + 8 * (v(code7)[sample] gt half)
  let code[k] = low + 16 * high
  let mode[k] = v(dem)[sample] gt half
  let plus[k] = ip[last]
  let minus[k] = in[last]
  let middle_plus[k] = ip[middle]
  let middle_minus[k] = in[middle]
  let k = k + 1
end

* echo keeps six digits, a nanoampere at full scale, so the readings are written as vectors
setscale update
set wr_singlescale
set wr_vecnames
wrdata dem.txt code mode plus minus middle_plus middle_minus
.endc
.end
