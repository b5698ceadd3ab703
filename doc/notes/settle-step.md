# Time constant and delay of the full-scale step

The settle bench steps the code from 0 to 255 and back, and reads I+ minus I- on a 10 ps grid. Besides the settling time to 0.5 LSB it prints the output time constant and the delay of each step, for the behavioural model of the DAC. The delay and the settling time are counted from the clock's 50% crossing on the falling edge that moves the switches.

| Figure | Definition |
|---|---|
| tau_up_ns, tau_down_ns | time between the first samples below 5% and below 0.5% of the step (each after the last excursion above its level), over the natural log of the ratio of the errors at those two samples |
| tau_ns | the larger of the two |
| delay_up_ns, delay_down_ns | time until I+ minus I- has moved 2% of the step towards its final value, interpolated between samples |
| delay_ns | the larger of the two |

The step is measured from the level 1 ns before the clock edge to the level at the end of the code's 200 ns. The progress towards the final value is signed, so the early kick of the gate charge, which goes the wrong way, is not read as the start of the step. The figures are computed from vectors and not with `meas`, so a step that never crosses a level still gives a figure and does not void the run.

## Results

At ss_1v14_0c, high range, on the extracted core (commit 5d80cbd with the present benches), from `signoff sim signoff/odisyn.toml settle --corner ss_1v14_0c --at range_high=1`:

| Figure, ns | Up | Down | Worst |
|---|---|---|---|
| settling | 8.819 | 8.8231 | 8.8231 |
| tau | 1.20187 | 1.20276 | 1.20276 |
| delay | 0.508241 | 0.508439 | 0.508439 |

The tail is a single exponential. On the schematic core the same levels gave 1.22 ns, and the 50% to 5% and 1% to 0.1% spans gave 1.21 and 1.25 ns, from a waveform written out once with `wrdata` from a copy of the deck. The delay and 6.9 time constants, for 0.5 LSB of a 510 LSB step, add up to the settling time within 0.1 ns.
