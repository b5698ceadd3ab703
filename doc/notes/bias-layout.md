# Drawn bias generator

The bias generator is drawn by `layout/odisyn_bias.py` from the same table of groups and units that `spice/odisyn_bias.py` writes the netlist from, so a change to a group's size, count or nets reaches both views. The devices are the kit's PCells, written by KLayout one at a time, and every finger of the schematic is a finger of the drawing. The block is 156.0 um by 85.6 um (13,352 um2).

![The drawn bias and its mirror placement](../odisyn_bias_layout.png)

## Floorplan

| Part | Contents | Place |
|---|---|---|
| mirror array | 61 NMOS units of 8u/2u (XND 5, XNB 12, XNX 36, XNC 4, XNE 4) and 2 dummy tiles on a 7 by 9 grid of tiles, 8.32 um by 7.0 um; each tile holds a unit and, to its right, its 8u/0.5u cascode | left |
| mirror ring | dummy units above and below the array and at its right, dummy cascodes at its left | round the array |
| bus | eight Metal3 lines (NG, YB, YX, NC, NE, IREF, NB, NX) | right of the array |
| switches | XSB, XSX0 to XSX2, XSC and XSE in one row with their own substrate tie | below the bus |
| master | the 64 units of 2.5u/4.5u in an 8 by 8 block inside a ring of 36 dummies, on the core's tile of 6.0 um by 5.2 um | right |
| cascode and diode | XPC (32 fingers of 4u/0.25u) and XPB (8u/4u) in the row below the master, on the switch row's tracks | below the master |

Every row of the mirror array has a substrate tie below it, and eight Metal2 tracks run the whole row over every tile, so every unit has the same metal over it. A unit's drain and its cascode's sources land on the track of their node, and the cascode's drain on the track of its output. The gate lines NG and IREF are Metal2 rails above the devices. The master's tile is the core's unit tile with its tie, gate rail and six Metal2 tracks, so the master's units see the same surroundings as the array's. VBP runs on Metal2 from the switch drains and the cascode drains up the master's left side to its gate rails, 230 fF of wiring in the extraction. Dummies have gate, source and drain on VSS (NMOS) or VDD (PMOS), so LVS drops them.

## Common centroid

The centre tile holds a reference unit, and every other tile is paired with its image through the centre. Each group takes whole pairs, so the centroid of every group is the centre tile and any linear gradient leaves the 12:5 and 48:12 ratios untouched. The pairs are dealt to the groups by a seeded search (seed 1, 20,000 swaps) that lowers the errors under a bowl, two bows and a saddle. The drawn map, top row first (D reference, B fixed, X switched, C and E the VBC feed, a dash a dummy tile):

| Row | | | | | | | |
|---|---|---|---|---|---|---|---|
| 8 | B | D | B | X | X | C | E |
| 7 | X | X | X | X | X | X | E |
| 6 | X | X | X | X | X | B | C |
| 5 | X | X | X | B | B | D | - |
| 4 | X | B | X | D | X | B | X |
| 3 | - | D | B | B | X | X | X |
| 2 | C | B | X | X | X | X | X |
| 1 | E | X | X | X | X | X | X |
| 0 | E | C | X | X | B | D | B |

`python3 layout/odisyn_bias.py --gradient` prints the ratio errors that a 1% gradient across the array causes (linear shapes span 1% from edge to edge, the others reach 1% at the farthest tile), for the drawn map and for the groups laid row by row:

| Shape | Drawn, 12:5 | Drawn, 48:12 | Row by row, 12:5 | Row by row, 48:12 |
|---|---|---|---|---|
| linear, worst of 72 directions | 0.0000% | 0.0000% | 0.1530% | 0.3215% |
| bowl | -0.0178% | -0.0031% | -0.1676% | -0.1893% |
| bow along x | -0.0037% | +0.0092% | +0.1753% | -0.0576% |
| bow along y | -0.0290% | -0.0130% | -0.4383% | -0.2939% |
| saddle | +0.0473% | +0.0417% | -0.3876% | -0.0104% |

