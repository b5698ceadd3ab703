# Glitch at the major carry

At the step from code 127 to 128 the four binary cells turn off and one more unary cell turns on. Any difference in when their switches move, and in the charge their gates couple into the outputs, shows as a glitch on I+ minus I-. benches/glitch.sp measures it on the whole DAC as the settle bench runs it: the logic through d_cosim, the 19 latches, the bias generator and the extracted core, with 1 kOhm in parallel with 1 pF on each output, at the high range. The area arithmetic is done by `tools/glitch.py`, which the bench runs as its post script on the waveform that the deck writes.

## Method

The code is 0 through reset, and 255 is switched in at 60 ns, 127 at 80 ns, 128 at 100 ns and 127 at 120 ns, each on the falling edge of CLK. The code bits are split so that CODE7 and CODE0 to CODE6 move in opposite directions.

The load filters every step, so even an ideal DAC leaves an area of about 3.4 LSB ns between a 2 LSB step and its final value. The glitch is therefore taken against a single-pole step with the delay and the time constant of the full-scale step from 0 to 255 in the same run, in which the switching of a few cells is a negligible part of the step.

1. The switching edges are the 50% crossings of CLK falling within 1 ns of 60, 100 and 120 ns.
2. For each step the level before is the mean of I+ minus I- over the 2 ns before its edge. The full-scale step ends at the mean over 18.5 to 19.5 ns after its edge.
3. The time constant is the slope of a straight-line fit to the logarithm of the remaining full-scale step, from the last sample with more than 20% left to the first with less than 0.5% left.
4. The delay is chosen so that the single pole has the same area as the full-scale step over the 19.5 ns after its edge. The residual, not the step, is integrated, so coarse time points in the tail cost no accuracy.
5. Each 2 LSB step is scaled so that the single pole meets it, on average, over 8.5 to 9.5 ns after its edge. The LSB is half of that step.
6. The glitch is the integral of I+ minus I- less the scaled single pole from the edge to 9.5 ns after it, in LSB ns and signed. The window ends short of the next rising CLK edge, where the following code is sampled and the held gates take a small kick.

With the delay set by area, the glitch is the area by which a 2 LSB step departs from the full-scale step scaled down to 2 LSB, and a DAC whose every step has the shape of its full-scale step reads zero. The time constant then does not change the glitch, only the shape of the residual.

| Figure | Definition |
|---|---|
| tau_ns, delay_ns | time constant and delay of the full-scale step |
| lsb_ua | half the step from 127 to 128 |
| glitch_up_lsb_ns, glitch_down_lsb_ns | signed glitch of the steps from 127 to 128 and from 128 to 127 |
| glitch_up_magnitude_lsb_ns, glitch_down_magnitude_lsb_ns | their magnitudes, which the rows glitch_up and glitch_down judge at 2 LSB ns at most |
| residual_up_lsb, residual_down_lsb, peak_residual_lsb | largest magnitude of the residual in each window, and the larger of the two |

The script fails, with a message and no figures, on a missing or empty file, a header other than `time difference clock`, a field that is not a finite number, a time that does not increase, a missing switching edge, a waveform that does not cover a window, a full-scale step that does not rise or decay, or a 2 LSB step more than 25% away from 2/510 of the full-scale step.

## Results

High range, from `signoff sim signoff/odisyn.toml glitch --corner tt_1v20_27c --out build/glitch_dev` and the same with `--corner ss_1v14_0c`:

| Figure | tt_1v20_27c | ss_1v14_0c |
|---|---|---|
| tau_ns | 1.2325 | 1.2295 |
| delay_ns | 0.432 | 0.494 |
| lsb_ua | 1.5065 | 1.4924 |
| glitch_up_lsb_ns | -0.082 | +0.016 |
| glitch_down_lsb_ns | +0.075 | +0.012 |
| residual_up_lsb | 0.44 | 0.37 |
| residual_down_lsb | 0.46 | 0.40 |

Both directions are under a tenth of an LSB ns at both corners, against the limit of 2 LSB ns. The residual is a lobe of 0.35 to 0.45 LSB against the direction of the step 0.25 to 0.3 ns after the edge, preceded in the step from 128 to 127 by a lobe of the same size the other way, and a tail of a few hundredths of an LSB over the next 2 ns.

With odisyn_latch on all 19 cells, the same deck and script read:

| Figure | tt_1v20_27c | ss_1v14_0c |
|---|---|---|
| glitch_up_lsb_ns | -0.117 | -0.030 |
| glitch_down_lsb_ns | +0.104 | +0.025 |
| residual_up_lsb | 0.89 | 0.86 |
| residual_down_lsb | 1.01 | 0.97 |

The large latch of cells 3 to 18 halved the peak residual at both corners and reduced the areas at tt_1v20_27c by a third. At ss_1v14_0c both versions lie within 0.03 LSB ns of zero, near the accuracy of the run.

## Accuracy and cost

The glitch is small against the areas of the steps themselves, so the run is set by its accuracy. On the design with one latch size at ss_1v14_0c, with the waveform as ngspice wrote it, on the shared machine:

| Step limit | xtrtol | glitch_up_lsb_ns | glitch_down_lsb_ns | CPU |
|---|---|---|---|---|
| 0.1 ns | 7 | -0.035 | +0.030 | 128 s |
| 0.2 ns | 7 | -0.030 | +0.025 | 74 s |
| 0.2 ns | 14 | -0.049 | +0.042 | 70 s |
| 1 ns | 7 | +0.024 | -0.157 | 60 s |

A 1 ns step limit, as the ramp bench uses, lets the integrator take steps of up to 1 ns through the tail of a 2 LSB step, whose current lies far inside its tolerance, and the levels and the tail come out wrong by a tenth of an LSB ns. Integrating the step itself on a 10 ps grid interpolated from the time points, as the first form of the script did, moved the figures by a further 0.005 LSB ns at the 0.2 ns limit. The deck therefore keeps the step limit of 0.2 ns, the default xtrtol of 7 and reltol of 1e-4, writes the time points as they are, and uses KLU, which changed no figure in the sixth digit. The two runs of the results table took 105 and 111 s of CPU on one thread, side by side on the shared machine, and the bench's `minutes` of 6 is more than three times the longer.
