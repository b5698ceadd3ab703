# Supply and output wiring of the core

The C-only extraction of the drawn core holds no wiring resistance, so every bench sees VDD, IOUTP and IOUTN as one node each. The first drawing fed the whole array from a VDD pin at the top of its left edge, through one 0.3 um Metal2 line and a single via1 into each row's tie band, and took each output to its pin on a 0.2 um Metal3 line, one via2 a switch. The supply bench (`benches/supply.sp`, post `tools/supply.py`) now solves that wiring as resistors with the 255 units at their bias, so the drops are no longer unseen.

## Supply network

`layout/odisyn_core.py` records every wire that carries the array's DC current as it draws it: a straight wire is a resistor between each pair of neighbouring taps (squares times the sheet resistance), and a cut array is one resistor of the cut resistance over the number of cuts. Both come from the kit's extraction rules (`ihp-sg13g2-extract.tech`), read at run time in the high-resistance set (hrhc) at every corner, so each drop is a bound: Metal1 135, Metal2 to Metal5 103 and TopMetal1 21 mOhm a square, 20 Ohm a via1 to via4 cut and 4 Ohm a TopVia1 cut. The script writes `build/layout/odisyn_core_supply.spice`, in which odisyn_core_supply is the core's schematic from its own generator with every unit source on its node of the network and every switch drain on its output line, and odisyn_core_ideal is the same schematic with no wiring. The supply bench holds both, fed by one bias at code 255 and at code 0, and prints:

| Figure | Definition |
|---|---|
| unit_drop_mv | largest drop from the VDD pin to a unit source, code 255 |
| unit_spread_mv | largest minus smallest of those 255 drops |
| output_drop_mv | largest rise from the IOUTP pin to a switch drain at code 255, or from the IOUTN pin at code 0 |
| inl_lsb, dnl_lsb | INL and DNL of the 19 cell currents scaled by their ratio to the unwired core's, so the drops alone set them |
| full_scale_change_pct | full scale of the wired core against the unwired one |

## Redrawn supply and outputs

Every tie band has a Metal4 strap over it, joined to the band by a stack of 2 x 2 cuts at every column boundary and at both ends. Metal5 lines at the 19 column boundaries cross every strap with a pair of via4 cuts, and end on a TopMetal1 frame round the core, whose bottom bar carries the VDD label. Both ends of each strap also reach the frame. The straps lie over the tie bands and the Metal5 lines over the gaps between the units, so no unit has either over its channel. Six Metal2 tracks run over every row of units: where no cell's track runs, a piece tied to VDD on the dummy column takes its place, so every unit has the same metal over its channel. IOUTP and IOUTN are Metal3 lines as wide as their switches (4.2 um), fed at each drain stripe by a stacked via1 and via2. A substrate ring of the kit's ptap1 on VSS surrounds the NWell, so the core has a VSS port.

`signoff sim signoff/odisyn.toml supply --corner tt_1v20_27c,ss_1v14_0c,ff_1v26_85c`, high range:

| Layout | Corner | unit_drop_mv | unit_spread_mv | output_drop_mv | inl_lsb | dnl_lsb | full_scale_change_pct |
|---|---|---|---|---|---|---|---|
| as first drawn | tt_1v20_27c | 6.90 | 5.04 | 8.43 | 0.312 | 0.278 | -3.80 |
| as first drawn | ss_1v14_0c | 6.82 | 4.98 | 8.33 | 0.325 | 0.290 | -3.96 |
| as first drawn | ff_1v26_85c | 7.00 | 5.12 | 8.55 | 0.286 | 0.255 | -3.50 |
| redrawn | tt_1v20_27c | 0.148 | 0.051 | 0.637 | 0.0007 | 0.0006 | -0.10 |
| redrawn | ss_1v14_0c | 0.147 | 0.051 | 0.631 | 0.0006 | 0.0007 | -0.10 |
| redrawn | ff_1v26_85c | 0.150 | 0.052 | 0.644 | 0.0005 | 0.0005 | -0.09 |

The first drawing was solved once, with its own placement (commit 1e54a2b), by a copy of the layout script that records its wiring in the same way (not kept). Its full-scale loss (3.8% at tt_1v20_27c) and its INL and DNL from the drops alone (0.31 and 0.28 LSB) agree with the design review's estimate of 3.9%, 0.33 LSB and 0.30 LSB. With the switching order of today (switching-order.md) the same wiring would cost only 0.032 LSB of INL and 0.036 LSB of DNL, because the spread binary units and the new grouping average the drop profile, but the 3.8% of full scale would still be lost.

## Failures on the way

| Seen | Cause | Fix |
|---|---|---|
| The unwired core read cells 7 to 18 near zero, and the wired cascodes' bulk near 0.6 V | ngspice mis-joined the nodes of a subcircuit call with 336 nodes (255 unit sources passed one by one), without an error | odisyn_core_supply and odisyn_core_ideal hold the resistors and the devices in one subcircuit each, with the core's 44 ports |
| The shorted-wiring operating point (every resistor scaled by 1e-6) stopped after source stepping at ff_1v26_85c, past the bench's time limit | Conductances near 1e5 S left the matrix ill-conditioned | The unwired core sits beside the wired one in the same operating point, so one solution serves both |
| DRC V1.c1 on the strip ties, M1.b beside the dummy column, pSD.b at the ring's corners, M2.d on the 1 and 2 LSB switch drains | The kit's ntap1 Metal1 stops 0.21 um short of its ends; six via1 pads on one stripe left notches; the ring's pieces stood 0.3 um apart; a lone drain's Metal2 was under 0.144 um2 | Metal1 over each whole tie band and past the strip ends, one Metal1 bar under the six pads, the ring's pieces 0.5 um apart and joined on Metal1, drain lines 0.6 um past the last drain |
