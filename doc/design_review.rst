Design review
=============

The plan was reviewed against the specification before design work, by reading and by hand calculation, and later by a second reading of the plan. Each finding below names its failing case, the fix, and the test or run that covers it. Where the fix is in a part that is not built yet, the finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Per-cell currents from one deck and INL from another draw different mismatch at the same seed, so a perfect model misses the 0.1 LSB agreement row.
     - high
     - The model bench takes the cell currents, output resistance and transistor INL from one run of one netlist.
     - model bench (``benches/model.py agreement``) in the whole sign-off run: 0.0043 to 0.0045 LSB at the low range and 0.0024 to 0.0026 LSB at the high range, three samples each at tt_1v20_27c; the same seeds give the linearity bench's INL to the printed digit
     - fixed
   * - R2
     - A unit sized to 0.91% at tt alone, without the W and L draws, reaches about 1.0% at ss_1v14_0c.
     - medium
     - The unit is sized with all four kit terms at tt and held to 1.0% at ss; a Monte Carlo of the array repeats the bound.
     - ``sizing/unit.py``: 2.5u/4.5u, 0.899% at tt and 0.945% at ss; ``sizing/montecarlo.py``: 99th percentile 0.47 LSB at tt and 0.50 LSB at ss, low range; headroom bench: 0.91% to 1.00% over 255 units at ss, two samples
     - fixed
   * - R3
     - At ss_1v14_0c, high range, code 255, a 20 mV VBC error drops a unit or cascode out of saturation.
     - medium
     - VBC from a diode carrying a current that RANGE switches; VDSAT of 0.22 V (unit) and 0.12 V (cascode) at ss.
     - headroom bench at ss_1v14_0c: 74 mV (unit) and 108 mV (cascode) over VDSAT, high range
     - fixed
   * - R4
     - The CLK edge that launches the next code also closes the latches, so a fast binary bit can pass and the output sits near code 112 for 10 ns at 127 to 128.
     - medium
     - Latch closes within 100 ps of CLK rising; the logic's CLK-to-D is at least 200 ps at the bridge; bridge edges are 100 ps, never the 1 ns default.
     - latch bench: closes 62 ps (ss_1v14_0c) and 29 ps (ff_1v26_85c) after CLK rises; logic check deck: 222 ps from CLK to the bridge; ramp read in the middle of the high phase, 0 wrong codes at every corner; flow bench (``flow/run.py``): a minimum output delay of -0.2 ns on every D line, hold slack 0.081 ns at the fast corner with the 5% derate, the earliest line D[0] 281 ps after CLK rises
     - fixed
   * - R5
     - Code 255 with CLK stopped high and RST_N low keeps 382.5 uA on IOUTP, and at power-up the latches hold whatever the DC solution picked.
     - medium
     - Latches are transparent whenever RST_N is low.
     - resetlatch bench at ss_1v14_0c and ff_1v26_85c, with the decoded lines at code 0 before RST_N falls, so it times the latches alone: every gate at code 0 0.39 ns and 0.23 ns after RST_N falls; from zero initial conditions every cell at code 0 after 2 ns
     - open, not a row: the latches meet 2 ns, but through the register's clear, the decoder and the rotation the 2 ns case fails at ss_1v14_0c
   * - R6
     - Kit resistors and MIM at the wcs corner would give 1.095 kOhm and 1.1 pF, 0.42 V at full scale and a 1.37 ns output time constant.
     - medium
     - The column loads are ideal 1 kOhm and 1 pF at every corner.
     - every bench; headroom bench prints the output at code 255 (0.377 V at ss, high range)
     - fixed
   * - R7
     - CI time left out the planted faults, the builds and the extraction.
     - medium
     - Faults are aimed at one-run rows; each bench's minutes come from its measured CPU time.
     - bench CPU table in ``doc/notes/bench-cpu.md``; the whole run's wall time; the four planted faults rerun fs_ratio twice (three runs of 10 s each), the logic bench (20 s) and LVS
     - fixed
   * - R8
     - High to low starts 765 low-range LSB away and needs 7.3 time constants of VBP; switching the NMOS units by their gates would share charge with the mirror gate.
     - low
     - RANGE switches the NMOS units in their drains; VBP, VBC and the mirror gate are printed.
     - rangestep at ss_1v14_0c: 0.016 LSB at 0.6 us and 3e-6 LSB at 1.0 us, high to low
     - fixed
   * - R9
     - d_cosim and the bridges draw no supply current, so the register and decoder are missing from power.
     - low
     - The power bench simulates the flow's routed gate netlist in the kit's transistor cells in place of d_cosim, on a supply of its own.
     - power bench at commit 1c3224d: 0.790 mW for the whole DAC, of which 0.054 mW in the register and decoder; the flow's own report at OpenSTA's default activity gives 0.028 mW (slow) and 0.042 mW (fast)
     - fixed
   * - C1
     - No row checks the absolute full scale: a reference diode of 6 units in place of 5 makes every weight 17% low while every row, which compares the DAC with its own endpoints, still passes.
     - medium
     - The ramp counts code 0 or code 255 as wrong when either endpoint of I+ minus I- lies more than 3% from -382.5 uA and +382.5 uA (high range) or -95.6 uA and +95.6 uA (low range), and prints the full scale.
     - row full_scale of the project's configuration and the ramp's wrong codes; the extractor's tests of a 17% low full scale at both ranges; a copy with a 6-unit reference diode, see the full-scale note
     - fixed

