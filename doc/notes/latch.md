# odisyn_latch

odisyn_latch retimes one decoded line and drives the gates of its cell's two PMOS current switches. It follows the make-before-break re-timing latch of A 10-bit 500 MSPS Segmented DAC with Optimized Current Sources to Avoid Mismatch Effect (Section II.D), redesigned for SG13G2 with 28 sg13_lv devices at minimum length. It comes in two sizes, both in `spice/odisyn_latch.spice`. odisyn_latch drives cells 0 to 2 (switches of 1, 2 and 4 um), and odisyn_latch_large drives cell 3 and the 15 unary cells (8 and 16 um), so that every cell's gates move at nearly the same time after CLK falls.

## Circuit

A NAND of CLK and RST_N gives `open`, and two inverters after it give `hold` and `en`. The latch is transparent while `hold` is low, that is while CLK or RST_N is low, so a switch moves only on the falling edge of CLK or when RST_N falls.

Two internal nodes carry the data, p (high for D = 1) and n (high for D = 0). Each is written by its own clocked path, a PMOS stack gated by the data and `hold` and an NMOS stack gated by the data and `en`. A clocked cross-coupled keeper holds p and n while the latch is closed, and is switched off while it is open, so a write never fights it. Inverters drive the switch gates from p and n (SWP is the complement of p, SWN of n).

