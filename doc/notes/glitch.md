# Glitch at the major carry

At the step from code 127 to 128 the four binary cells turn off and one more unary cell turns on. Any difference in when their switches move, and in the charge their gates couple into the outputs, shows as a glitch on I+ minus I-. benches/glitch.sp measures it on the whole DAC as the settle bench runs it: the logic through d_cosim, the 19 latches, the bias generator and the extracted core, with 1 kOhm in parallel with 1 pF on each output, at both ranges. The area arithmetic is done by `tools/glitch.py`, which the bench runs as its post script on the waveform that the deck writes.

## Method

The code is 0 through reset, and 255 is switched in at 60 ns, 127 at 80 ns, 128 at 100 ns and 127 at 120 ns, each on the falling edge of CLK. The code bits are split so that CODE7 and CODE0 to CODE6 move in opposite directions.

The load filters every step, so even an ideal DAC leaves an area of about 3.4 LSB ns between a 2 LSB step and its final value. The glitch is therefore taken against a single-pole step with the delay and the time constant of the full-scale step from 0 to 255 in the same run, in which the switching of a few cells is a negligible part of the step.

1. The switching edges are the 50% crossings of CLK falling within 1 ns of 60, 100 and 120 ns.
2. For each step the level before is the mean of I+ minus I- over the 2 ns before its edge. The full-scale step ends at the mean over 18.5 to 19.5 ns after its edge.
3. The time constant is the slope of a straight-line fit to the logarithm of the remaining full-scale step, from the last sample with more than 20% left to the first with less than 0.5% left.
4. The delay is chosen so that the single pole has the same area as the full-scale step over the 19.5 ns after its edge. The residual, not the step, is integrated, so coarse time points in the tail cost no accuracy.
5. Each 2 LSB step is scaled so that the single pole meets it, on average, over 8.5 to 9.5 ns after its edge. The LSB is half of that step.
6. The glitch is the integral of I+ minus I- less the scaled single pole from the edge to 9.5 ns after it, in LSB ns and signed. The window ends short of the next rising CLK edge, where the following code is sampled and the held gates take a small kick.
7. The same step is also compared with the full-scale step itself, normalised to 1, moved to the 2 LSB step's own CLK edge and scaled to meet it over 8.5 to 9.5 ns. Both waveforms are taken at the time points of each.

With the delay set by area, the glitch is the area by which a 2 LSB step departs from the full-scale step scaled down to 2 LSB, and a DAC whose every step has the shape of its full-scale step reads zero. The time constant then does not change the glitch, only the shape of the residual. The two references thus give nearly the same area but not the same residual. Every full-scale step carries a kick against its direction about 0.3 ns after the edge, the charge that the switch gates couple into the outputs, and each 2 LSB step carries the same kick in proportion, because the switched gate width follows the switched current. The single pole has no kick, so its residual holds it, while the full-scale step's own shape takes it out.

| Figure | Definition |
|---|---|
| tau_ns, delay_ns | time constant and delay of the full-scale step |
| lsb_ua | half the step from 127 to 128 |
| glitch_up_lsb_ns, glitch_down_lsb_ns | signed glitch of the steps from 127 to 128 and from 128 to 127 |
| glitch_up_magnitude_lsb_ns, glitch_down_magnitude_lsb_ns | their magnitudes, which the rows glitch_up and glitch_down judge at 2 LSB ns at most |
| residual_up_lsb, residual_down_lsb, peak_residual_lsb | largest magnitude of the residual in each window, and the larger of the two |
| glitch_up_shape_lsb_ns, glitch_down_shape_lsb_ns | signed glitch against the full-scale step's own shape |
| residual_up_shape_lsb, residual_down_shape_lsb | largest magnitude of the residual against that shape in each window |
| dem_glitch_up_lsb_ns, dem_glitch_down_lsb_ns | signed glitch of the DEM step of largest magnitude in each direction |
| dem_glitch_up_magnitude_lsb_ns, dem_glitch_down_magnitude_lsb_ns | their magnitudes, which no row judges |
| dem_residual_up_lsb, dem_residual_down_lsb | largest magnitude of the residual over the DEM steps of each direction |

The same transient goes on with DEM at 1 (see With DEM below), and the script reads each of its four steps between 127 and 128 apart, in the same way and against the same full-scale step.