Review of the whole circuit
---------------------------

The first whole circuit was reviewed by reading its netlists, benches and notes, by running ``.ci/run`` on a clean clone on a second machine of the same kind, and by rerunning benches outside CI. The findings and the crossings of the specification's ranges are entered below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - ``.ci/run`` ended in SIGNOFF FAIL on a second machine: the ramps at tt_1v20_27c (high range) and ff_1v26_85c and the power bench passed time-outs set 30% above one machine's run times.
     - high
     - Every bench's ``minutes`` is at least three times its longest run measured with eight runs at a time; the ramp and power benches run on the sparse solver (KLU) with a wider truncation tolerance, shown not to move wrong_codes, full_scale or power.
     - ``doc/notes/bench-cpu.md``: the whole run on the extracted core, 1,009 s on eight cores, longest ramp 642 s (``minutes`` 33), power 294 s (15); ramp CPU 16 to 25% lower and power 28 to 29% lower with the same figures
     - fixed
   * - S2
     - The bias drew its groups with ``m=``, so each group took the W and L draw of a single unit, and the high-range full scale spread from 374.5 to 393.4 uA over ten samples a corner.
     - medium
     - Every bias group is drawn one instance a unit.
     - fsratio with 50 samples at tt_1v20_27c: full-scale sigma 1.12% before and 0.89% after, ratio 3.958 to 4.014 over ten samples a corner (``doc/notes/bias-mismatch.md``)
     - fixed
   * - S3
     - The core's header gave the cascode as 1u/0.25u and the switches as 0.5u/0.13u per LSB, where the generator writes 2u and 1u.
     - low
     - Each size comment states the size beside it with its reason.
     - ``spice/odisyn_core.py``
     - fixed
   * - S4
     - The linearity and fsratio benches drove the switch gates from ideal sources.
     - low
     - Each gate is fed through the on-resistance of the latch's driver.
     - linearity at both ranges with two samples and fsratio at tt_1v20_27c: every figure the same to the printed digit (``doc/notes/gate-drive.md``)
     - fixed
   * - S5
     - The switch gates swing rail to rail: an 88 mV common-node dip and a 120 uA kick the wrong way for 0.3 ns at ss_1v14_0c, and the IOUTP switch 90 mV into triode at mos_ff, 1.14 V, 85 C with its cascode 140 mV clear.
     - low
     - None yet. No row misses; a reduced gate swing would need a second supply in the latch driver.
     - settle bench prints the dip (79 mV on the extracted core at ss_1v14_0c); crossings: switch at -95 mV and cascode at 136 mV at mos_ff, 1.14 V, 85 C
     - open
   * - S6
     - The settle step decayed with 1.22 ns per output against the plan's 1.15 ns, because the switch drains add about 220 fF to each 1 pF load.
     - low
     - The settle bench prints the fitted output time constant and the delay from the switching CLK edge, for the model.
     - settle at ss_1v14_0c, high range: 1.203 ns and 0.508 ns on the extracted core, 1.153 ns and 0.516 ns on the schematic core, settling 8.82 ns against 15 ns (``doc/notes/settle-step.md``)
     - fixed; the 1.15 ns budget is exceeded by 5% on the extracted core, with settling met
   * - X1
     - Crossings of the ranges (mos_ss at 1.14 V and 85 C and at 1.26 V and 0 C, mos_ff at 1.14 V and 85 C and at 1.26 V and 0 C) were never run.
     - medium
     - fsratio, rangestep, headroom, linearity with two samples, latch and resetlatch run at each crossing (``make crossings``). The IP has no kit resistor or capacitor, so passives against transistors applies only to the loads, which are ideal by design.
     - ``doc/notes/crossings.md``: every row and budget met; smallest margin 56 mV on the cascode at mos_ss, 1.14 V, 85 C; the latch closes 58.7 ps after CLK rises at worst
     - fixed

