# Drawn core

The core is drawn by `layout/odisyn_core.py` from the kit's PCells (`layout/pcell.py` writes each one through KLayout). The array holds 18 x 18 units of 2.5u/4.5u at a pitch of 6.0 um by 5.2 um: the 16 x 16 grid of 255 units and one spare, inside a ring of 68 dummies. Every row has its own NWell tie below it and its VBP rail on Metal1 above it, and up to six Metal2 tracks over the drains carry the row's cell nets to a bus of 19 Metal3 lines beside the array. Each cell's cascode and switch pair sit in a strip of their own beside the bus, one strip a cell, each with its own tie. The cascodes and switches are drawn in fingers of 2 um, and the schematic gives them the same finger count.

Each unary cell is four groups of four units, one group in each quadrant, mirrored about both centre lines. Cell 0 and the spare sit on one diagonal of the centre and two units of cell 3 on the other, and the other binary units are spread over the array about its centre. The grouping and the thermometer order are searched on every build for the lowest INL and DNL under linear, bowl, bow and saddle gradients, with at most six cells in a row (Switching order). `python3 layout/gradient.py` gives the worst over those shapes and the supply's own drop profile, each scaled to 1%:

| Placement | Worst INL | Worst DNL |
|---|---|---|
| drawn | 0.033 LSB | 0.035 LSB |
| row by row | 0.677 LSB | 0.319 LSB |

The supply reaches every row's tie band from Metal4 straps, Metal5 lines at the column boundaries and a TopMetal1 frame round the core, the outputs are Metal3 lines as wide as their switches, and a substrate ring on VSS surrounds the NWell (Supply and output wiring of the core). Six Metal2 tracks run over every row of units, with pieces on VDD where no cell's track runs, so every unit has the same metal over its channel.

The extracted core is 153.9 um by 110.4 um (16,988 um2, `signoff run signoff/odisyn_core.toml`), against 145.2 um by 100.2 um (14,547 um2) before the supply mesh, the wide outputs and the substrate ring.

## Failures on the way

| Seen | Cause | Fix |
|---|---|---|
| DRC Cnt.g and Cnt.d on the LSB switches and every cascode | The poly bar over the gate ends ran only from the first to the last finger, so a single 0.13 um finger left its contact outside the poly and the outer contacts of a cascode had 0.045 um of poly round them. | The bar reaches 0.15 um past the outer contact centres. |
| DRC M1.d and M2.d on the LSB cells | The gate rail of one contact and the output track of one drain were below the minimum areas of Metal1 (0.09 um2) and Metal2 (0.144 um2). | Gate rails reach 0.2 um past the outer contacts, output tracks 0.3 um past the last drain. |
| LVS: one more device in the layout, on VDD, VDD and VBP | The dummies had their gates on the row's VBP rail. netgen drops a dummy only when all its terminals are shorted, so 68 dummies stood as one extra device, and their gates would have added about 6 pF to VBP. | Each dummy's gate is tied up to the tie above it, and the VBP rail covers only the inner 16 units, reached from the left on Metal2. The spare unit keeps its gate on VBP and stands in the schematic as XSPARE. |

## Cost in simulation

The extraction gives every finger its own device, so the core grows from 313 devices in the schematic to 835 in the extraction (every cascode and switch finger, the 256 units and the 68 dummies). The transient benches that hold the whole DAC pay for it in CPU time, as bench-cpu.md records.
