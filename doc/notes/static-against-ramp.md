# Static linearity against the ramp

The linearity, fsratio, noise and model benches hold no latches, because a latch's loop stops a DC sweep. B sources drive each switch gate from the code through the on-resistance of the latch driver that holds it (Static linearity sweep, and Switch gate drive in the static benches). The ramp bench converts every code through the logic and the 19 latches. At the same mismatch seed both benches should then give the same INL, and they do within 0.001 LSB at the low range.

## Same mismatch in both netlists

The kit draws its mismatch per device instance, in the order of the flattened netlist, so the bias and the core see the same numbers in two decks only when the same kit devices come before them. A plain ngspice deck on the mos_tt_mismatch library with seed 10001 held two single NMOS units, XBIAS and XCORE, and an inverter of two kit devices standing in for a latch and for the logic. The deck below is the second row of the table. The others move the lines of XLOGIC, XDUT, XBIAS, XL1 and XCORE, and the first places XBIAS and XCORE at the top level with nothing else. Each was run with `ngspice -b` and the kit's `.spiceinit` in the working folder.

```
order of mismatch draws
.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=10001
.subckt inverter a y vdd vss
XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
.subckt unit d g
XM d g 0 0 sg13_lv_nmos w=2u l=1u ng=1
.ends
.subckt dac db dc g vdd
XBIAS db g unit
XL1 g y1 vdd 0 inverter
XCORE dc g unit
.ends
VDD VDD 0 1.2
VG G 0 0.6
VB DB 0 0.6
VC DC 0 0.6
XLOGIC G Y VDD 0 inverter
XDUT DB DC G VDD dac
.control
set num_threads=1
op
let ib = i(vb)
let ic = i(vc)
echo "$&ib $&ic"
.endc
.end
```

The magnitudes of the two unit currents were these:

| Order of the instances | XBIAS | XCORE |
|---|---|---|
| XBIAS, XCORE (the static benches) | 40.503 uA | 40.185 uA |
| XLOGIC, then XDUT holding XBIAS, latch, XCORE | 40.142 uA | 39.760 uA |
| XLOGIC, then XDUT holding XBIAS, XCORE, latch | 40.142 uA | 39.988 uA |
| XDUT holding XBIAS, XCORE, latch, then XLOGIC | 40.503 uA | 40.185 uA |

In `spice/odisyn.spice` XBIAS and XCORE therefore come first and the latches after them, and `benches/static_dac.inc` holds XBIAS and XCORE in the same order with no kit device before them. The whole DAC of the ramp (`benches/whole_dac.inc`) must also hold XDUT above XLOGIC, whose 38 kit inverters on the decoded lines would otherwise draw first. In the decks that signoff leaves in each run folder (`run.sp`, with the cells in `cells.spice`), the static bench then draws XBIAS and XCORE first, and the ramp draws XDUT.XBIAS, XDUT.XCORE, the latches and the logic's inverters in that order.

## Results

Both benches ran at tt_1v20_27c, low range, on the C-only extraction of the core with its supply mesh, from a copy of the tree at commit 31da51e with `spice/odisyn.spice` and `benches/whole_dac.inc` changed to the order above, as they have been since. `signoff sim` takes two samples or none, so each command drew seeds 30001 and 30002.

```
signoff sim signoff/odisyn.toml ramp --corner tt_1v20_27c --samples 2 --seed 3 --at range_high=0 -j 2
signoff sim signoff/odisyn.toml linearity --corner tt_1v20_27c --samples 2 --seed 3 --at range_high=0 -j 1
python3 tools/linearity.py inl RUN/ramp_end.txt
```

The ramp's INL and DNL are those of its end-of-cycle reading, from the third command in its run folder. Its own post script prints max_line_error_lsb, the larger INL of its two readings.

| Seed | Figure | Linearity bench | Ramp, end of cycle | Difference |
|---|---|---|---|---|
| 30001 | max abs INL | 0.189783 LSB at code 88 | 0.189864 LSB at code 88 | 0.00008 LSB |
| 30001 | max abs DNL | 0.185578 LSB at code 64 | 0.184789 LSB at code 64 | 0.0008 LSB |
| 30001 | LSB | 0.381684 uA | 0.381684 uA | |
| 30002 | max abs INL | 0.264338 LSB at code 186 | 0.263951 LSB at code 186 | 0.0004 LSB |
| 30002 | max abs DNL | 0.145904 LSB at code 128 | 0.145902 LSB at code 128 | 0.000002 LSB |
| 30002 | LSB | 0.376904 uA | 0.376904 uA | |

Over all 256 codes the two INL curves differ by at most 0.001 LSB at either seed, and I+ minus I- by at most 0.55 nA. The ramp took 1,067 to 1,197 s a run and the linearity bench about 30 s.

The deck of seed 30001 that the ramp left in its run folder was run once more with `ngspice -b`, with XLOGIC above XDUT, the order that `benches/whole_dac.inc` has at commit 31da51e. It gave a max abs INL of 0.251 LSB at code 109, a max abs DNL of 0.137 LSB at code 240 and an LSB of 0.379037 uA, and its INL differs from that of the linearity bench by up to 0.30 LSB at one code. That is another mismatch sample, not the same one read through the latches.

## Slow corner, high range

dnl_high is judged at the high range at every corner, so the same comparison was repeated at ss_1v14_0c, high range. The two commands below ran on the tree of commit 8a80027 (one latch size) with the core as redrawn for the switching order of commit 45a9d8a, the latches and the bias as schematics.

```
signoff sim signoff/odisyn.toml ramp --corner ss_1v14_0c --samples 2 --seed 3 --at range_high=1 -j 2 --out build/v6_ramp
signoff sim signoff/odisyn.toml linearity --corner ss_1v14_0c --samples 2 --seed 3 --at range_high=1 -j 1 --out build/v6_lin
```

| Seed | Figure | Linearity bench | Ramp, end of cycle | Difference |
|---|---|---|---|---|
| 30001 | max abs INL | 0.239405 LSB at code 176 | 0.238952 LSB at code 176 | 0.0005 LSB |
| 30001 | max abs DNL | 0.160511 LSB at code 112 | 0.160508 LSB at code 112 | 0.000003 LSB |
| 30001 | LSB | 1.52418 uA | 1.52418 uA | |
| 30002 | max abs INL | 0.112521 LSB at code 91 | 0.112331 LSB at code 91 | 0.0002 LSB |
| 30002 | max abs DNL | 0.127992 LSB at code 128 | 0.127986 LSB at code 128 | 0.000006 LSB |
| 30002 | LSB | 1.50564 uA | 1.50565 uA | |

Over all 256 codes the INL curves differ by at most 0.0016 LSB at either seed, and I+ minus I- by at most 2 nA, the last printed digit of the written currents. The stand-in is therefore exact where both linearity rows are judged, at the corner where the gates move slowest.