Review of the drawn core, the model and the flow
------------------------------------------------

The specification stood whole when the drawn core, the model and the flow were reviewed by reading the layout script, its GDS, the extraction, the model, the latch bench, the datasheet and every configuration, by rerunning the kit's DRC decks on a copy, and by solving the drawn wiring as a resistor network. The C-only extraction holds no wiring resistance, so the first two findings passed every bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The whole array was fed through one 0.3 um Metal2 line from the VDD pin at the top of the left edge, one via1 a row. Solved with the units at their bias, the unit sources sat 1.9 to 6.9 mV low at the high range, the full scale fell 3.8%, and the drops alone gave 0.31 LSB of INL and 0.28 LSB of DNL.
     - high
     - A mesh: Metal4 straps over every tie band, joined to it at every column boundary; Metal5 lines at the column boundaries; a TopMetal1 frame round the core that carries the VDD pin and feeds both ends of every strap. The layout script writes its DC wiring as resistors, and the supply bench solves them with the units at their bias, as rows of the project's own at every corner.
     - supply bench (``benches/supply.sp``), rows supply_drop, supply_spread and output_drop: 0.150 mV at most, a spread of 0.052 mV, INL and DNL of 0.0007 LSB from the drops, full scale 0.10% low (``doc/notes/supply-network.md``, before and after)
     - fixed
   * - T2
     - The drawn order traded DNL for INL: under a 1% centre-to-corner bowl, 0.16 LSB of INL but 0.24 LSB of DNL, because the binary cells sat together at the bottom of the bowl.
     - medium
     - Binary units spread over the grid about its centre, and the grouping and order of the unary cells searched against the worst of INL and DNL over linear, bowl, bow and saddle gradients; the gradient script prints both for each shape and for the supply's own drop profile.
     - ``python3 layout/gradient.py``: worst over the shapes 0.033 LSB of INL and 0.035 LSB of DNL for the drawn placement, 0.677 and 0.319 LSB row by row (``doc/notes/switching-order.md``)
     - fixed
   * - T3
     - IOUTP and IOUTN were 0.2 um Metal3 lines of about 97 um, so the far switch drain sat 8.4 mV above its pin at full scale; the core had no substrate tie.
     - medium
     - Each output a Metal3 line as wide as its switches, fed by a stacked via1 and via2 on every drain stripe; a ring of the kit's ptap1 on VSS round the NWell, and a VSS port on the core.
     - supply bench, row output_drop: 0.64 mV at most against 2 mV; LVS of ``signoff/odisyn_core.toml`` with the VSS port
     - fixed
   * - T4
     - Metal2 drain tracks covered 0 to 40% of a unit's gate.
     - low
     - Six Metal2 tracks over every row of units, with a piece on VDD wherever no cell's track runs; the supply straps lie over the tie bands and the Metal5 lines over the gaps between units.
     - ``layout/odisyn_core.py``; DRC and LVS of ``signoff/odisyn_core.toml``
     - fixed
   * - T5
     - The latch bench loaded a gate with one 2 um finger; with each cell's own switch the gate delays spread 76 ps over the 19 cells at ss_1v14_0c. That figure mixed each cell's designed overlap into the skew (V1).
     - medium
     - The latch bench holds one latch for each load the core gives a gate, with the extraction's gate lines. A large latch for cell 3 and the unary cells answered the mixed figure and was dropped again under V1.
     - latch bench, row latch_skew (``doc/notes/latch.md``); glitch bench and rows glitch_up and glitch_down (``doc/notes/glitch.md``)
     - fixed under V1
   * - T6
     - The benches of inl_low, dnl_high, fs_ratio and the model drive the switch gates from B sources through the drivers' on-resistance, while the README said the latches are schematics in every bench.
     - medium
     - Said in each of those benches and in the README. The bias and the core come first in the top netlist and in the static benches, so both draw the same mismatch at the same seed.
     - linearity bench and ramp at tt_1v20_27c, low range, seeds 30001 and 30002: max abs INL equal within 0.0004 LSB, every code within 0.001 LSB (``doc/notes/static-against-ramp.md``)
     - fixed
   * - T7
     - model_agreement is nearly circular: the cell currents come from the same sweep as the transistor INL, the mirror fault leaves the agreement at 0.007 LSB while the model's full scale falls 8.1%, and the model's time constant, delay and conductances are typed in from other runs.
     - medium
     - Cell currents and conductances from a separate measurement in the same netlist, with the outputs held, so that the model predicts the loaded INL; time constant and delay from a step in the model bench; the model's own full-scale error printed.
     - model bench (``benches/model.py``): cells from the outputs held at 0 V and 0.38 V, model_agreement 0.00031 LSB at most; rows model_full_scale (fault_circuit_model reads 6.0 to 7.9% at the low range and is caught) and model_settling (0.039 ns), whole sign-off run of commit 9dadd5f
     - fixed
   * - T8
     - Figures below the simulator's resolution or without a run: range_change of 4e-7 LSB (0.14 pA), the 10-sample fsratio table from the schematic core, figures without a commit, "15 samples" for five seeds at each of three corners, and settling without its reference edge beside a latency of 18.82 ns.
     - low
     - range_change is quoted as a bound at the simulator's resolution; every figure of the README and datasheet names its command and commit; the fsratio table rerun on the extracted core; settling from the switching edge, with the latency from the sampling edge beside it.
     - README and datasheet; ``signoff sim signoff/odisyn.toml fsratio --corner tt_1v20_27c,ss_1v14_0c,ff_1v26_85c --samples 10`` on the extracted core
     - fixed
   * - T9
     - The kit's antenna rules never ran, while the README said zero errors.
     - low
     - ``make antenna`` runs the kit's antenna deck on every drawn block and fails on any result or on a deck or report that cannot be read; ``.ci/run`` runs it.
     - ``make antenna`` in ``.ci/run``: no result on odisyn_core; largest ratios 1.7 without a diode (limit 200) and 18 with one (limit 20,000) (``doc/notes/antenna.md``)
     - fixed
   * - T10
     - 120 CPU minutes for the whole sign-off, an hour of wall time on a 2-core machine, before the latch and bias are extracted.
     - medium
     - The linearity sweep at whole codes, with a make-before-break drive that converges at every code, cuts the bench to about a fifth of its CPU; the whole sign-off is held to 120 CPU minutes (U2).
     - ``.ci/run`` on a clean clone at commit 0342a47 with the core, latch and bias extracted: 15 min 8 s of wall time on 8 cores and 89.7 CPU minutes for every process, a ramp 57,896 transient iterations at tt_1v20_27c, high range (``doc/notes/bench-cpu.md``)
     - fixed; a 2-core machine still needs about 45 minutes
   * - T11
     - ``make`` on a clean clone ran no ramp, because logic.mk was included above ``all`` and its first target became the default goal.
     - low
     - logic.mk is included below ``all``.
     - ``make -n`` on a clean clone lists the ramp and the plots
     - fixed

