# Drawn latch

odisyn_latch is drawn once by `layout/odisyn_latch.py`, from the kit's PCells placed and wired with gdstk, at the 5.2 um pitch of the core's switch strips. The cell is 20.2 um by 5.2 um (105.04 um2), so the 19 latches stack into a column beside the strips, and SWP and SWN leave on the left edge that faces the core. Every device has the one finger and the width of the schematic.

![The drawn latch](../odisyn_latch_layout.png)

## Floorplan

Every device lies on its side, with its gate along x and one diffusion stripe below and one above it, in one of four lanes 1.02 um apart. The devices of a lane pair up across a gap, nmos on one side and pmos on the other, so that the two gates of an inverter share one poly line and its two drains one Metal1 bridge. The NWell therefore runs in vertical columns over the full height of the cell, and a substrate tie under the VSS band along the bottom and an NWell tie under the VDD rail along the top serve every column. Where two lanes of one column share a node (a stack's middle node, the keeper's kd and ku, the NAND's ne and open), their facing stripes are joined by Metal1 in place of a shared diffusion.

The three columns follow the signal from the input edge on the right to the core on the left. Lanes are counted from the bottom.

| Column | Lane | nmos | pmos | Gate contact |
|---|---|---|---|---|
| 1, drivers and keeper (x 0.3 to 6.3 um) | 0 | XNSP | XPSP | p, in the gap |
| | 1 | XNK1, XNK2 | XPK2, XPK1 | hold and en at the outer ends, n in the gap |
| | 2 | XNK3 | XPK3 | p, in the gap |
| | 3 | XNSN | XPSN | n, in the gap |
| 2, data stacks (x 6.9 to 12.9 um) | 0 | XNN2, XND | XPD, XPN1 | D, in the gap, one poly line for all four |
| | 1 | XNN1 | XPN2 | en and hold at the outer ends |
| | 2 | XNP1 | XPP2 | en and hold at the outer ends |
| | 3 | XNP2 | XPP1 | db, in the gap |
| 3, clock gate and enables (x 13.3 to 20.2 um) | 0 | XNE2 | XPE2 | RST_N on the right edge |
| | 1 | XNE1 | XPE1 | CLK on the right edge |
| | 2 | XNH | XPH | open, in the gap |
| | 3 | XNT | XPT | hold, in the gap |

Column 1 has a gap of 1.04 um, so that the contacts of p and n sit at two positions and each net rises on its own Metal2 line through the lanes it gates. The other gaps are 0.62 um. A contact in a gap sits at the height of the stripe that carries no drain bridge, and its Metal1 is 0.25 um by 0.37 um.

## Wiring

| Layer | Carries |
|---|---|
| Metal1 | diffusion stripes, joins between lanes, drain bridges across the gaps, `open` and `hold` up the gap of column 3, `en` along the top of lane 3 into column 2, SWP and SWN to the left edge, CLK and RST_N to the right edge, VSS band, VDD rail |
| Metal2 | VSS and VDD risers in each column, p and n in column 1, `hold` and `en` at the outer ends of column 2, db in the gap of column 2 |
| Metal3 | one track a net at the stripe heights 0.73 um (D), 1.24 um (db), 1.75 um (en), 2.26 um (n), 2.77 um (p) and 3.28 um (hold) |

The longest internal nets are `hold`, which runs from column 3 to the keeper's XNK1 in column 1, and p, n and `en`. The C extraction gives them 4.66, 4.30, 4.07 and 4.02 fF of wiring, and the whole cell 24.84 fF. Metal4 and above are free for the column and the level above.

## Ports

| Port | Metal | Edge | Height |
|---|---|---|---|
| SWP | Metal1 | left | 1.24 um |
| SWN | Metal1 | left | 3.79 um |
| D | Metal3 | right | 0.73 um |
| CLK | Metal1 | right | 2.005 um |
| RST_N | Metal1 | right | 0.985 um |
| VDD | Metal1 rail | top, whole length | 4.69 to 4.93 um |
| VSS | Metal1 band | bottom, whole length | 0.10 to 0.34 um |

## Checks

`signoff run signoff/odisyn_latch.toml` ends in SIGNOFF PASS: no error in the kit's KLayout deck, 28 devices and 7 ports matched by LVS, and the row latch_skew met at 39.4 ps against 50 ps at ss_1v14_0c, on the extracted latch with the bench's switch loads. `python3 tools/antenna.py build/layout/odisyn_latch.gds --out build/antenna_latch` finds no antenna result. Three latches stacked at 5.2 um in a scratch GDS also passed the kit's deck, run through its `run_drc.py` on one thread. That stacked GDS is not kept, and no abutment with the core's strips has been checked.

## Extracted latch against the schematic

The latch bench was run at ss_1v14_0c once on the extraction and once on the schematic, with the kit's junction estimates:

```
signoff sim signoff/odisyn_latch.toml latch --corner ss_1v14_0c --out build/latch_extracted
signoff sim signoff/odisyn_latch.toml latch --corner ss_1v14_0c --schematic --out build/latch_schematic
```

Gate delays after CLK falls, in ps:

| Cell | SWP falls, schematic / drawn | SWN rises | SWN falls | SWP rises |
|---|---|---|---|---|
| 0 | 229.2 / 231.0 | 266.0 / 272.9 | 230.3 / 220.6 | 265.1 / 263.0 |
| 1 | 230.9 / 232.8 | 268.8 / 275.7 | 232.0 / 222.4 | 267.9 / 265.8 |
| 2 | 234.2 / 236.4 | 274.6 / 281.4 | 235.3 / 225.9 | 273.7 / 271.5 |
| 3 | 240.1 / 242.8 | 285.3 / 292.2 | 241.1 / 232.1 | 284.4 / 282.2 |
| unary | 250.0 / 253.5 | 305.3 / 312.3 | 251.0 / 242.7 | 304.5 / 302.2 |

| Figure | Schematic | Drawn |
|---|---|---|
| skew_ps (skew of SWP falling, SWN rising, SWN falling, SWP rising) | 39.38 (20.76, 39.28, 20.64, 39.38) | 39.40 (22.44, 39.40, 22.07, 39.18) |
| overlap_min_ps, overlap_max_ps | 34.76, 55.30 | 41.87, 59.57 |
| cross_v | 0.255 V | 0.236 V |
| delay_fall_ps, delay_rise_ps | 251.0, 305.3 | 253.5, 312.3 |
| close_ps | 48.9 | 38.9 |
| hold_low_mv, hold_high_mv | 2.97, 12.65 | 1.81, 8.09 |
| reset_ns | 0.312 | 0.308 |
| power_total_uw | 118.7 | 121.1 |

The drawing moves every gate by less than 10 ps. SWN falls 8 to 10 ps earlier and rises 7 ps later than in the schematic, and SWP moves by 3.5 ps at most. The overlap within a cell grows by 3.5 to 7.7 ps, and the gates of each cell cross 18 to 36 mV lower. The worst skew over the cells is unchanged to 0.02 ps, as one drawn latch drives every cell, while the skews of the two falling edges grow by 1.4 and 1.7 ps. The extraction holds wiring capacitance only, and its junction areas are those of the drawn diffusions, where the schematic has the kit's estimate.

The SWN gate of the drawing falls about 10 ps ahead of SWP and rises about 10 ps after it, where the schematic moves the two together within 1 ps. That asymmetry raised the glitch areas at the major carry to 0.09 to 0.54 LSB ns, against 0.03 to 0.13 LSB ns with the latch as a schematic (`doc/notes/glitch.md`), inside the 2 LSB ns of the glitch rows. Its source inside the cell, the different wiring of the n and p paths, was not traced to one net.

The same pair of runs at ff_1v26_85c (`--corner ff_1v26_85c`, into `build/latch_extracted_ff` and `build/latch_schematic_ff`) gave a skew of 25.63 ps drawn against 25.68 ps, a close time of 20.99 ps against 23.03 ps, and a crossing of 0.217 V against 0.244 V. The corner tt_1v20_27c was not run.

## Failures on the way

LVS matched at the first extraction. The first drawing had 11 DRC results in four rules.

| Seen | Cause | Fix |
|---|---|---|
| pSD.b at the substrate tie of columns 2 and 3 | The tie's pSD ended 0.22 um from the pSD that the pmos PCells draw 0.3 um beyond their diffusion. | Substrate ties start 0.4 um outside the NWell. |
| M1.d on the stripes of XND, XNK1 and XPK1 | The stripe of a 0.3 um device with its via was below the Metal1 minimum area of 0.09 um2. | The Metal1 under a via on such a stripe is 0.30 um by 0.31 um. |
| M1.b between gap contacts and the VSS band and VDD rail | A contact pad 0.43 um tall in lane 0 or 3 came within 0.175 um of the band and of the rail. | Gap contact pads are 0.25 um by 0.37 um, and the contacts of column 1 sit 0.305 um inside the gap. |
| Offgrid on Metal2 | A Metal2 stub widened to the minimum area took a width off the 5 nm grid. | The half width is rounded up to 5 nm. |
