# odisyn_latch

odisyn_latch retimes one decoded line and drives the gates of its cell's two PMOS current switches. It follows the make-before-break re-timing latch of A 10-bit 500 MSPS Segmented DAC with Optimized Current Sources to Avoid Mismatch Effect (Section II.D), redesigned for SG13G2 with 28 sg13_lv devices at minimum length.

## Circuit

A NAND of CLK and RST_N gives `open`, and two inverters after it give `hold` and `en`. The latch is transparent while `hold` is low, that is while CLK or RST_N is low, so a switch moves only on the falling edge of CLK or when RST_N falls.

Two internal nodes carry the data, p (high for D = 1) and n (high for D = 0). Each is written by its own clocked path, a PMOS stack gated by the data and `hold` and an NMOS stack gated by the data and `en`. A clocked cross-coupled keeper holds p and n while the latch is closed, and is switched off while it is open, so a write never fights it. Inverters drive the switch gates from p and n (SWP is the complement of p, SWN of n).

The overlap has two sources. The PMOS halves of the data paths open one inverter ahead of the NMOS halves, so the node that rises (and turns its switch on through the driver's pull-down) starts first. The drivers pair a 2.8 um pull-down with a 2.2 um pull-up, so the falling gate moves faster than the rising one. The gates cross near 0.2 V at every corner.

| Port | Direction | Description |
|---|---|---|
| D | input | decoded line, 1 steers the cell's current to IOUTP |
| CLK | input | transparent while low, holds while high |
| RST_N | input | transparent while low, whatever CLK does |
| SWP | output | gate of the IOUTP switch, 0 V for D = 1 |
| SWN | output | gate of the IOUTN switch, 0 V for D = 0 |
| VDD, VSS | supply | 1.14 to 1.26 V |

## Testbench

benches/latch.sp loads each gate with one core switch (sg13_lv_pmos w=2u l=0.13u, source at 0.6 V, drain at 0.3 V) and 5 fF of wiring. CLK, RST_N and D reach every latch through a pair of sg13g2_inv_1 from PWL sources with 100 ps edges. The latch under test has VDD to itself, and the drivers, loads and the other instances run from a second supply at the same voltage. Every time below is taken between 50% crossings at the latch's own pins.

| Figure | Definition |
|---|---|
| delay_fall_ps, delay_rise_ps | CLK falling to the later falling gate, and to the later rising gate, over D rising and falling |
| skew_ps | largest difference among the four gate delays (SWP and SWN, D rising and falling) |
| cross_v | voltage where SWP meets SWN, the higher of the two data directions |
| close_ps | smallest D arrival after CLK rises at which neither gate passes 50% before CLK falls, the later of D rising and falling, by bisection to 1.6 ps |
| hold_low_mv, hold_high_mv | largest move of a held low gate and of a held high gate while D toggles 100 ps after CLK rises |
| reset_ns | RST_N falling to SWP rising, with CLK held high, the latch holding 1 and D at 0 |
| power_uw | average VDD power with D toggling every cycle at 50 MHz CLK, over two data periods |

The main transient runs at 3 ps steps because cross_v read 9 mV high at 10 ps. One run takes about 100 to 140 s of CPU on one thread.

## Results

The figures are from the schematic without mismatch, with junction areas from the kit's estimate. The slow-hot column is mos_ss at 1.14 V and 85 C, the fast-cold column mos_ff at 1.26 V and 0 C.

| Figure | Budget | tt_1v20_27c | ss_1v14_0c | ff_1v26_85c | slow-hot | fast-cold |
|---|---|---|---|---|---|---|
| delay_fall_ps | <= 1000 at ss_1v14_0c | 167.6 | 233.1 | 124.5 | 234.3 | 121.4 |
| delay_rise_ps | <= 1000 at ss_1v14_0c | 196.9 | 270.5 | 151.9 | 275.4 | 145.7 |
| skew_ps | <= 50 at ss_1v14_0c | 29.5 | 38.5 | 27.4 | 41.6 | 24.4 |
| cross_v | well below VDD/2 | 0.210 | 0.204 | 0.191 | 0.190 | 0.197 |
| close_ps | <= 100 at ff_1v26_85c | 41.4 | 61.8 | 29.0 | 58.7 | 28.8 |
| hold_low_mv | | 2.5 | 3.0 | 2.5 | 2.9 | 2.4 |
| hold_high_mv | | 13.8 | 11.9 | 10.7 | 11.5 | 10.5 |
| reset_ns | | 0.203 | 0.277 | 0.157 | 0.284 | 0.150 |
| power_uw | <= 8 at tt_1v20_27c | 6.09 | 5.45 | 7.06 | 5.46 | 6.89 |

Every budget is met at its corner and at both crossings. The 8 uW is this block's share of the 0.30 mW for latches, drivers and logic. Whether a 0.2 V crossing keeps the switch common node within its 50 mV is judged by the core's own bench. No mismatch run and no run with all 19 cells was made here.

The table was made from the repository root, once for each corner, with the library, supply and temperature of that corner:

```
mkdir -p /tmp/latch_ss
sed -e '1a .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n.temp 0' \
    -e 's|^\.param vdd=.*|.param vdd=1.14|' \
    -e "s|^\.include spice/|.include $PWD/spice/|" benches/latch.sp > /tmp/latch_ss/run.sp
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/latch_ss/
cd /tmp/latch_ss && PDK=ihp-sg13g2 ngspice -b run.sp
```

## Late data

Data that arrives in the first 30 ps after CLK rises at ff_1v26_85c (60 ps at ss_1v14_0c) can be written into one of p and n only, because the PMOS halves close one inverter before the NMOS halves. A rising D 1 ps after CLK rose at ff drove SWN high while SWP stayed high, and both switches were off for about 200 ps until the keeper restored the old state. The logic's fastest CLK-to-D of 200 ps keeps every arrival out of this window, and data at 100 ps moves a held gate by 14 mV at most.

## Failures and fixes

| Version | Failure | Cause | Fix |
|---|---|---|---|
| cross-coupled complex gates driving the switch gates directly, 16 devices | skew 124 ps at tt and 174 ps at ss, crossing 0.06 to 0.09 V | each rising gate starts only after the falling gate has dropped by abs(VTP), close to half the swing at ss | latch and drivers split into separate stages |
| cross-coupled OAI latch behind inverter drivers, 24 devices | skew 146 ps at tt and 200 ps at ss, crossing near 0 V, delay 500 ps at ss | n starts to fall only after p has risen, through a stacked pull-down | p and n written in parallel by clocked paths, overlap taken from the hold-to-en inverter and the driver ratio |
| parallel write at first sizes | skew 70 ps at ss, crossing 0.12 V | p rose in 160 ps (10 to 90%) through 1.5 um stacks from a 0.5 um hold inverter | enable chain and stacks resized by a search at ss_1v14_0c for the least skew with the crossing at or below 0.2 V, then every device but the keeper and the data inverter scaled by 1.4, which raised power from 3.2 to 6.1 uW at tt |
| close check on the gate that turns on only | a late rising D left both switches off at ff, yet counted as held | the PMOS and NMOS halves of the data paths close one inverter apart | close_ps counts a move of either gate past 50%, which moved it from 13 ps to 29 ps at ff |

Three faults of the bench itself were met in the ngspice control language. A `<` in an expression is taken as a redirection, so comparisons use `lt` and `gt`. `compose ... values` reads a negative value as a subtraction, so maxima are written with comparisons. Every `tran` makes a new plot and hides the vectors of the last one, so the search keeps its state in the const plot and carries each result across through a `set` variable.