Review of the plan for the drawn DAC and the DEM mode
-----------------------------------------------------

The plan's new parts (the supply mesh and its bench, the drawn latch and bias, the glitch and DEM benches, the DEM rotation and the CPU budget) were reviewed by reading and by hand calculation, including a Monte Carlo of the DEM average.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - U1
     - Once the bias is drawn, its two circuit faults, which patch its schematic alone, change nothing that a bench simulates.
     - high
     - The bias netlist and its layout written from one table of groups and units, and the faults patch that table and rebuild both views.
     - faults range_switch_on and fault_circuit_model in ``signoff/odisyn.toml`` (fs_ratio at every corner, on the extracted bias) and again in ``signoff/odisyn_bias.toml`` (bias_ratio)
     - fixed
   * - U2
     - 100 CPU minutes cannot hold with the latch and bias extracted and the new benches.
     - medium
     - The budget is the plan's 30 minutes of wall time on 8 cores, with the CPU and each ramp's transient iteration count recorded; the power bench averages four periods in place of fifty, and CI starts the four configurations side by side.
     - ``.ci/run`` on a clean clone with every drawn block extracted (README, Results)
     - fixed
   * - U3
     - A glitch bench that takes the signed area of I+ minus I- reads about 3.4 LSB ns for an ideal DAC, because the load filters the 2 LSB step.
     - medium
     - The residual against a single-pole step whose delay and time constant come from a full-scale step in the same transient, each direction apart.
     - glitch bench, ``tools/glitch.py`` and its tests (an ideal step reads zero)
     - fixed
   * - U4
     - A drop of 0.5 mV from the pin can leave 0.35 mV across the active units, about 0.1 LSB of INL.
     - medium
     - The spread of the drop over the 255 unit sources held to 0.1 mV beside the drop itself.
     - supply bench, row supply_spread: 0.052 mV at most
     - fixed

