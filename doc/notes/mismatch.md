# Linearity over 30 mismatch samples

The sign-off judges inl_low and dnl_high on five mismatch samples a corner, seeds 1 to 5. `make mismatch` runs the same linearity bench on 30 samples a corner with seeds 10001 to 10030, which the sign-off never draws:

```
signoff sim signoff/odisyn.toml linearity --samples 30 --seed 1 -j 4 --out build/mismatch
```

Each corner gets 30 runs at the low range, judged on max abs INL, and 30 at the high range, judged on max abs DNL. The target passes no `--schematic`, so it simulates whatever the configuration holds. It was run on the schematic core (255 unit instances with the wiring estimates), on the C-only extraction of the drawn core, and on the extraction of all three drawn blocks, which the configuration now holds. The extraction draws other mismatch at the same seed, because it holds the dummies and every finger as devices of their own, so each run is a set of 30 samples of its own, not the same samples again.

Extracted core, latch and bias, with one latch size and the switching order searched under the xy saddle too (`make mismatch` on the design of commit fddb908, with the whole sign-off run sharing the eight cores):

| Corner | INL worst | INL mean | INL sigma | DNL worst | DNL mean | DNL sigma |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 0.487 | 0.248 | 0.089 | 0.200 | 0.099 | 0.027 |
| ss_1v14_0c | 0.513 | 0.261 | 0.094 | 0.210 | 0.103 | 0.028 |
| ff_1v26_85c | 0.438 | 0.223 | 0.081 | 0.184 | 0.091 | 0.025 |

The worst INL at every corner comes from seed 10030 and the worst DNL from seed 10009. The drawn bias adds its dummies and every finger to the extraction, which moves every later device's draw, so these are again other samples than those below at the same seeds. The worst INL, 0.513 LSB at ss_1v14_0c, lies near the 99th percentile of 0.50 LSB that the sizing Monte Carlo predicts there, and the means agree with its medians within 0.01 LSB.

Extracted core with its supply mesh and the switching order of that time, the bias and the latches as schematics (`make mismatch` at commit 719e37a, whole-code sweep, 1,258 s of wall time on eight cores shared with other runs):

| Corner | INL worst | INL mean | INL sigma | DNL worst | DNL mean | DNL sigma |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 0.409 | 0.228 | 0.078 | 0.173 | 0.102 | 0.035 |
| ss_1v14_0c | 0.431 | 0.240 | 0.082 | 0.180 | 0.106 | 0.036 |
| ff_1v26_85c | 0.368 | 0.205 | 0.070 | 0.160 | 0.094 | 0.033 |

The worst INL at every corner comes from seed 10014 and the worst DNL from seed 10003. The placement and the device order of the extraction changed with the redrawn core, so these are other samples than those of the first drawing below, at the same seeds.

Extracted core as first drawn (`make mismatch`, recorded at commit 3fe9de4, sweep in tenths of a code, 2,520 s of wall time on eight cores shared with other runs):

| Corner | INL worst | INL mean | INL sigma | DNL worst | DNL mean | DNL sigma |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 0.523 | 0.243 | 0.091 | 0.185 | 0.106 | 0.027 |
| ss_1v14_0c | 0.549 | 0.255 | 0.096 | 0.191 | 0.111 | 0.028 |
| ff_1v26_85c | 0.473 | 0.219 | 0.082 | 0.173 | 0.098 | 0.025 |

The worst INL at every corner comes from seed 10007, the next worst is 0.465 LSB (tt) and 0.492 LSB (ss). Seeing one of 30 samples above the 99th percentile is expected about one time in four.

Schematic core:

| Corner | INL worst | INL mean | INL sigma | INL p99, predicted | DNL worst | DNL mean | DNL sigma | DNL p99, predicted |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 0.412 | 0.253 | 0.084 | 0.473 | 0.178 | 0.107 | 0.033 | 0.191 |
| ss_1v14_0c | 0.435 | 0.267 | 0.088 | 0.501 | 0.185 | 0.113 | 0.034 | none |
| ff_1v26_85c | 0.369 | 0.228 | 0.076 | none | 0.165 | 0.098 | 0.030 | none |

All figures are in LSB, in every table. INL is at the low range (limit 0.75 LSB) and DNL at the high range (limit 0.5 LSB). Every one of the 540 runs meets its limit.

The predicted INL percentiles are those of `python3 sizing/montecarlo.py` (2,000 arrays, seed 1), with a unit sigma of 0.899% at tt and 0.945% at ss. Its medians, 0.243 and 0.254 LSB, agree with the simulated means of both runs. The script has no fast corner, where the unit's sigma is lower. It prints INL only, so the DNL percentile at tt was taken from the same array model with the extractor's DNL, the unit sigma of the high range (0.525%) and the same seed:

```
python3 - <<'EOF'
import sys
sys.path[:0] = ["sizing", "tools"]
import numpy as np, montecarlo, linearity
generator = np.random.default_rng(1)
owner = montecarlo.cell_of_unit()
steering = np.array([montecarlo.cell_on(code) for code in range(256)])
worst = []
for trial in range(2000):
    cells = np.bincount(owner, weights=1 + 0.005247 * generator.standard_normal(owner.size), minlength=19)
    worst.append(np.max(np.abs(linearity.endpoint_fit(2 * steering @ cells - cells.sum()).dnl)))
print(np.percentile(worst, [50, 99]))
EOF
```

It printed a median of 0.104 LSB and a 99th percentile of 0.191 LSB. The worst of 30 samples lies near the 97th percentile, so every corner falls where the sizing puts it.