The overlap has two sources. The PMOS halves of the data paths open one inverter ahead of the NMOS halves, so the node that rises (and turns its switch on through the driver's pull-down) starts first. The drivers pull down harder than they pull up, so the falling gate moves faster than the rising one. The gates cross near 0.2 V or lower at every corner.

| Port | Direction | Description |
|---|---|---|
| D | input | decoded line, 1 steers the cell's current to IOUTP |
| CLK | input | transparent while low, holds while high |
| RST_N | input | transparent while low, whatever CLK does |
| SWP | output | gate of the IOUTP switch, 0 V for D = 1 |
| SWN | output | gate of the IOUTN switch, 0 V for D = 0 |
| VDD, VSS | supply | 1.14 to 1.26 V |

## Sizes

The gate of a unary switch, eight fingers of 2 um, with its line and wiring, takes 22.1 fF at ss_1v14_0c, four times the 5.2 fF of the 1 um switch of cell 0 (charge over swing of a ramp on the loads of the bench). odisyn_latch_large widens the drivers and the data stacks that feed them by three to four, and the `en` inverter by 1.5, so that its gates keep the edges and the overlap of the small latch. Its NAND is slightly narrower than the small latch's, which delays its whole output by about 5 ps and puts its gates in the same window. Every device has l = 0.13 um, and widths are in um with the number of fingers in brackets.

| Devices | Function | odisyn_latch | odisyn_latch_large |
|---|---|---|---|
| XPE1, XPE2 | NAND, pull-ups | 1.4 | 1.25 |
| XNE1, XNE2 | NAND, stack | 1.1 | 1.0 |
| XPH, XNH | `hold` inverter | 3.6, 2.1 | 3.6 (2), 2.1 |
| XPT, XNT | `en` inverter | 2.7, 1.8 | 4.0 (2), 2.7 |
| XPD, XND | data complement | 0.5, 0.3 | 0.5, 0.3 |
| XPP1, XPP2, XPN1, XPN2 | PMOS data stacks | 2.8 | 8.4 (3) |
| XNP1, XNP2, XNN1, XNN2 | NMOS data stacks | 1.4 | 5.6 (2) |
| XPK1 to XNK3 | keeper | 0.3 | 0.3 |
| XPSP, XPSN | driver pull-ups | 2.2 | 6.0 (2) |
| XNSP, XNSN | driver pull-downs | 2.8 | 8.4 (3) |

The fingers are part of the design. As and ad are left to the kit's estimate, which shares the inner diffusions of a device with several fingers, and the large latch with every device in one finger moved its gates about 20 ps later at ss_1v14_0c. The drawn latch must use the same fingers, or the schematic must follow the drawing.

D carries 14.8 um of gate in the large latch against 5.0 um in the small one. A ramp on D with CLK high sees 20.5 fF and 7.9 fF at tt_1v20_27c.

## Testbench

benches/latch.sp holds five latches under test, one for each load that the core gives a gate: cells 0, 1 and 2 on odisyn_latch, cell 3 and one unary cell on odisyn_latch_large. Each gate is loaded with its cell's switch as the extraction of the drawn core holds it, one sg13_lv_pmos of w = 1 um for cell 0 and fingers of 2 um as separate devices otherwise (source at 0.6 V, drain at 0.3 V), with the gate line of the extraction and the 4 fF wiring estimate of `spice/odisyn.spice` as capacitors to ground.

| Cell | Switch | Gate line of the extraction |
|---|---|---|
| 0 | 1 um | 0.21 fF |
| 1 | 2 um | 0.23 fF |
| 2 | 2 by 2 um | 0.44 fF |
| 3 | 4 by 2 um | 0.84 fF |
| 4 to 18 | 8 by 2 um | 1.65 fF (1.61 fF for cell 18) |

The line capacitances are the sums over each SWP and SWN net of `build/extracted/odisyn_core.spice` from `signoff extract signoff/odisyn.toml odisyn_core`. Cells 4 to 17 have the same line, so the unary cell of the bench stands for all 15.

CLK, RST_N and D reach every latch through a pair of sg13g2_inv_1 of its own from PWL sources with 100 ps edges. Each latch under test has a supply of its own, and the drivers and loads run from a further supply at the same voltage. In the main run D toggles 100 ps after each CLK rise, CLK falls at 20 ns with D high and at 40 ns with D low, and RST_N falls at 72 ns while CLK is high, the latches holding 1 with D at 0. For the close search a second set of sources in series switches the stimulus over: CLK rises at 1 ns and D moves after it, rising into cells 0 and 3 and falling into cell 1 and the unary cell, so each size is searched on its lighter loads. Every time below is taken between 50% crossings at the latch's own pins.

| Figure | Definition |
|---|---|
| swp_fall_ps_K, swn_rise_ps_K, swn_fall_ps_K, swp_rise_ps_K | CLK falling to each gate of cell K (0, 1, 2, 3, unary), with D high and then low |
| spread_ps | latest of these 20 gate delays less the earliest |
| delay_fall_ps, delay_rise_ps | latest falling gate and latest rising gate over the five cells |
| skew_ps | largest difference among the four gate delays of one cell |
| cross_v_K, cross_v | voltage where SWP meets SWN, the higher of the two data directions, and the highest over the cells |
| close_rise_ps, close_fall_ps, close_large_rise_ps, close_large_fall_ps, close_ps | smallest D arrival after CLK rises at which neither gate passes 50% within 2.5 ns, for D rising and falling into each size, by bisection to 1.6 ps, and the latest of the four |
| hold_low_mv, hold_high_mv | largest move of a held low gate and of a held high gate while D toggles 100 ps after CLK rises, over the cells |
| reset_ns_K, reset_ns | RST_N falling to SWP rising with CLK high, and the longest |
| power_uw_K, power_uw | average power of each latch's supply over one data period with D toggling every cycle at 50 MHz CLK, and the largest |
| power_total_uw | the 19 latches, cells 0 to 3 and 15 times the unary cell |

The deck runs with a truncation tolerance of 1, which puts the time points on the edges, and a step limit of 50 ps in the main run and 20 ps in the search. A copy of an earlier form of the deck with a fixed 3 ps step in the main run and the default tolerance in the search read a spread of 45.16 ps against 45.21 ps, the highest crossing 1.1 mV higher, and a close time 0.4 ps later, at ss_1v14_0c. One run took 65 to 77 s of CPU on one thread, with two runs sharing the machine.

## Results

The figures are from the schematics without mismatch, with junction areas from the kit's estimate. They were printed by `signoff sim signoff/odisyn.toml latch --corner CORNER --out build/latch_dev` for each corner.

| Figure | Budget | tt_1v20_27c | ss_1v14_0c | ff_1v26_85c |
|---|---|---|---|---|
| spread_ps | <= 50 at ss_1v14_0c | 34.9 | 45.2 | 31.8 |
| delay_fall_ps | <= 1000 at ss_1v14_0c | 171.1 | 236.8 | 128.4 |
| delay_rise_ps | <= 1000 at ss_1v14_0c | 200.0 | 274.4 | 154.5 |
| skew_ps | | 31.0 | 40.3 | 28.6 |
| cross_v | well below VDD/2 | 0.216 | 0.210 | 0.196 |
| close_ps | <= 100 at ff_1v26_85c | 61.8 | 76.6 | 56.9 |
| hold_low_mv | | 2.5 | 3.0 | 2.5 |
| hold_high_mv | | 14.4 | 13.4 | 11.1 |
| reset_ns | | 0.206 | 0.281 | 0.160 |
| power_uw, odisyn_latch on cell 2 | | 6.21 | 5.55 | 7.20 |
| power_uw, odisyn_latch_large on a unary cell | | 11.82 | 10.36 | 13.76 |
| power_total_uw | | 206.5 | 181.4 | 240.5 |

Every budget is met at its corner. The highest crossing is that of cell 2, and the large latch crosses lower, at 0.13 to 0.18 V. Its sharper gate edges deepen the dip of the switch common node when a unary cell changes over. In the settle bench at ss_1v14_0c, high range, the common node of cell 18 dips 106 mV at the full-scale step, against 78 mV with odisyn_latch on every cell, while the settling time (9.03 ns) and the output time constant (1.23 ns) stay the same (`signoff sim signoff/odisyn.toml settle --corner ss_1v14_0c --at range_high=1`, on the present core and on a copy with odisyn_latch on every cell). The 19 latches take 207 uW at tt_1v20_27c with every line toggling every cycle, which leaves the register and decoder's 54 uW within the 0.30 mW for latches, drivers and logic. The large latch, at 11.8 uW, exceeds the share of 8 uW a latch. Whether a 0.2 V crossing keeps the switch common node within its 50 mV is judged by the core's own bench. No mismatch run was made, and the crossings of the supply and temperature ranges were not run with this bench.

Gate delays of each cell at ss_1v14_0c, in ps:

| Cell | Latch | SWP falls | SWN rises | SWN falls | SWP rises | Crossing |
|---|---|---|---|---|---|---|
| 0 | odisyn_latch | 229.2 | 265.8 | 230.2 | 265.0 | 0.189 V |
| 1 | odisyn_latch | 230.8 | 268.6 | 231.9 | 267.8 | 0.197 V |
| 2 | odisyn_latch | 234.1 | 274.4 | 235.2 | 273.5 | 0.210 V |
| 3 | odisyn_latch_large | 229.7 | 263.5 | 232.1 | 262.4 | 0.148 V |
| 4 to 18 | odisyn_latch_large | 234.4 | 271.3 | 236.8 | 270.2 | 0.183 V |

The spread runs from SWP of cell 0 falling at 229.2 ps to SWN of cell 2 rising at 274.4 ps, so the small latch alone sets it. The close time of the large latch is 56.9 ps at ff_1v26_85c (76.6 ps at ss_1v14_0c), that of the small latch 22.9 ps (48.7 ps).

## Late data

Data that arrives in the first 30 ps after CLK rises at ff_1v26_85c (60 ps at ss_1v14_0c) can be written into one of p and n only, because the PMOS halves close one inverter before the NMOS halves. A rising D 1 ps after CLK rose at ff drove SWN high while SWP stayed high, and both switches were off for about 200 ps until the keeper restored the old state. The large latch, with its wider stacks, still takes data that arrives up to 57 ps after CLK rises at ff_1v26_85c. The logic's fastest CLK-to-D of 200 ps keeps every arrival out of these windows, and data at 100 ps moves a held gate by 14 mV at most.

## Failures and fixes

| Version | Failure | Cause | Fix |
|---|---|---|---|
| cross-coupled complex gates driving the switch gates directly, 16 devices | skew 124 ps at tt and 174 ps at ss, crossing 0.06 to 0.09 V | each rising gate starts only after the falling gate has dropped by abs(VTP), close to half the swing at ss | latch and drivers split into separate stages |
| cross-coupled OAI latch behind inverter drivers, 24 devices | skew 146 ps at tt and 200 ps at ss, crossing near 0 V, delay 500 ps at ss | n starts to fall only after p has risen, through a stacked pull-down | p and n written in parallel by clocked paths, overlap taken from the hold-to-en inverter and the driver ratio |
| parallel write at first sizes | skew 70 ps at ss, crossing 0.12 V | p rose in 160 ps (10 to 90%) through 1.5 um stacks from a 0.5 um hold inverter | enable chain and stacks resized by a search at ss_1v14_0c for the least skew with the crossing at or below 0.2 V, then every device but the keeper and the data inverter scaled by 1.4, which raised power from 3.2 to 6.1 uW at tt |
| close check on the gate that turns on only | a late rising D left both switches off at ff, yet counted as held | the PMOS and NMOS halves of the data paths close one inverter apart | close_ps counts a move of either gate past 50%, which moved it from 13 ps to 29 ps at ff |
| one latch for all 19 cells, benched on one 2 um finger | with each cell's own switch, a spread of 76.1 ps at ss_1v14_0c (SWP of cell 0 at 229.2 ps, SWN of a unary cell at 305.3 ps) and a crossing of 0.255 V on the unary cells | the unary gate carries about four times the capacitance of the 1 um gate, and its slower edges both delay it and raise the crossing | odisyn_latch_large for cells 3 to 18 |
| wider drivers alone in the large latch | later gates and a higher crossing (pull-down of 4.2 um: SWN of a unary cell at 321 ps, crossing 0.17 V; pull-up of 3.3 um and pull-down of 4.2 um: 307 ps, 0.26 V) | the wider drivers load p and n, which the stacks then charge more slowly | data stacks and `en` inverter widened with the drivers |
| one large latch for every cell | a spread of 52 ps at ss_1v14_0c with a crossing of 0.25 V on the unary cells, from scaling the whole latch by 2 | the intrinsic skew of each latch adds to the difference between the loads | two sizes, each tuned to its own loads |

The spread of 76.1 ps came from the main deck with odisyn_latch in place of odisyn_latch_large for cells 3 and unary (`sed 's/ odisyn_latch_large$/ odisyn_latch/'` on the `run.sp` that `signoff sim` wrote at ss_1v14_0c, run with `ngspice -b` in its folder). A unary switch written as one device of eight fingers, as the core's schematic has it, gives about 70 ps in a copy of the deck, since the kit's model puts less capacitance on one gate of eight fingers than on the eight separate fingers of the extraction. The rows on wider drivers and one large latch are from sweeps of copies of the main run.

Three faults of the bench itself were met in the ngspice control language. A `<` in an expression is taken as a redirection, so comparisons use `lt` and `gt`. `compose ... values` reads a negative value as a subtraction, so maxima are written with comparisons. Every `tran` makes a new plot and hides the vectors of the last one, so the search keeps its state in the const plot and carries each result across through a `set` variable.