Review of the core's supply, the latch timing and the glitch bench
------------------------------------------------------------------

The specification stood whole at this review (commit cca7ef5). The review read the supply mesh and its resistor writer, the switching order, the two latch sizes and their bench, the glitch bench and the docs, and checked the drawn wiring against an independent resistance extraction of the GDS, which agreed within 3%.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - The latch bench's spread, the latest of the 20 gate delays less the earliest, held each cell's designed overlap (34 to 55 ps) as well as its skew. T5 above read the same mixed figure: edge by edge the single latch size skewed 39 ps at ss_1v14_0c, inside the 50 ps budget, and the large latch that answered T5 cost power, common-node dip and ramp iterations.
     - medium
     - The latch bench prints the skew of each of the four gate edges over the cells and each cell's overlap apart. latch_skew (at most 50 ps at ss_1v14_0c) and latch_close (at most 100 ps at ff_1v26_85c) are rows. One latch size drives all 19 cells again.
     - rows latch_skew and latch_close; the choice with its figures in ``doc/notes/latch.md`` (One size or two)
     - fixed
   * - V2
     - The glitch rows judged the high range only, where the same charge is a quarter of the LSB ns of the low range.
     - medium
     - glitch_up and glitch_down at both ranges, at tt_1v20_27c and ss_1v14_0c. The glitch script also prints the peak residual against the full-scale step's own shape scaled to 2 LSB. A test in which every step carries a kick in proportion to its size reads zero, and a test with the unary cells 0.1 ns behind the binary cells reads its known area.
     - rows glitch_up and glitch_down; ``tests/test_glitch.py``
     - fixed
   * - V3
     - The datasheet described the superseded core, with figures from two older commits and no supply or glitch rows.
     - medium
     - Every figure of the datasheet and the README from one run of the design as it stands, with its command and commit.
     - README and datasheet
     - fixed
   * - V4
     - The switching order was scored on the shapes it was searched on, and the search held no xy saddle (0.042 LSB of DNL under a 1% xy saddle).
     - low
     - The xy saddle is searched too, and the gradient script prints bows and saddles turned by 15 to 60 degrees, and the worst of 72 directions, as shapes the search never saw.
     - ``make gradient``: worst DNL 0.035 LSB, xy saddle 0.016 LSB (``doc/notes/switching-order.md``)
     - fixed
   * - V5
     - The supply bound used the kit's high-resistance set as it stands at 85 C, where the metals are about 20% more resistive.
     - low
     - The resistor writer gives every metal segment the sheet resistance temperature coefficient of the SG13G2 Process Specification (section 2.13), about the simulator's nominal temperature; the cuts keep theirs, for which the specification gives none.
     - rows supply_drop, supply_spread and output_drop at every corner: 0.170 mV, 0.064 mV and 0.73 mV at ff_1v26_85c
     - fixed
   * - V6
     - The static benches' stand-in for the latches was shown equal to the ramp through the real latches at tt_1v20_27c, low range, only.
     - low
     - The same-seed comparison repeated at ss_1v14_0c, high range, where dnl_high is judged at its slowest gates; the README states the stand-in as an exception with that evidence.
     - linearity bench and ramp at seeds 30001 and 30002: INL within 0.0016 LSB at every code (``doc/notes/static-against-ramp.md``)
     - fixed
   * - V7
     - tests/cases/glitch_*.txt, about 10,000 lines written by a test, did not say that they were generated.
     - low
     - The glitch tests write their waveforms into a temporary folder, and the committed copies are gone.
     - ``tests/test_glitch.py``
     - fixed

