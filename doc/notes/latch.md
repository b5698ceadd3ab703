# odisyn_latch

odisyn_latch retimes one decoded line and drives the gates of its cell's two PMOS current switches. It follows the make-before-break re-timing latch of A 10-bit 500 MSPS Segmented DAC with Optimized Current Sources to Avoid Mismatch Effect (Section II.D), redesigned for SG13G2 with 28 sg13_lv devices at minimum length. One size drives all 19 cells, from the 1 um switch of cell 0 to the 16 um switches of the unary cells. A second, larger size for cells 3 to 18 was designed and then dropped (One size or two, below).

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

The gate of a unary switch, eight fingers of 2 um, with its line and wiring, takes 22.1 fF at ss_1v14_0c, four times the 5.2 fF of the 1 um switch of cell 0 (charge over swing of a ramp on the loads of the bench). Every device has l = 0.13 um and one finger, and widths are in um.

| Devices | Function | Width |
|---|---|---|
| XPE1, XPE2 | NAND, pull-ups | 1.4 |
| XNE1, XNE2 | NAND, stack | 1.1 |
| XPH, XNH | `hold` inverter | 3.6, 2.1 |
| XPT, XNT | `en` inverter | 2.7, 1.8 |
| XPD, XND | data complement | 0.5, 0.3 |
| XPP1, XPP2, XPN1, XPN2 | PMOS data stacks | 2.8 |
| XNP1, XNP2, XNN1, XNN2 | NMOS data stacks | 1.4 |
| XPK1 to XNK3 | keeper | 0.3 |
| XPSP, XPSN | driver pull-ups | 2.2 |
| XNSP, XNSN | driver pull-downs | 2.8 |

As and ad are left to the kit's estimate. D carries 5.0 um of gate, and a ramp on D with CLK high sees 7.9 fF at tt_1v20_27c, so the flow loads each decoded line with 10 fF.

## Testbench

benches/latch.sp holds five latches under test, one for each load that the core gives a gate: cells 0, 1, 2 and 3 and one unary cell. Each gate is loaded with its cell's switch as the extraction of the drawn core holds it, one sg13_lv_pmos of w = 1 um for cell 0 and fingers of 2 um as separate devices otherwise (source at 0.6 V, drain at 0.3 V), with the gate line of the extraction and the 4 fF wiring estimate of `spice/odisyn.spice` as capacitors to ground.

| Cell | Switch | Gate line of the extraction |
|---|---|---|
| 0 | 1 um | 0.21 fF |
| 1 | 2 um | 0.23 fF |
| 2 | 2 by 2 um | 0.44 fF |
| 3 | 4 by 2 um | 0.84 fF |
| 4 to 18 | 8 by 2 um | 1.65 fF (1.61 fF for cell 18) |

The line capacitances are the sums over each SWP and SWN net of `build/extracted/odisyn_core.spice` from `signoff extract signoff/odisyn.toml odisyn_core`. Cells 4 to 17 have the same line, so the unary cell of the bench stands for all 15.

CLK, RST_N and D reach every latch through a pair of sg13g2_inv_1 of its own from PWL sources with 100 ps edges. Each latch under test has a supply of its own, and the drivers and loads run from a further supply at the same voltage. In the main run D toggles 100 ps after each CLK rise, CLK falls at 20 ns with D high and at 40 ns with D low, and RST_N falls at 72 ns while CLK is high, the latches holding 1 with D at 0. For the close search a second set of sources in series switches the stimulus over: CLK rises at 1 ns and D moves after it, rising into cells 0 and 3 and falling into cell 1 and the unary cell. Every time below is taken between 50% crossings at the latch's own pins.

| Figure | Definition |
|---|---|
| swp_fall_ps_K, swn_rise_ps_K, swn_fall_ps_K, swp_rise_ps_K | CLK falling to each gate of cell K (0, 1, 2, 3, unary), with D high and then low |
| skew_swp_fall_ps, skew_swn_rise_ps, skew_swn_fall_ps, skew_swp_rise_ps | latest less earliest of one edge over the five cells |
| skew_ps | the largest of the four, judged as latch_skew at ss_1v14_0c (at most 50 ps) |
| overlap_up_ps_K, overlap_down_ps_K | SWP falling to SWN rising (D rising) and SWN falling to SWP rising (D falling) in cell K, the designed make-before-break overlap |
| overlap_min_ps, overlap_max_ps | the least and the greatest overlap over the cells |
| delay_fall_ps, delay_rise_ps | latest falling gate and latest rising gate over the five cells |
| cross_v_K, cross_v | voltage where SWP meets SWN, the higher of the two data directions, and the highest over the cells |
| close_ps_K, close_ps | smallest D arrival after CLK rises at which neither gate passes 50% within 2.5 ns, for D rising into cells 0 and 3 and falling into cells 1 and unary, by bisection to 1.6 ps, and the latest of the four, judged as latch_close at ff_1v26_85c (at most 100 ps) |
| hold_low_mv, hold_high_mv | largest move of a held low gate and of a held high gate while D toggles 100 ps after CLK rises, over the cells |
| reset_ns_K, reset_ns | RST_N falling to SWP rising with CLK high, and the longest |
| power_uw_K, power_uw | average power of each latch's supply over one data period with D toggling every cycle at 50 MHz CLK, and the largest |
| power_total_uw | the 19 latches, cells 0 to 3 and 15 times the unary cell |

