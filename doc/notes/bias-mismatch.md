# Bias groups drawn with m=

The first bias generator drew each group of identical devices as one instance with `m=`: the PMOS master (m=64), the NMOS mirror groups (m=5, 12 and 36, each with its cascode group), the VBC feed groups (m=4) and the range drain switches (m=3). The kit's mismatch subcircuit divides the threshold and mobility draws by the square root of the whole area including `m`, but it draws W and L once an instance. Each group therefore carried the W and L error of a single unit, about 0.16% of current for the 2.5u/4.5u master unit and 0.1% for an 8u/2u NMOS unit, where 64 or 36 units in the layout average it down. The core already draws its 255 units as separate instances, so the full scale was judged with a bias spread that did not match the layout.

Fix: `spice/odisyn_bias.spice` draws every group one instance a unit (XPM0 to XPM63, XND0 to XND4 and so on), with a size comment above each group. Total sizes are unchanged. XPC (128u/0.25u, 32 fingers) and the single switches and diode were already one device each. A plain ngspice deck on the mos_tt_mismatch library, with an 8u/2u NMOS drawn once with `m=16` and once as 16 instances side by side (VGS 0.35 V, VDS 0.5 V, 27 C), was run for `.option seed=1` to 60 and not kept. Its current spread was 0.32% with `m=16` and 0.25% with 16 instances, so the threshold term did scale with `m` before, and only the W and L terms move.

## Operating point

`signoff sim signoff/odisyn.toml fsratio --corner tt_1v20_27c --samples 0` printed the same figures before and after, and so did `signoff sim signoff/odisyn.toml headroom --corner tt_1v20_27c --samples 0 --schematic --at range_high=0,1`.

| Figure | Before | After |
|---|---|---|
| full scale, high range | 383.796 uA | 383.796 uA |
| full scale, low range | 96.1002 uA | 96.1001 uA |
| ratio | 3.99371 | 3.99371 |
| unit, cascode, switch margin, high range | 103.3, 181.1, 24.7 mV | 103.3, 181.1, 24.7 mV |
| unit, cascode, switch margin, low range | 126.3, 324.4, 256.5 mV | 126.3, 324.4, 256.5 mV |

## Full scale over mismatch

Ten samples a corner (seeds 1 to 10) from

```
signoff sim signoff/odisyn.toml fsratio --corner tt_1v20_27c,ss_1v14_0c,ff_1v26_85c --samples 10
```

on the previous bias netlist (before) and on the new one (after). Every run in this note used the schematic core with its wiring estimates, as it stood before the drawn core's netlist replaced it. Minimum, maximum and mean are taken over the ten samples' run logs.

| Corner | Netlist | High range, uA (min, max, mean) | Low range, uA (min, max, mean) | Ratio (min, max, mean) |
|---|---|---|---|---|
| tt_1v20_27c | before | 374.3, 391.8, 383.4 | 94.11, 97.57, 95.92 | 3.958, 4.037, 3.997 |
| tt_1v20_27c | after | 376.0, 389.8, 384.0 | 94.28, 97.50, 96.21 | 3.958, 4.014, 3.991 |
| ss_1v14_0c | before | 370.1, 389.1, 379.8 | 93.11, 96.88, 95.07 | 3.952, 4.039, 3.995 |
| ss_1v14_0c | after | 371.9, 386.7, 380.4 | 93.27, 96.79, 95.37 | 3.954, 4.014, 3.989 |
| ff_1v26_85c | before | 379.9, 394.7, 387.8 | 95.60, 98.47, 97.14 | 3.960, 4.026, 3.992 |
| ff_1v26_85c | after | 381.6, 393.4, 388.4 | 95.77, 98.47, 97.42 | 3.959, 4.006, 3.987 |

Every sample meets fs_ratio (3.92 to 4.08). Ten samples cannot separate the two netlists, so the same comparison was run with 50 samples at tt_1v20_27c (`--corner tt_1v20_27c --samples 50`), through two scratch configurations whose library pointed at copies of the old and new bias with the same core and latch.

| Netlist | Sigma, high range | Sigma, low range | Sigma of the ratio |
|---|---|---|---|
| before | 4.31 uA (1.12%) | 1.13 uA (1.18%) | 0.0190 |
| after | 3.43 uA (0.89%) | 0.92 uA (0.95%) | 0.0201 |

The full scale spreads less once the master and the reference draw their W and L a unit at a time. The ratio does not move, because it is set by the 12 and 36 unit NMOS groups, whose threshold draws dominate. The full scale at ss_1v14_0c reaches 371.9 uA (2.8% low) in ten samples. The full_scale row is judged without mismatch. Over mismatch the full scale has a sigma of 0.9% (tt, 50 samples) to 1.3% (ss, ten samples), so the same 3% would cover only two to three sigma.