Budgets that are missed
-----------------------

No row misses, but these budgets of the plan do, each with the row it serves met.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Budget
     - Plan
     - Figure
     - Row it serves, and its margin
   * - switch common node, MSB cell at 24 uA, ss_1v14_0c, 0.38 V out
     - at most 0.60 V
     - 0.617 V
     - every row at the crossings met; the switch stays saturated (headroom bench)
   * - common-node dip during a full-scale step
     - at most 50 mV
     - 79 mV with one latch size, extracted blocks
     - settling at ss_1v14_0c, 9.03 ns against 15 ns (S5)
   * - output time constant per side
     - at most 1.15 ns
     - 1.231 ns on the extracted blocks
     - settling (S6)

DEM mode and the model's parameters
-----------------------------------

The DEM mode was built in the logic, its model and the benches, and the model bench was reworked under T7. The findings below were met while building and running it. Every figure comes from the whole sign-off run of commit 9dadd5f unless its row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - X1
     - The first rotation, each unary line written as the thermometer line (k + 15 - p) mod 15, routed to 516 cells against 62 for the register and decoder.
     - medium
     - Four rotation stages by 1, 2, 4 and 8 under the pointer's bits; 224 cells.
     - ``make flow``: setup slack 7.021 ns, hold slack 0.051 ns, no violations; logic bench and its planted fault fault_rotation (1,495 failures)
     - fixed
   * - X2
     - The old conductance came from two full-scale currents 14 nA apart printed with six digits, and the cells solved from I+ carried the leakage of the off switches into cells 0 to 4: 0.032 LSB of model error at ff_1v26_85c, low range.
     - low
     - Held outputs written with ``wrdata`` at nine digits, every cell taken against code 0 on both sides.
     - model_agreement 0.00002 to 0.00031 LSB at tt_1v20_27c; 0.00002 to 0.00106 LSB at every corner in the DEM rows' runs
     - fixed
   * - X3
     - In the dem bench the bias carries a memory of earlier codes: I+ plus I- moves by up to 173 ppm between updates, which read 0.019 LSB of agreement on a circuit without mismatch.
     - low
     - The plain readings are scaled to the median total of the DEM updates before the cells are taken from them.
     - dem bench, row dem_agreement 0.0013 LSB at most (``doc/notes/dem-bench.md``)
     - fixed
   * - X4
     - With the ramp's 1 ns step limit, two dem runs at ss_1v14_0c stopped with a time step too small at the end of a CLK rise that one step had crossed.
     - low
     - The dem bench limits its step to 0.5 ns. The ramp, settle and glitch benches keep 1 ns and 0.2 ns and have not stopped in any run, but share the clock and the hazard.
     - dem bench at both corners, ranges and samples
     - fixed in the dem bench; seen, not changed, in the others
   * - X5
     - A carry that toggles with DEM on (127 and 128 in turn) selects disjoint unary cells at every update, so all 15 unary cells and the binary ones switch, and the glitch area reads 1.76 to 3.83 LSB ns against 0.09 to 0.54 LSB ns in plain mode.
     - low
     - Given in the datasheet as a cost of DEM. The glitch rows judge the plain carry, and a column that integrates over a multiple of 15 updates takes the area as charge. The drawn latch's SWN and SWP offset of about 10 ps acts on all 255 units here, which balancing the gate lines would cut.
     - glitch bench, DEM part, tt_1v20_27c and ss_1v14_0c, both ranges
     - open, not a row
   * - X6
     - The model's full-scale error moves with the bias mismatch as the transistors' does, and reads 3.34% in one ff_1v26_85c sample at the low range, above the 3% of model_full_scale.
     - low
     - model_full_scale judges the model row's samples at tt_1v20_27c (0.054% to 2.36%), and the full_scale row of the specification judges the nominal circuit at every corner (1.79% at most). The ff samples are printed by the DEM rows' runs and stated in the README.
     - model bench at ff_1v26_85c, low range, 3 samples: 1.38% to 3.34%
     - stated


The integrable macro
--------------------