The script fails, with a message and no figures, on a missing or empty file, a header other than `time difference clock`, a field that is not a finite number, a time that does not increase, a missing switching edge, a waveform that does not cover a window, a full-scale step that does not rise or decay, or a 2 LSB step more than 25% away from 2/510 of the full-scale step.

`tests/test_glitch.py` builds waveforms of the deck's codes from single-pole steps in a temporary folder and runs the script on them. Plain steps read zero at both ranges. A kick of 150 uA against the full-scale step, 0.3 ns after the edge and carried by every step in proportion to its size, reads zero against both references at both ranges, while the single pole's residual holds the kick of the 2 LSB step (0.39 LSB at the high range and 1.57 LSB at the low). Unary cells that move 0.1 ns after the binary ones read the area that the delay of each part gives against the equally delayed full-scale step, -3.01 LSB ns from 127 to 128 and +3.01 LSB ns back. Rectangles and triangles added after an edge read their own areas, also after the DEM edges, where the step of largest magnitude is printed with its sign. A waveform that ends before the DEM steps, or lacks one of them, fails, and so does each malformed input, with its message.

## Results

From `signoff sim signoff/odisyn.toml glitch --corner tt_1v20_27c,ss_1v14_0c --at range_high=0,1 -j 2` at commit c5ba88a, with odisyn_latch on all 19 cells, on the extracted core of the placement searched under the xy saddle:

| Figure | tt_1v20_27c, low | ss_1v14_0c, low | tt_1v20_27c, high | ss_1v14_0c, high |
|---|---|---|---|---|
| tau_ns | 1.2225 | 1.2232 | 1.2323 | 1.2293 |
| delay_ns | 1.260 | 1.289 | 0.436 | 0.499 |
| lsb_ua | 0.3772 | 0.3738 | 1.5057 | 1.4917 |
| glitch_up_lsb_ns | -0.126 | +0.044 | -0.118 | -0.031 |
| glitch_down_lsb_ns | +0.057 | -0.080 | +0.105 | +0.026 |
| residual_up_lsb | 3.52 | 3.35 | 0.89 | 0.86 |
| residual_down_lsb | 4.05 | 3.82 | 1.01 | 0.97 |
| glitch_up_shape_lsb_ns | -0.120 | +0.050 | -0.119 | -0.032 |
| glitch_down_shape_lsb_ns | +0.051 | -0.085 | +0.107 | +0.027 |
| residual_up_shape_lsb | 4.24 | 4.12 | 1.07 | 1.05 |
| residual_down_shape_lsb | 4.76 | 4.53 | 1.18 | 1.15 |

All areas lie under 0.13 LSB ns against the limit of 2 LSB ns, and the two references agree within 0.007 LSB ns.

The full-scale step's kick is 130 to 160 uA at both ranges, 0.23 to 0.32 ns after the edge, which is 87 to 95 LSB at the high range and 396 to 424 LSB at the low range. In a 2 LSB step that is 0.34 to 0.37 LSB and 1.55 to 1.66 LSB, which the single pole's residual holds, and at the low range the area-matched delay moves out to 1.26 to 1.29 ns to balance it.

Against the full-scale step's own shape the kick is gone, and what is left is a lobe of about 80 ps near 0.2 ns after the edge, up to 4.8 LSB at the low range and 1.2 LSB at the high range. The latch of cell 11, the unary cell of the carry, drives switches 16 times as wide as those of cell 0 (16 um against 1 um). At tt_1v20_27c, low range, its falling gate crosses half the supply 191 ps after the CLK edge against 179 and 185 ps for cells 0 and 3, and its rising gate 230 ps against 207 and 218 ps, as in the full-scale step. In the full-scale step all gates of one side move the same way, so the offset only smears the kick. At the carry the 15 units that leave and the 16 that arrive couple charge of opposite sign, which cancels only where their edges overlap. The lobe therefore holds almost no charge, and the glitch areas stay small. What sets the sign and the size of the areas, which change between the corners, was not traced.

With odisyn_latch on cells 0 to 2 and odisyn_latch_large on cells 3 to 18 (commit cca7ef5), the same deck and script read on the same core:

