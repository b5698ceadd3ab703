# Static linearity sweep

The linearity bench and the model bench read I+ and I- at every code from one DC sweep of VCODE over whole codes, 0 to 255 (`benches/code_sweep.inc`). The latches are left out of these benches. B sources set each switch gate from the code through the on-resistance of the latch driver that holds it (`benches/static_code.inc`, and Switch gate drive in the static benches for the resistances). Statically a latch only pulls each gate to a rail, so at every whole code the gates sit where the latches would put them.

Between two whole codes the drive makes before it breaks, as the latches do. A gate that turns on falls to its rail in the first half of the step, and a gate that turns off rises in the second half, so each cell always has one switch fully on. The sweep visits only whole codes, and a run takes about 30 s of CPU at tt_1v20_27c and ss_1v14_0c.

## Failures met

| Sweep | Result | Cause |
|---|---|---|
| One code a point, through the latches held transparent | every point fell back to gmin stepping and took 2 to 5 s, and the 256 points ran past the bench's time limit; kit inverters in place of the latches, and tenths of a code, did not help | each code change moves a switch gate by the supply in one step, and the latches' cross-coupled stages (and the gain of a kit inverter) fold the DC solution |
| Gates straight from the code, both gates of a cell moving together and linearly between codes, tenths of a code | converged at every point, 2,551 points and 139 to 165 s of CPU a run | none; this was the bench until the whole-code sweep |
| The same drive at whole codes | 71 to 89 codes, most of them through gmin stepping, before the 7-minute limit stopped all four runs at tt_1v20_27c | both switches of a flipping cell pass through the middle of the supply together, so the cell's common node has to rise until the cascode leaves saturation, and the kit's MOS model has no voltage limiting to bring Newton's method back from there |
| The same drive at whole codes with `.option itl2=500`, at half codes and at thirds | 11 of 41, 28 of 81 and 25 of 121 points through gmin stepping over codes 0 to 40 (tt_1v20_27c, low range, sample 1), in 167, 137 and 125 s of CPU | as above |
| The same drive at quarter codes | 1,021 points, 50 to 75 s of CPU a run, but 15 points through gmin stepping in one of eight runs (ss_1v14_0c, high range, sample 2), which doubled that run | as above |

Fix: the make-before-break drive above, which keeps the common node near its on level and lets every whole code converge from the one before it in a few iterations.

## Whole codes against tenths

Each run of the sweep in tenths, from

```
signoff sim signoff/odisyn.toml linearity --corner tt_1v20_27c --samples 2 --at range_high=0,1 -j 2 --out build/linearity_dev/old_tt
signoff sim signoff/odisyn.toml linearity --corner ss_1v14_0c --samples 2 --at range_high=0,1 -j 2 --out build/linearity_dev/old_ss
```

was run again by `ngspice -b` on the deck and netlist that it left in its run folder, once as it was and once with the drive and the sweep of the whole-code bench put in place of the old ones, with the kit's `.spiceinit` beside the deck. The core was redrawn between the two commands, so each pair shares its own extraction, and the pairs of different corners do not. INL and DNL are those of `tools/linearity.py inl`, in LSB. CPU is the user and system time of the ngspice run. The deck in tenths set no thread count, and ngspice loaded the devices on two threads (75 to 90 s of wall time a run), while the whole-code deck sets `num_threads=1`.

| Corner | Range | Sample | INL, tenths | INL, whole codes | DNL, tenths | DNL, whole codes | CPU, tenths | CPU, whole codes |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27c | low | 1 | 0.243283 | 0.243282 | 0.184145 | 0.184145 | 138.9 s | 29.4 s |
| tt_1v20_27c | low | 2 | 0.249934 | 0.249934 | 0.200020 | 0.200099 | 141.2 s | 27.7 s |
| tt_1v20_27c | high | 1 | 0.142615 | 0.143016 | 0.104431 | 0.104230 | 165.3 s | 28.6 s |
| tt_1v20_27c | high | 2 | 0.160764 | 0.160764 | 0.117815 | 0.117815 | 157.1 s | 24.7 s |
| ss_1v14_0c | low | 1 | 0.255246 | 0.255246 | 0.193325 | 0.193055 | 153.6 s | 33.2 s |
| ss_1v14_0c | low | 2 | 0.261182 | 0.261408 | 0.210465 | 0.210411 | 154.3 s | 29.4 s |
| ss_1v14_0c | high | 1 | 0.147212 | 0.147213 | 0.107926 | 0.107926 | 151.5 s | 26.4 s |
| ss_1v14_0c | high | 2 | 0.165427 | 0.165428 | 0.122338 | 0.122338 | 157.9 s | 28.2 s |

The largest difference is 0.0004 LSB (INL, tt_1v20_27c, high range, sample 1), against the 0.005 LSB that the bench was allowed to move. I+ minus I- differed by at most 0.1 nA at the low range and 1 nA at the high range, which is the last digit that `linearity.txt` prints. The worst code stayed the same in seven runs. In the eighth (ss_1v14_0c, low range, sample 2) the INL at codes 124 and 140 lies within 0.0003 LSB, and the worst moved from 140 to 124. The whole-code sweep costs about a fifth of the CPU of the sweep in tenths.
