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
     - resetlatch bench at ss_1v14_0c and ff_1v26_85c: every gate at code 0 0.39 ns and 0.23 ns after RST_N falls; from zero initial conditions every cell at code 0 after 2 ns
     - fixed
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
