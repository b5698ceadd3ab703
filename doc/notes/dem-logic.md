# DEM rotation in the logic

With DEM at 1 the register's pointer p selects the unary cells p to p+n-1 (mod 15) for a unary count n = CODE[7:4] and then advances by n, mod 15, at the same rising edge that samples the next code. DEM at 0 and RST_N both clear it, so the plain thermometer is unchanged. The benches below check this in the RTL, in the model around it, in the d_cosim library and in the flow's routed gates, each against a rotation of its own and never by reading the design's pointer.

## Logic bench

`benches/logic.sv` (`bash benches/logic.sh`, the logic_bench row) keeps every earlier check with DEM at 0 and then, in each of the two range passes, runs the rotation:

| Check | Stimulus |
|---|---|
| decoded lines of every sample, against the bench's pointer | codes 0 to 255 and 300 random codes with DEM at 1 |
| output of every sample against the bench's decoded lines | the same |
| DEM changed between edges, both ways | DEM toggled every 23 of the random codes |
| 15-update average of I+ minus I- against (2 code - 255) LSB, and the average over 15/gcd(n, 15) updates where that is shorter | one held code for every n from 0 to 15, among them n = 0, 15 and those that share 3 or 5 with 15 |
| reset in mid-rotation clears the pointer | a reset 4 ns after a falling edge from a pointer that is checked to be nonzero, followed by 40 random codes |
| every pointer value met with DEM at 1 | the whole run |

In the high-range pass the model's unary cells are also given a zero-sum gradient of 0.16 LSB a cell through its `current` array, and the held codes are run again. The 15-update averages then stay within 1e-6 LSB of (2 code - 255), while single updates of every n from 1 to 14 stray by 2.24 to 8.96 LSB. With DEM at 0 the same gradient leaves codes 127 and 200 8.96 and 5.76 LSB off in the average, which the bench requires as well. The model's cells have no output conductance by default, so the averages are exact but for rounding.

`bash benches/logic.sh` printed 3,221 checked samples, 13 cut short by reset, 74 averages and failures = 0, in 0.7 s with the current model.

## Reset test

`benches/reset.sv` now holds DEM at 1 through and after reset. Before any clock it counts the unknown lines as before, then releases reset and clocks in 117, 150, 60, 255, 200 and 45, whose pointer wraps, counting the unknown lines after each edge. The count of both parts is unknown_outputs (the logic_reset row), and `benches/reset.sh` also fails if either view decodes a code wrong while every line is known. `bash benches/reset.sh` printed 0 unknown lines and 0 wrong codes in the RTL and in the routed gates (`build/flow/odisyn_logic_final.v` of the flow rerun with DEM). With the reset taken off the pointer in a copy of the RTL the RTL view read 75 unknown lines after the clocks, and with the four pointer flip-flops' RESET_B tied high in a copy of the routed netlist the gate view read 88.

## Planted fault

`tests/faults/dem_pointer_wrap.patch` keeps the low four bits of the pointer's sum, so the pointer wraps at 16 in place of 15. Applied to a copy of the project (`patch -p1`, also `git apply --check` clean), `bash benches/logic.sh` printed failures = 1495, against 0 without it. The checks with DEM at 0 do not see it. Three more slips tried on copies, and not kept, read 71 failures (no reset on the pointer), 1529 (DEM ignored) and 1522 (pointer advanced by n - 1).

## d_cosim

`benches/logic_cosim.sp` goes on after the second reset: 117 with DEM at 0, DEM raised 7 ns after the next rising edge, then 150, 60, 255, 200 and 45 with DEM at 1, DEM lowered the same way, and 117 with DEM at 0. `tests/test_logic_cosim.py` checks every cycle's lines against a rotation in Python, that DEM moves no line before the edge after it rises, that at least four cycles differ from the plain thermometer, and that CLK-to-D stays at 200 ps or more on every moving line. A copy with DEM and CODE[7] swapped in the d_cosim wrapper failed two of its tests.

## Power with DEM

`benches/power.sp` goes on after the plain pattern in the same transient. From 300 ns the code is 127 with DEM raised at 305 ns, so each update from 340 ns switches 14 unary cells, 7 on and 7 off, and the average is taken over the 15 updates from 340 ns to 640 ns. Windows from 360 ns and 380 ns read within 0.0005 mW of it. The deck also prints the smallest and the largest share of that window in which a unary line is high, which is 7/15 only if the gates rotate.

`signoff sim signoff/odisyn.toml power --corner tt_1v20_27c --at range_high=1` printed, with the flow's routed gates of the DEM logic:

| Figure | Value |
|---|---|
| power_mw | 0.85204 |
| logic_mw | 0.11271 |
| array_mw | 0.46056 |
| bias_latches_mw | 0.27876 |
| dem_power_mw | 0.79122 |
| dem_logic_mw | 0.069546 |
| dem_array_mw | 0.46065 |
| dem_bias_latches_mw | 0.26103 |
| dem_line_duty_min, dem_line_duty_max | 0.4639, 0.4691 |

The plain figures are those of the deck without the DEM part on the same netlist, which ngspice alone read as 0.852036, 0.112714, 0.46056 and 0.278761 mW. DEM at 127 draws less than the plain pattern, in which every register bit and every cell toggles each cycle. The run took 271 s of wall time on the shared machine, against 140 s for ngspice alone on the deck without the DEM part on the same machine.

## Glitch with DEM

The glitch deck's DEM part and its figures are in `doc/notes/glitch.md`. Every step between 127 and 128 with DEM moves all 15 unary cells, and the worst area is 3.83 LSB ns at ss_1v14_0c, low range, against 0.54 LSB ns without DEM.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The first routed netlist with the rotation held 516 cells, against 62 before | each unary line was written as the thermometer line at (k + 15 - p) mod 15, and synthesis built a remainder for each of the 15 lines | the rotation is four stages that rotate by 1, 2, 4 and 8 under the pointer's bits, and the routed netlist holds 224 cells |
| The random codes with DEM all read 2 | Icarus 13 does not advance a seed held in an automatic variable when `$random(seed)` is a task argument | the seed is a module variable |
| Averages of held codes were checked for the wrong code | a `fork ... join_none` in an automatic task read the task's arguments after it had returned | the averages are queued and checked in order by one process |
| Expected output of about -4.3e9 LSB | `2 * code - 255` with an 8-bit unsigned code is unsigned | the arithmetic is in reals |
| Pointer check before the reset read the old pointer | the bench read it in the same time step as the edge that updates it | read 1 ns after the edge |
| The power deck's operating point failed in gmin and source stepping | a PWL source stacked on the code source to hold CODE0 to CODE6 high | CODE0 to CODE6 have a source of their own to ground, and the operating point converges as in the plain deck |
| The synthetic glitch waveforms put a clock edge at 180.05 ns | the clock phase was taken from the time modulo 20 ns in floating point | the phase comes from the sample index |
