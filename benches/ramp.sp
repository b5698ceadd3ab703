odisyn ramp, codes 0 to 255 at 50 MS/s through the logic

.include $ROOT/benches/environment.inc
.include $ROOT/benches/whole_dac.inc

* plain thermometer
VDEM DEM 0 0

* code k set up at 40 ns + k 20 ns, sampled 10 ns later, switched in at 60 ns + k 20 ns
VC0 CODEIN0 0 PULSE(0 {vdd} 60n 100p 100p 19.9n 40n)
RC0 CODEIN0 CODE0 1k
VC1 CODEIN1 0 PULSE(0 {vdd} 80n 100p 100p 39.9n 80n)
RC1 CODEIN1 CODE1 1k
VC2 CODEIN2 0 PULSE(0 {vdd} 120n 100p 100p 79.9n 160n)
RC2 CODEIN2 CODE2 1k
VC3 CODEIN3 0 PULSE(0 {vdd} 200n 100p 100p 159.9n 320n)
RC3 CODEIN3 CODE3 1k
VC4 CODEIN4 0 PULSE(0 {vdd} 360n 100p 100p 319.9n 640n)
RC4 CODEIN4 CODE4 1k
VC5 CODEIN5 0 PULSE(0 {vdd} 680n 100p 100p 639.9n 1280n)
RC5 CODEIN5 CODE5 1k
VC6 CODEIN6 0 PULSE(0 {vdd} 1320n 100p 100p 1279.9n 2560n)
RC6 CODEIN6 CODE6 1k
VC7 CODEIN7 0 PULSE(0 {vdd} 2600n 100p 100p 2559.9n 5120n)
RC7 CODEIN7 CODE7 1k

.option method=gear reltol=1e-3 klu
.control
* ngspice cuts trtol to 1 when XSPICE devices are present, which doubles the time points;
* 14, twice the default, reads every code as 7 does in fewer iterations (doc/notes/bench-cpu.md)
set xtrtol=14
save i(vmp) i(vmn)
tran 50p 5190n 0 1n

* the machine's speed aside, the cost of a ramp is its iteration count
rusage traniter
linearize i(vmp) i(vmn)
let ip = i(vmp)
let in = i(vmn)

* each code read in the middle of the next high phase and at the end of its cycle
let code = 0
while code < 256
  let middle = (75n + code * 20n) / 50p
  let last = (80n + code * 20n - 0.1n) / 50p
  let plus = ip[middle]
  let minus = in[middle]
  echo "$&code $&plus $&minus" >> ramp_middle.txt
  let plus = ip[last]
  let minus = in[last]
  echo "$&code $&plus $&minus" >> ramp_end.txt
  let code = code + 1
end
.endc
.end