The overlap is designed, so it is printed apart from the skew. An earlier form of the bench printed a single spread, the latest of the 20 gate delays less the earliest, which held each cell's overlap as well as its skew (34 to 55 ps of the figure). That figure led to the larger latch below.

The deck runs with a truncation tolerance of 1, which puts the time points on the edges, and a step limit of 50 ps in the main run and 20 ps in the search. A copy of an earlier form of the deck with a fixed 3 ps step in the main run and the default tolerance in the search read a spread of 45.16 ps against 45.21 ps, the highest crossing 1.1 mV higher, and a close time 0.4 ps later, at ss_1v14_0c. One run took 65 to 77 s of CPU on one thread, with two runs sharing the machine.

## Results

The figures are from the schematic without mismatch, with junction areas from the kit's estimate, printed by `signoff sim signoff/odisyn.toml latch --corner ss_1v14_0c,ff_1v26_85c,tt_1v20_27c -j 3` at commit cca7ef5 with the bench and the single latch size of this note.

| Figure | Budget | tt_1v20_27c | ss_1v14_0c | ff_1v26_85c |
|---|---|---|---|---|
| skew_swp_fall_ps | | 16.3 | 20.8 | 13.2 |
| skew_swn_rise_ps | | 31.2 | 39.3 | 25.6 |
| skew_swn_fall_ps | | 16.2 | 20.6 | 13.2 |
| skew_swp_rise_ps | | 31.3 | 39.4 | 25.7 |
| skew_ps | <= 50 at ss_1v14_0c | 31.3 | 39.4 | 25.7 |
| overlap_min_ps to overlap_max_ps | designed | 27.8 to 42.9 | 34.8 to 55.3 | 26.0 to 38.5 |
| delay_fall_ps | <= 1000 at ss_1v14_0c | 181.6 | 251.0 | 136.0 |
| delay_rise_ps | <= 1000 at ss_1v14_0c | 224.4 | 305.3 | 174.5 |
| cross_v | | 0.258 | 0.255 | 0.244 |
| close_ps | <= 100 at ff_1v26_85c | 33.1 | 48.9 | 23.0 |
| hold_low_mv | | 2.5 | 3.0 | 2.5 |
| hold_high_mv | | 14.3 | 12.7 | 11.1 |
| reset_ns | | 0.231 | 0.312 | 0.180 |
| power_uw, unary cell | | 7.24 | 6.44 | 8.34 |
| power_total_uw | | 133.3 | 118.7 | 153.7 |

Gate delays of each cell at ss_1v14_0c, in ps:

| Cell | SWP falls | SWN rises | SWN falls | SWP rises | Overlap, D rising | Overlap, D falling | Crossing |
|---|---|---|---|---|---|---|---|
| 0 | 229.2 | 266.0 | 230.3 | 265.1 | 36.8 | 34.8 | 0.191 V |
| 1 | 230.9 | 268.8 | 232.0 | 267.9 | 37.9 | 35.9 | 0.198 V |
| 2 | 234.2 | 274.6 | 235.3 | 273.7 | 40.3 | 38.4 | 0.211 V |
| 3 | 240.1 | 285.3 | 241.1 | 284.4 | 45.2 | 43.3 | 0.231 V |
| 4 to 18 | 250.0 | 305.3 | 251.0 | 304.5 | 55.3 | 53.5 | 0.255 V |

The drawn latch's extraction moves every gate by less than 10 ps and leaves the worst skew at 39.4 ps (`doc/notes/latch-layout.md`), and the whole run judges latch_skew and latch_close on it. The rising gates spread most, because the driver's pull-up is the weaker side and the load grows from cell 0 to the unary cells. The falling gates, which turn the switches on, spread by 21 ps. Every latch closes within 49 ps of CLK rising at ss_1v14_0c and 23 ps at ff_1v26_85c, against the logic's fastest CLK-to-D of at least 200 ps that the flow holds.

