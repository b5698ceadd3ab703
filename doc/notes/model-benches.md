# Model, noise and power benches

The real-number model (`rtl/odisyn_model.sv`) gives each of the 19 cells a current I0 at 0 V out and an output conductance G, at each range, and a cell steered to an output gives I0 - G V into it. Its defaults are the nominal weights with no conductance, for the logic bench. The model benches write the measured values into it through the harness `benches/model_run.sv`, which reads a schedule of updates (code and DEM) and writes I+ and I- at the end of every update.

## Agreement, full scale and DEM

`python3 benches/model.py agreement` runs one ngspice deck of the extracted bias and core at the sample's seed, so every measurement in it sees one mismatch draw. The deck first sweeps every code into the 1 kOhm loads, which gives the transistors' INL. The loads are then shorted and both outputs held by VMP and VMN, at 0 V over every code and at 0.38 V over codes 0 to 8 and 16 to 240. Each cell's current comes from the held readings at codes 1, 2, 4, 8 and 16 k, taken against code 0 on both sides and averaged over IOUTP and IOUTN, and its conductance from the fall of that current between 0 V and 0.38 V. The model is then run over every code on those parameters. Nothing of the loaded sweep enters the model, so the row compares a prediction of the loaded INL with the loaded sweep.

| Figure | Measures |
|---|---|
| inl_agreement_lsb | largest difference of the model's INL from the transistors' at any code (row model_agreement) |
| transistor_inl_lsb, model_inl_lsb, model_dnl_lsb | max abs INL of the loaded sweep, and INL and DNL of the model with DEM at 0 |
| full_scale_error_pct | the model's I+ minus I- at codes 0 and 255 against the nominal full scale of the range, as the ramp bench's figure (`tools/linearity.py`) is taken (row model_full_scale) |
| dem_inl_lsb, dem_dnl_lsb | max abs INL and DNL of the average of 15 updates of each code with DEM at 1, endpoint fit (rows dem_inl_low and dem_dnl_high) |
| dem_ripple_lsb, dem_ripple_code | largest peak-to-peak of I+ minus I- over the 15 updates of one code, in the LSB of the averaged fit, and its code |
| unit_conductance_ns | mean conductance of a cell divided by its units |

The DEM figures come from one further run of the model on the same parameters, every code from 0 to 255 held for 15 updates with DEM at 1. One run (one sample) took 27 to 38 s of wall time at tt_1v20_27c and 33 to 42 s at ss_1v14_0c, with two runs at a time.

Every sample met its rows. Figures from `signoff sim signoff/odisyn.toml model --corner CORNER --at range_high=R -j 2`, three samples each:

| Corner, range | inl_agreement_lsb | full_scale_error_pct | dem_inl_lsb | dem_dnl_lsb | dem_ripple_lsb | model_inl_lsb |
|---|---|---|---|---|---|---|
| tt_1v20_27c, low | 0.0000 to 0.0001 | 0.054 to 2.359 | 0.065 to 0.144 | 0.089 to 0.143 | 0.32 to 0.66 | 0.190 to 0.354 |
| tt_1v20_27c, high | 0.00027 to 0.00031 | 0.090 to 1.958 | 0.038 to 0.086 | 0.043 to 0.087 | 0.18 to 0.37 | 0.114 to 0.197 |
| ss_1v14_0c, low | 0.00002 to 0.00006 | 0.769 to 1.617 | 0.069 to 0.152 | 0.094 to 0.151 | 0.34 to 0.69 | 0.201 to 0.373 |
| ss_1v14_0c, high | 0.00030 to 0.00035 | 0.146 to 1.149 | 0.039 to 0.091 | 0.045 to 0.091 | 0.19 to 0.39 | 0.118 to 0.205 |
| ff_1v26_85c, low | 0.00005 to 0.00007 | 1.382 to 3.338 | 0.058 to 0.130 | 0.079 to 0.129 | 0.29 to 0.59 | 0.171 to 0.319 |
| ff_1v26_85c, high | 0.00091 to 0.00106 | 1.271 to 2.865 | 0.034 to 0.079 | 0.038 to 0.079 | 0.17 to 0.34 | 0.106 to 0.180 |

The full-scale error follows the bias's mismatch, and the model's full scale is that of the loaded sweep within 1 ppm. Sample 1 at ff_1v26_85c, low range, reads 3.338%, which model_full_scale would miss, but that row is judged at tt_1v20_27c. Without mismatch (`--samples 0`) tt_1v20_27c gives a full-scale error of 0.513% (low) and 0.359% (high), and an agreement of 0.00003 and 0.00029 LSB.

With the planted fault `tests/faults/mirror_unit_switched.patch` applied to a copy of the tree and the bias's netlist and layout rebuilt there, `signoff sim signoff/odisyn.toml model --corner tt_1v20_27c --at range_high=0` read a full-scale error of 6.047%, 6.684% and 7.899% in the three samples, and 7.662% without mismatch, so model_full_scale catches it. The agreement stayed at 0.00002 to 0.00004 LSB, since the model takes the fallen currents from the same netlist.

