# CPU time of the whole-DAC transients

The first ramp run at tt_1v20_27c, high range, was stopped after 9 CPU minutes. A 400 ns piece of the same deck took 106 s, so the whole 5.19 us ramp would have taken about 23 minutes against the plan's 180 s.

Cause: the netlist holds about 790 MOS devices (255 units, 19 cascodes, 38 switches, 19 latches of 20 devices, the bias and 38 kit inverters), and every device evaluation of the kit's OSDI model costs 8 to 10 us, so one Newton iteration takes about 7 ms. ngspice also cuts trtol from 7 to 1 whenever XSPICE devices are present, which the d_cosim logic and its bridges are, and that tripled the time points (173 accepted points a clock cycle).

Fix: the whole-DAC benches restore trtol with `set xtrtol=7`, and the ramp and power benches run at the default reltol of 1e-3 with gear integration. The same 400 ns piece then took 42 s, 60 points a cycle. The settle bench keeps reltol at 1e-4, because it resolves 0.5 LSB of a 510 LSB step. The ramp and power benches now also use the KLU solver and a trtol of 14, which cut their CPU time by 16 to 29% and leave their figures within 0.06%. Both are recorded with the CPU time of each bench in bench-cpu.md.