The master is one group of 64 units, so it has no ratio of its own to hold. Its block is symmetric about its centre, and a linear gradient moves its mean current by nothing.

## Supplies

VSS reaches every tie band of the mirror array from a Metal3 strap over the band, joined to the band at every tile boundary and at both ends, and the straps end on Metal4 lines at both sides of the array with the pin halfway up the left one. VDD reaches the master's tie bands at both ends from Metal3 lines, the left one carrying the pin. The layout script records this wiring as resistors with the kit's high-resistance set and solves it with 2 uA at every mirror unit, 1.5 uA at every master unit and 16 uA at the diode, the high range:

| Net | Largest drop from the pin | Spread over the units | Effect |
|---|---|---|---|
| VSS, mirror unit sources | 133.8 uV | 46.6 uV | 12:5 ratio -0.0027%, 48:12 ratio -0.0048%, at a gm/ID of 21 /V |
| VDD, master unit sources | 206.7 uV | 62.6 uV | none on the ratios |

The resistances are those of the set at room temperature. Metal is about 20% more resistive at 85 C, which the figures leave out. The gm/ID of the 8u/2u unit at 2 uA is extrapolated from the 2u/2u and 4u/2u rows of the NMOS mirror table.

## Sign-off

`signoff run signoff/odisyn_bias.toml` ended in SIGNOFF PASS with zero results in the kit's KLayout DRC deck, an LVS match, and the bias_ratio row met at all three corners. The row reads a replica of one unary cell of the core (16 units and its cascode on VBP and VBC, drain held at 0.2 V) in `benches/biasratio.sp` at both ranges, on the extracted bias:

| Corner | Ratio |
|---|---|
| tt_1v20_27c | 3.9947 |
| ss_1v14_0c | 3.9943 |
| ff_1v26_85c | 3.9895 |

At tt_1v20_27c the replica carried 6.032 uA at the low range and 24.097 uA at the high range, with VBP at 0.747 V and 0.608 V. The three planted faults of the configuration were caught: XNX0's drain via on YB by LVS (W 104u against 96u on YB), XSX0's gate on VDD by the row (0.998 to 0.999), and XNB11's drain on YX by the row (4.340 to 4.348).

With the bias's layout key added to the DAC's configuration in a copy of the tree, `signoff sim signoff/odisyn.toml fsratio --corner tt_1v20_27c,ss_1v14_0c,ff_1v26_85c` read 3.9939, 3.9924 and 3.9891 on the extracted bias and core, and `signoff sim signoff/odisyn.toml rangestep --corner ss_1v14_0c` read 0.00019 LSB, below the simulator's resolution of 0.025 LSB. The two circuit faults moved fs_ratio at tt_1v20_27c to 1.0004 (range switch tied on) and 4.3473 (fixed unit on the switched node). The kit's antenna deck (`python3 tools/antenna.py build/layout/odisyn_bias.gds`) gave no result.

The extraction holds 455 devices, the 331 fingers of the schematic's devices and 124 dummy fingers (88 NMOS, 36 PMOS), against 186 instances in the schematic. The ramp, settle, glitch and power benches have not been run on it, so its cost in CPU is not known yet.

## Failures on the way

| Seen | Cause | Fix |
|---|---|---|
| DRC V1.c and V1.c1, 52 results at the ends of the mirror's tie bands | The via arrays that join each band to its Metal3 strap sat 0.3 um from the band's end, so the outer cuts touched the Metal1 edge. | The end arrays sit 0.5 um in. |
| DRC M3.c, 2 results, and V1.c, 4 results, on the switch row's tie | The Metal3 strap ended flush with the last via array, and both arrays sat at the band's ends. | The strap runs 0.2 um past the array, and the arrays sit at least 0.5 um in. |
| The supply solve stopped on a singular matrix | The switch row's tie stacks were recorded as VSS resistors with no path to the pin. They carry no DC current. | They are recorded under a net of their own, which the solve leaves out. |
| The layout script took 58 s | The placement search rebuilt the table's groups and the gradient shapes at every one of its 20,000 steps. | Both are computed once. The script takes 4 s. |