## One size or two

A larger latch for cells 3 to 18 (drivers, data stacks and `en` inverter three to four times wider, 11.8 uW against 7.2 uW at tt_1v20_27c) was added when the single spread figure read 45 to 76 ps. Taken edge by edge, the single size already meets the 50 ps budget, so the choice was made again on every figure that the two differ in:

| Figure | One size | Two sizes | Run |
|---|---|---|---|
| skew_ps, ss_1v14_0c | 39.4 ps | 11.1 ps | latch bench, schematic |
| close_ps, ff_1v26_85c | 23.0 ps | 56.9 ps | latch bench, schematic |
| power of the 19 latches, tt_1v20_27c | 133 uW | 207 uW | latch bench, schematic |
| power of one unary cell's latch, tt_1v20_27c | 7.2 uW | 11.8 uW, against a share of 8 uW | latch bench, schematic |
| common-node dip of cell 18 at the full-scale step, ss_1v14_0c, high range | 77.7 mV | 106 mV | settle bench, extracted core |
| settling, ss_1v14_0c, high range | 9.03 ns | 9.03 ns | settle bench, extracted core |
| ramp transient iterations, first 400 ns | 4,350 | 4,693 | ramp deck, tt_1v20_27c |
| glitch area at the major carry, both ranges, tt_1v20_27c and ss_1v14_0c | 0.126 LSB ns at most | 0.146 LSB ns at most | glitch bench, extracted core |
| peak residual against the single pole, high range, tt_1v20_27c | 1.01 LSB | 0.46 LSB | glitch bench, extracted core |
| peak residual against the single pole, low range, tt_1v20_27c | 4.05 LSB | 1.83 LSB | glitch bench, extracted core |

The single size was kept. It meets the skew budget with 11 ps to spare, closes in half the time, costs 74 uW less, dips the common node 28 mV less and costs 8% fewer transient iterations a ramp. The two sizes halve the peak residual at the carry, because the unary gates then move within 5 ps of the binary ones, but the residual is a lobe of about 80 ps whose charge of opposite sign nearly cancels. The glitch rows judge the signed area, and the single size reads less at its worst than the two sizes, both under a tenth of the 2 LSB ns limit. Neither size meets the plan's 50 mV budget for the common-node dip. The two-size figures are from the same bench on a copy of the tree with the large latch on cells 3 to 18, the dip and ramp figures from the settle and ramp runs recorded in Bench CPU time, and the glitch figures from the runs recorded in Glitch at the major carry.

## Late data

Data that arrives in the first 23 ps after CLK rises at ff_1v26_85c (49 ps at ss_1v14_0c) can be written into one of p and n only, because the PMOS halves close one inverter before the NMOS halves. A rising D 1 ps after CLK rose at ff drove SWN high while SWP stayed high, and both switches were off for about 200 ps until the keeper restored the old state. The logic's fastest CLK-to-D of 200 ps keeps every arrival out of these windows, and data at 100 ps moves a held gate by 14 mV at most.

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
| two sizes, chosen on the spread figure | 74 uW more power, a common-node dip of 106 mV against 78 mV and 8% more ramp iterations, for a skew that one size already met | the spread of 45 to 76 ps held each cell's designed overlap of 35 to 55 ps, and edge by edge the single size skews 39 ps at ss_1v14_0c | skew printed edge by edge with the overlap apart, and one size kept |

The spread of 76.1 ps came from the main deck with odisyn_latch in place of odisyn_latch_large for cells 3 and unary (`sed 's/ odisyn_latch_large$/ odisyn_latch/'` on the `run.sp` that `signoff sim` wrote at ss_1v14_0c, run with `ngspice -b` in its folder). A unary switch written as one device of eight fingers, as the core's schematic has it, gives about 70 ps in a copy of the deck, since the kit's model puts less capacitance on one gate of eight fingers than on the eight separate fingers of the extraction. The rows on wider drivers and one large latch are from sweeps of copies of the main run.

Three faults of the bench itself were met in the ngspice control language. A `<` in an expression is taken as a redirection, so comparisons use `lt` and `gt`. `compose ... values` reads a negative value as a subtraction, so maxima are written with comparisons. Every `tran` makes a new plot and hides the vectors of the last one, so the search keeps its state in the const plot and carries each result across through a `set` variable.