## Settling

`python3 benches/model.py step settle_step.txt` runs after the settle bench (`benches/settle.sp`, ss_1v14_0c, high range) on the waveform it writes, I+ minus I- and CLK on a 10 ps grid. For each of the two full-scale steps it fits a time constant, the least-squares slope of the log of the error over the tail from the first sample below 5% of the step to the last one above 0.1%. The dead time is the first time the output has moved 2% of the step after the switching CLK edge, less the single pole's own time to 2% (0.0202 tau). The model runs with the larger tau and the larger dead time of the two steps, STEP_NS at 10 ps, over the same codes, 0 then 255 then 0 again, each held 200 ns, and writes its waveform. Both waveforms are measured as the deck measures the transistors: from the CLK falling edge to the last time the output enters 0.5 LSB of its value 0.1 ns before the next switching edge. The bench stops if its reading of the transistor waveform differs from the deck's printed settling_ns by more than 5 ps.

`signoff sim signoff/odisyn.toml settle --corner ss_1v14_0c --at range_high=1 -j 2` (2 min 32 s) printed:

| Figure | Value |
|---|---|
| model_tau_ns | 1.2396 |
| model_delay_ns | 0.4846 |
| model_settling_ns | 9.0675 |
| transistor_settling_ns | 9.0286, against the deck's 9.0284 |
| settling_gap_ns | 0.0389 (row model_settling) |

The model steps on a 10 ps grid, so it reaches its level up to 10 ps before a pole that starts at exactly the dead time would.

## Yield

`python3 benches/model.py yield` takes the unit conductance from the full scale of each side held at 0 V and 0.38 V, and the static model needs no time constant. `signoff sim signoff/odisyn.toml modelyield --corner tt_1v20_27c --at range_high=1 -j 2` (20 s) printed unit_gm_id 7.469, unit_sigma_pct 0.5266, unit_conductance_ns 0.13358, inl_p50_lsb 0.147, inl_p99_lsb 0.2803, analytic_yield_pct 99.7 and inl_yield_pct 100.

## Failures

Failures met while the model, yield, noise and power benches were built, each with its cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| The first model bench stopped with `&plus: no such variable` after its conductance runs | every `op` in a `.control` block opens a new plot, so a vector made with `let` before it is no longer visible | each value is written to `conductance.txt` right after its own `op` |
| The yield bench took 168 s for 200 arrays, most of it in Icarus | the model updated both outputs every STEP_NS, and 0.05 ns steps over 200 ramps of 256 codes are 20 million updates | the model steps only when it has a time constant. Without one its levels follow each switch change and each CLK edge, and the yield bench takes about 20 s |
| The unit conductance was resolved to only about 7% | `echo` writes six significant digits, and the conductance came from two full-scale currents 14 nA apart out of 390 uA | the model bench writes its sweeps with `wrdata`, nine digits, and takes the conductance from outputs held 0.38 V apart |
| Holding both outputs at 0 V over codes 16 to 240 in steps of 16 took 26 s for 15 points | every jump of 16 codes at 0 V fell back to gmin stepping, although the same jumps at 0.38 V converge at once | the 0 V level sweeps every code, 12 s, and only the 0.38 V level jumps |
| The model's INL differed from the transistors' by 0.032 LSB at code 31 at ff_1v26_85c, low range | an off switch leaks into its output, so I+ at code 0 is not zero, and cells solved from I+ alone carried that leakage in the four binary cells and the first unary one | every held reading is taken against code 0, on both sides, and the agreement there is 0.00007 LSB |
| The model would not compile in Icarus (syntax error at the loop index) | `cell` is a reserved word of Verilog configurations | the loop index is `k` |
| The first noise run was void: `noise simulation(s) aborted` | `.noise` needs an input source with an AC value, and VCODE has none | the deck adds VNOISE, a source of its own, which only serves as the input; the output noise is all that is read |
| The column loads added their own thermal noise to the estimate | an ideal resistor makes noise in ngspice | the loads in `benches/environment.inc` are `noisy=0`, which changes no DC or transient result |
| A power run with the logic's current read by a 0 V source in series with its supply failed gmin stepping and fell back to source stepping, and it had run more than twice as long as the deck with one supply when it was stopped | the operating point of the latches and gates is fragile, and the extra branch changed the path that gmin stepping took | the logic has a supply source of its own at {vdd}, which keeps the operating point of the deck with one supply (dynamic gmin stepping, then the transient at about 620 s) |

The power waveform of the deck with the routed gates was looked at for 300 ns at tt_1v20_27c, high range (a copy of the deck that `.ci/run` wrote, cut short and with the nodes saved). D0 moves 0.38 ns after CLK rises, the MSB switch gates cross 0.20 to 0.25 ns after CLK falls, the output kicks about 120 uA the wrong way at each edge and then settles, the MSB common node dips from 0.553 V to 0.481 V, VBP moves by less than 0.2 mV, and the logic's supply current peaks at about 2 mA on each clock edge.
