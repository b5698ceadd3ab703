# Crossings of the supply and temperature ranges

The sign-off corners pair the slow process with 1.14 V and 0 C and the fast process with 1.26 V and 85 C. The four crossings below move supply and temperature to the other ends of the specification's ranges (1.14 to 1.26 V, 0 to 85 C) with the same process corner, and run the shortest bench of each block once. No sign-off row is run there.

| Crossing | Base corner | Supply | Temperature |
|---|---|---|---|
| slow-hot | ss_1v14_0c (mos_ss) | 1.14 V | 85 C |
| fast-low | ff_1v26_85c (mos_ff) | 1.14 V | 85 C |
| fast-cold | ff_1v26_85c (mos_ff) | 1.26 V | 0 C |
| slow-high | ss_1v14_0c (mos_ss) | 1.26 V | 0 C |

The IP contains no kit resistor or capacitor, so the kit's passive corners (res, cap) that come with each base corner change nothing. Passives against transistors applies only to the column loads, which are ideal 1 kOhm and 1 pF of fixed value by design.

## Running

`make crossings` runs, for each crossing, the following on `signoff/odisyn.toml`, with supply and temperature set by `--at` on the base corner (the slow-hot case is shown):

```
signoff sim signoff/odisyn.toml fsratio rangestep latch --corner ss_1v14_0c --at vdd=1.14 --at temp=85 --samples 0
signoff sim signoff/odisyn.toml resetlatch --corner ss_1v14_0c --at vdd=1.14 --at temp=85 --samples 0 --at range_high=1
signoff sim signoff/odisyn.toml headroom --corner ss_1v14_0c --at vdd=1.14 --at temp=85 --schematic --samples 0 --at range_high=0,1
signoff sim signoff/odisyn.toml linearity --corner ss_1v14_0c --at vdd=1.14 --at temp=85 --samples 2
```

Each run's deck heads with the moved conditions (`.temp 85.0`, `.param vdd=1.14` on the mos_ss library). The runs are kept under `build/crossings/`. `make -o layout crossings` uses the GDS already built.

## Results

The table is from one run of `make -o layout crossings` on the design of commit fddb908, with one latch size and the core, the latch and the bias as their C-only extractions in every bench but headroom, whose device names need the schematics. It shared the eight cores with `make mismatch`.

| Figure | Limit or budget | slow-hot | fast-low | fast-cold | slow-high |
|---|---|---|---|---|---|
| fs_ratio | 3.92 to 4.08 | 3.9894 | 3.9880 | 3.9966 | 3.9945 |
| full scale, high range | | 382.4 uA | 386.8 uA | 385.7 uA | 382.1 uA |
| full scale, low range | | 95.86 uA | 97.00 uA | 96.50 uA | 95.67 uA |
| range_change | 0.5 LSB | 1.1e-5 LSB | 5.5e-4 LSB | 8.0e-5 LSB | 3.2e-4 LSB |
| inl_low, worst of 2 samples | 0.75 LSB | 0.312 LSB | 0.319 LSB | 0.379 LSB | 0.373 LSB |
| dnl_high, worst of 2 samples | 0.5 LSB | 0.136 LSB | 0.137 LSB | 0.157 LSB | 0.158 LSB |
| unit margin, high range | 50 mV | 101 mV | 129 mV | 117 mV | 92 mV |
| cascode margin, high range | 50 mV | 56 mV | 136 mV | 282 mV | 197 mV |
| switch margin, high range | | 31 mV | -95 mV | -6 mV | 120 mV |
| common node, high range | | 0.572 V | 0.465 V | 0.521 V | 0.631 V |
| unit margin, low range | 50 mV | 134 mV | 152 mV | 132 mV | 114 mV |
| cascode margin, low range | 50 mV | 202 mV | 303 mV | 428 mV | 331 mV |
| switch margin, low range | | 258 mV | 122 mV | 227 mV | 357 mV |
| latch delay_fall_ps | 1000 | 255.9 | 158.4 | 129.3 | 199.0 |
| latch delay_rise_ps | 1000 | 320.7 | 209.0 | 167.5 | 244.8 |
| latch skew_ps | 50 | 42.1 | 30.3 | 23.9 | 31.9 |
| latch overlap_min_ps | | 46.6 | 36.6 | 27.2 | 32.3 |
| latch cross_v | | 0.225 | 0.193 | 0.227 | 0.276 |
| latch close_ps | 100 | 39.7 | 23.8 | 20.6 | 31.9 |
| resetlatch reset_ns | 2 | 0.367 | 0.246 | 0.208 | 0.296 |
| cells not at code 0 after power-up, 2 ns | 0 | 0 | 0 | 0 | 0 |

The linearity rows used mismatch seeds 1 and 2, which draw other samples on the extracted latch and bias than on the earlier netlists.

Margins are VSD minus VDSAT at code 255 as defined in design-checks.md, and the latch figures as in latch.md. Every row and every budget is met at the four crossings.

The latch closes at most 39.7 ps after CLK rises (slow-hot), and 20.6 ps at fast-cold, where the logic is fastest. The logic's earliest data change, 200 ps after CLK rises, therefore reaches the latch 179 ps after it has closed. Its worst skew, 42.1 ps at slow-hot, stays within the 50 ps of latch_skew.

The cascode keeps 56 mV over VDSAT at slow-hot, high range, the smallest margin met here. The IOUTP switch leaves saturation at fast-low (-95 mV), as it does at ff_1v26_85c, and the cascode above it keeps 136 mV, so inl_low and dnl_high are met there. The same netlist at the sign-off corners, high range (`signoff sim signoff/odisyn.toml headroom --corner ff_1v26_85c,ss_1v14_0c --schematic --samples 0 --at range_high=1`), gave these margins for comparison:

| Corner | Unit margin | Cascode margin | Switch margin | Common node | Output |
|---|---|---|---|---|---|
| ss_1v14_0c | 76 mV | 105 mV | 110 mV | 0.618 V | 0.380 V |
| ff_1v26_85c | 145 mV | 230 mV | -85 mV | 0.476 V | 0.388 V |
