# Bench CPU time

Each figure is the wall time of one ngspice run on one thread, from its deck file to its log, in the whole run `signoff run signoff/odisyn.toml` on an 8-core machine with eight runs at a time. That run took 11.7 minutes of wall time and 73 CPU minutes. Benches that no row runs at the typical corner are given at the corner of their row. Each bench's `minutes` in `signoff/odisyn.toml` is its longest run here plus 30%, rounded up.

| Bench | Plan's CPU budget | Measured | Corner | minutes |
|---|---|---|---|---|
| ramp | 180 s | 544 to 549 s (507 to 575 s over the corners) | tt_1v20_27c | 13 |
| linearity | 60 s | 15 to 27 s (up to 43 s at ff_1v26_85c, high range) | tt_1v20_27c | 2 |
| fsratio | 20 s | 4 s | tt_1v20_27c | 1 |
| settle | 60 s | 102 s | ss_1v14_0c | 3 |
| rangestep | 120 s | 22 s | ss_1v14_0c | 1 |
| power | 180 s | 311 s | tt_1v20_27c | 7 |
| headroom | 20 s | about 5 s, from `signoff sim` | ss_1v14_0c | 1 |
| resetlatch | 20 s | about 18 s, from `signoff sim` | ss_1v14_0c | 1 |
| latch | none | 100 to 140 s CPU, from plain ngspice runs | every corner | 4 |

The ramp and power benches are three and two times over the plan, for the reasons in transient-cost.md. The ramp holds six of the whole run's 53 bench runs and 55 of its 73 CPU minutes, so the whole run is bound by the longest ramp, not by the number of cores, once eight cores are there. On two cores the same run would take about 40 minutes.
