# Switch gate drive in the static benches

The linearity and fsratio benches leave the latches out, for the reason given in `benches/linearity.sp`, and set the switch gates from the code in `benches/static_code.inc`. Each gate is fed from an ideal source through a resistor equal to the on-resistance of the latch driver that holds it at that level, as every other bench input is fed through a source impedance. A high gate sees the pull-up (XPSP, XPSN) and a low gate the pull-down (XNSP, XNSN). Between integer codes the resistance moves with the gate level.

## On-resistance

Each driver device was biased fully on at tt_1v20_27c (mos_tt, 1.2 V, 27 C), with its gate at the opposite rail and 10 mV from drain to source, and its on-resistance was taken as 10 mV over the drain current of an operating point. The deck held the two kit devices alone, and was run with `ngspice -b` and the kit's `.spiceinit` in the working folder:

```
switch gate driver on-resistance, tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 vds=10m
VDD VDD 0 {vdd}
VUP OUTUP 0 {vdd - vds}
XPSP OUTUP 0 VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1
VDOWN OUTDOWN 0 {vds}
XNSP OUTDOWN VDD 0 0 sg13_lv_nmos w=2.8u l=0.13u ng=1
.control
op
let rup = 10m / abs(i(vup))
let rdown = 10m / abs(i(vdown))
print rup rdown
.endc
.end
```

| Driver | Device | 10 mV | 1 mV | Bench value |
|---|---|---|---|---|
| pull-up | sg13_lv_pmos 2.2u/0.13u | 902 Ohm | 897 Ohm | 900 Ohm (rpullup) |
| pull-down | sg13_lv_nmos 2.8u/0.13u | 232 Ohm | 231 Ohm | 230 Ohm (rpulldown) |

The 1 mV column is the same deck with vds=1m and 1m in the two let lines. The same values are used at every corner.

## Effect on the figures

The gates draw only leakage in a DC sweep, so the resistors leave the figures as they were. Both benches were run on the drawn core's extraction (commit 8adda11) with the ideal gate sources and again with the resistors:

```
signoff sim signoff/odisyn.toml linearity --corner tt_1v20_27c --at range_high=0,1 --samples 2 -j 1
signoff sim signoff/odisyn.toml fsratio --corner tt_1v20_27c -j 1
```

| Figure | Run | Ideal sources | Through the drivers' resistance |
|---|---|---|---|
| inl_lsb | low range, sample 1 | 0.293964 | 0.293964 |
| inl_lsb | low range, sample 2 | 0.235575 | 0.235575 |
| dnl_lsb | low range, sample 1 | 0.188144 | 0.188144 |
| dnl_lsb | low range, sample 2 | 0.118622 | 0.118622 |
| inl_lsb | high range, sample 1 | 0.184633 | 0.184633 |
| inl_lsb | high range, sample 2 | 0.140623 | 0.140623 |
| dnl_lsb | high range, sample 1 | 0.113616 | 0.113616 |
| dnl_lsb | high range, sample 2 | 0.076188 | 0.076188 |
| ratio | fsratio | 3.99387 | 3.99387 |

I+ minus I- differed by at most 0.1 nA at any code, which is the last printed digit of `linearity.txt`.