The macro was drawn from the drawn blocks and the logic, reshaped by the flow to stand beside the latch column, and signed off as one cell in ``signoff/odisyn_macro.toml``. The findings below were met while drawing and checking it. Each names its run, and the figures of the whole sign-off are those of the clean-clone run that the README records.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - Two unary decoded lines crossed anywhere between the logic and the switches pass LVS, because the 15 unary cells are alike once their units merge, and they reorder the thermometer sequence that the placement chose against gradients. No row sees it.
     - medium
     - ``tools/macro_order.py`` traces every decoded line in the macro's GDS with KLayout's netlist extraction, from the logic's pin through the latch and the switch strip to the array's units, and compares the order with the decoder (the RTL run over every code) and with the placement.
     - ``tests/test_macro_order.py``: the drawn macro passes; a copy with D7 and D8 crossed fails naming both; the planted fault macro_cross_binary (D0 and D1 crossed) is caught by LVS
     - fixed
   * - M2
     - odisyn holds a 4 fF capacitor on each switch gate line as an estimate of the wiring between a latch and the core, which LVS of the macro refuses as an element that cannot be drawn.
     - low
     - The macro's schematic is written by ``tools/macro_spice.py`` from the blocks' netlists and the flow's gates without those capacitors, since the drawn lines take their place. The extracted macro holds 3.3 to 4.2 fF on SWN and 4.2 to 5.4 fF on SWP, latch and gate row included.
     - LVS of the macro; ``tests/test_macro_spice.py``; the rebuilt check of ``signoff/odisyn_macro.toml``
     - fixed
   * - M3
     - The C-only extraction of the macro holds no resistance, and Magic's resistance extraction keeps the CLK net as one node, so neither can show the CLK line's skew or latency.
     - low
     - The layout script writes the CLK and RST_N lines as resistors and capacitors from its own shapes, with the highest sheet, cut and capacitance values of the kit's extraction rules, and the clockline bench hangs the 19 extracted latches on them.
     - rows clock_skew (10 ps, ss_1v14_0c) and clock_latency (40 ps, ff_1v26_85c) of ``signoff/odisyn.toml``
     - fixed
   * - M4
     - With the bias below the core, VBP runs about 140 um from the master to the core's VBP line, and the area east of the bias holds only the supply return and RANGE (47,690 um2 in all).
     - low
     - VBP runs on Metal2 between two VDD shields along the channel. The bias west of the core would have saved about a tenth of the area but taken VBC about 250 um round the array.
     - ``doc/notes/macro.md``
     - stated
   * - M5
     - The SWP lines of the macro carry about 1.1 fF more than the SWN lines, because each SWP line steps down inside the core to pass under the SWN gate row. In the extracted latch SWN already falls about 10 ps before SWP (X5), and the extra load slows SWP further.
     - low
     - None yet. The glitch rows, judged on odisyn with its 4 fF estimates, keep more than three times margin, and macro_settling is met on the extracted macro.
     - the extracted macro's capacitances
     - open, not a row
   * - M6
     - The logic's CODE and DEM hold time rose from 0.131 ns to 0.199 ns when the block was reshaped to 40 um by 104 um, because its clock tree now uses sg13g2_buf_4 in place of sg13g2_buf_8.
     - low
     - None needed: the inputs are constrained to arrive at least 0.5 ns after CLK rises.
     - ``make flow``
     - stated
   * - M7
     - The supply rows solve the core's network from the core's own VDD pin on the south bar of its frame, but the macro's VDD pin feeds the frame's west bar.
     - low
     - None needed at these figures: with the pin moved to the west bar the same solve gives a largest drop of 0.162 mV and a spread of 0.026 mV, against 0.148 mV and 0.051 mV (limits 0.5 mV and 0.1 mV). Moving the core's own pin to the west bar would let the rows judge the macro's entry.
     - the core's network solved with the pin on the west bar node at y = 45.7 um (``doc/notes/macro.md``)
     - stated
   * - M8
     - In the macro the common node of cell 18 dips 92 mV at the full-scale step at ss_1v14_0c, high range, against 78 mV in the settle bench on the blocks, with the drawn gate lines and the routed gates in place of the 4 fF estimates and d_cosim.
     - low
     - None yet; the plan's 50 mV budget was already missed (S5), and macro_settling reads 9.09 ns against 15 ns.
     - the macro_settle deck at ss_1v14_0c with the common node written out, on a scratch copy
     - open, not a row