| Figure | tt_1v20_27c, low | ss_1v14_0c, low | tt_1v20_27c, high | ss_1v14_0c, high |
|---|---|---|---|---|
| glitch_up_lsb_ns | -0.063 | +0.146 | -0.083 | +0.015 |
| glitch_down_lsb_ns | +0.011 | -0.129 | +0.077 | +0.013 |
| residual_up_lsb | 1.80 | 1.63 | 0.44 | 0.37 |
| residual_down_lsb | 1.83 | 1.68 | 0.46 | 0.40 |
| glitch_up_shape_lsb_ns | -0.057 | +0.152 | -0.083 | +0.015 |
| glitch_down_shape_lsb_ns | +0.005 | -0.135 | +0.077 | +0.014 |
| residual_up_shape_lsb | 1.69 | 1.38 | 0.43 | 0.36 |
| residual_down_shape_lsb | 2.36 | 2.04 | 0.58 | 0.52 |

The large latch brought the unary gates within 3 to 5 ps of the binary ones at tt_1v20_27c, low range, and halved the peak residual at both ranges and corners against either reference. Its areas were smaller at tt_1v20_27c and at the high range, and larger at ss_1v14_0c, low range, where they reached 0.146 LSB ns against 0.080. Both versions stay under a tenth of the limit. With the two latch sizes, every area is within 0.002 LSB ns of the same run on the core drawn before the xy saddle joined the placement search.

## With the latch and bias drawn

In the whole sign-off run on the design of commit fddb908 every bench simulates the extracted latch and bias as well as the core, and the areas rose:

| Figure | tt_1v20_27c, low | ss_1v14_0c, low | tt_1v20_27c, high | ss_1v14_0c, high |
|---|---|---|---|---|
| glitch_up_lsb_ns | -0.410 | -0.535 | -0.380 | -0.485 |
| glitch_down_lsb_ns | -0.141 | -0.366 | -0.091 | -0.246 |
| residual_up_lsb | 5.90 | 6.04 | 1.41 | 1.41 |
| residual_down_lsb | 1.71 | 1.48 | 0.32 | 0.32 |
| glitch_up_shape_lsb_ns | -0.404 | -0.529 | -0.381 | -0.486 |
| glitch_down_shape_lsb_ns | -0.146 | -0.372 | -0.090 | -0.245 |

Two copies of the tree, each with one of the two new layout keys taken out, ran the glitch bench at tt_1v20_27c, high range (`signoff sim signoff/odisyn.toml glitch --corner tt_1v20_27c --at range_high=1`). With the latch as a schematic and the bias extracted, glitch_up read 0.118 LSB ns and glitch_down 0.105 LSB ns, as before. With the bias as a schematic and the latch extracted, they read 0.380 and 0.091 LSB ns, as in the whole run, so the drawn latch moves the areas. In its extraction SWN falls about 10 ps before SWP and rises about 10 ps after it at ss_1v14_0c (`doc/notes/latch-layout.md`), so the two switches of a cell no longer change over together. Both directions now read negative, the 127 to 128 step more so, and every area keeps more than three times its margin to the 2 LSB ns limit. Balancing the two gate lines inside the latch is left open.

## With DEM

With DEM at 1 the pointer advances by 7 after 127 and by 8 after 128, so the 8 unary cells of 128 are exactly those that 127 leaves off. Every step between the two codes then moves all 15 unary cells and the 4 binary ones, 255 units in all, against 31 in the plain thermometer. Which cells arrive and which leave depends on the pointer, and codes held in turn keep it at two values, so the deck turns the pointer once in between. DEM rises at 132 ns, after the last window of the plain steps, and 128 is switched in at 160 ns and 220 ns, 127 at 180 ns, 200 ns and 240 ns. The steps at 160 and 180 ns swap cells 0 to 6 for cells 7 to 14, and those at 220 and 240 ns swap cells 7 to 13 for cells 14 and 0 to 6. The step at 200 ns turns the pointer and leaves I+ minus I- where it is. The plain steps keep their time points, so their figures read as before (on the same netlist and at tt_1v20_27c, high range, the deck without the DEM part read glitch_up and glitch_down within 3e-7 LSB ns of the deck with it).

`signoff sim signoff/odisyn.toml glitch --corner tt_1v20_27c --at range_high=1`, the same with `range_high=0`, and `signoff sim signoff/odisyn.toml glitch --corner ss_1v14_0c --at range_high=0,1 -j 2` printed:

| Figure | tt_1v20_27c, low | ss_1v14_0c, low | tt_1v20_27c, high | ss_1v14_0c, high |
|---|---|---|---|---|
| glitch_up_lsb_ns | -0.410 | -0.535 | -0.380 | -0.485 |
| glitch_down_lsb_ns | -0.141 | -0.366 | -0.091 | -0.246 |
| dem_glitch_up_lsb_ns | -2.047 | -3.618 | -2.031 | -3.137 |
| dem_glitch_down_lsb_ns | -2.077 | -3.829 | -1.757 | -2.854 |
| dem_residual_up_lsb | 26.2 | 27.9 | 6.04 | 6.28 |
| dem_residual_down_lsb | 19.5 | 21.4 | 4.41 | 4.64 |

The two pointers read within 0.05 LSB ns of each other in every case (at ss_1v14_0c, low range, -3.578 and -3.618 LSB ns up, -3.829 and -3.793 LSB ns down). With DEM the carry glitch is 5 to 19 times that of the plain thermometer and up to 3.83 LSB ns, above the 2 LSB ns that the glitch rows allow the plain carry. The areas are negative in both directions, as the plain ones, which fits the drawn latch's SWN moving about 10 ps before SWP on falling edges and after it on rising ones (`doc/notes/latch-layout.md`), now on 255 switched units in place of 31. That cause is inferred from the sign and the scaling and was not traced in the waveforms.

The DEM part adds 120 ns to the 130 ns transient. On the shared machine `signoff sim` of the run at tt_1v20_27c, high range, took 94 s of wall time, against 44 s for ngspice alone on the deck without it and the same netlist, and the two runs at ss_1v14_0c took 184 s of CPU together. Reading only the first pointer would halve the addition.

## Accuracy and cost

The glitch is small against the areas of the steps themselves, so the run is set by its accuracy. On the design with one latch size at ss_1v14_0c, with the waveform as ngspice wrote it, on the shared machine:

| Step limit | xtrtol | glitch_up_lsb_ns | glitch_down_lsb_ns | CPU |
|---|---|---|---|---|
| 0.1 ns | 7 | -0.035 | +0.030 | 128 s |
| 0.2 ns | 7 | -0.030 | +0.025 | 74 s |
| 0.2 ns | 14 | -0.049 | +0.042 | 70 s |
| 1 ns | 7 | +0.024 | -0.157 | 60 s |

At the low range the same charge is four times as many LSB, so the run was checked again there, at commit c5ba88a at tt_1v20_27c, whose up step has the largest area, and with the two latch sizes at ss_1v14_0c:

| Latch | Corner | Step limit | reltol | glitch_up_lsb_ns | glitch_down_lsb_ns |
|---|---|---|---|---|---|
| one size | tt_1v20_27c | 0.2 ns | 1e-4 | -0.126 | +0.057 |
| one size | tt_1v20_27c | 0.1 ns | 1e-4 | -0.133 | +0.072 |
| one size | tt_1v20_27c | 0.2 ns | 1e-5 | -0.125 | +0.065 |
| two sizes | ss_1v14_0c | 0.2 ns | 1e-4 | +0.146 | -0.129 |
| two sizes | ss_1v14_0c | 0.1 ns | 1e-4 | +0.142 | -0.121 |
| two sizes | ss_1v14_0c | 0.2 ns | 1e-5 | +0.159 | -0.127 |

The deck as it stands is within 0.015 LSB ns of both tighter runs at either corner, less than a hundredth of the margin to the limit. The tighter runs at tt_1v20_27c took 57 s and 67 s of CPU.

A 1 ns step limit, as the ramp bench uses, lets the integrator take steps of up to 1 ns through the tail of a 2 LSB step, whose current lies far inside its tolerance, and the levels and the tail come out wrong by a tenth of an LSB ns. Integrating the step itself on a 10 ps grid interpolated from the time points, as the first form of the script did, moved the figures by a further 0.005 LSB ns at the 0.2 ns limit. The deck therefore keeps the step limit of 0.2 ns, the default xtrtol of 7 and reltol of 1e-4, writes the time points as they are, and uses KLU, which changed no figure in the sixth digit. The four runs of the results table took 154 s of CPU together, two at a time on one thread each, against the bench's `minutes` of 8 for each run.
