# Logic flow

The register and decoder (odisyn_logic, `rtl/odisyn_logic.sv`) are placed and routed by the stock OpenROAD-flow-scripts flow for the ihp-sg13g2 platform. `flow/run.py OUT` runs the flow in OUT/work from synthesis to the routed GDS and the platform's KLayout DRC, times the routed design at the slow and the fast corner, and prints its figures as `name = number`. It exits non-zero if the flow fails or a figure cannot be read. `make flow` (part of `make build`) runs it into `build/flow`, which then holds the routed netlist `odisyn_logic_final.v` and its SPICE form `odisyn_logic_gates.spice`. The sign-off bench `flow` of `signoff/odisyn.toml` runs the same script afresh in its own folder.

| File | Contents |
|---|---|
| `flow/config.mk` | design configuration for `$FLOW_HOME/Makefile` |
| `flow/constraint.sdc` | clock, port budgets, drive, load and derates |
| `flow/post_cts.tcl` | timing repair after the clock tree, with the clocks propagated |
| `flow/tracks.tcl`, `flow/fastroute.tcl` | routing tracks on the cells' grid and the global router's layer adjustment |
| `flow/timing.tcl` | one corner of the routed design in OpenSTA |
| `flow/run.py` | the flow, its timing and its violation count |
| `tools/gates_spice.py` | the routed netlist as a subcircuit of the kit's cells |

## Constraints

The retiming latches take the decoded lines while CLK is low and close at most 100 ps after CLK rises (doc/notes/latch.md), so D must settle within the high half of the cycle and must not move until 200 ps after the rising edge at the CLK pin.

| Item | Value |
|---|---|
| clock | clk on CLK, 20 ns (50 MHz) |
| CODE, RST_N | input delay 0.5 ns (min) to 4.0 ns (max) after CLK rises |
| D, max output delay | 10 ns, so D settles within 10 ns of the rising edge |
| D, min output delay | -0.2 ns, so the hold check requires D to move no earlier than 200 ps after CLK rises |
| derate | 0.95 early, 1.05 late |
| drive | sg13g2_buf_4 on every input |
| load | 15 fF on every D line (one latch input and its wiring) |

The output delays are taken against CLK at the block's pin, which is where the latches take their clock, so the clock tree's own latency counts toward the 200 ps.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the kit's `sg13g2_stdcell_slow_1p08V_125C.lib` and `sg13g2_stdcell_fast_1p32V_m40C.lib` (from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`) enclose 1.14 to 1.26 V and 0 to 85 C |
| SYNTH_HDL_FRONTEND | slang | the RTL uses SystemVerilog casts |
| CORE_UTILIZATION | 10% | the stock grid's TopMetal1 stripes need a wider core than 30% gives, where pdngen stopped with PDN-0185 at 45.6 um |
| PLACE_DENSITY | 0.60 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the SDC is read again with the tree built, then timing is repaired and the cells legalised |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 50 ps | |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 1 | with 8 threads, global placement took 41 s in place of 1 s while other jobs loaded the machine |

With the DEM rotation the routed netlist holds 224 cells: 12 sg13g2_dfrbpq_1 (the code and the 4-bit pointer), the decoder, the mod-15 adder and the four rotation stages, the input and output buffers, the buffers from timing repair and a clock tree of 3 sg13g2_buf_8. They cover 2,620 um2 of a 23,224 um2 core, and the die is 188.9 um square (`make flow` on the logic with DEM, from `build/flow/work/logs/ihp-sg13g2/odisyn_logic/base/6_report.json`). Before the rotation the 62 cells of the register and decoder covered 855 um2 of a 5,988 um2 core on a die of 114.8 um. DEM enters the SDC as the code does, with the same input delays, although it is static.

## Figures

Each corner is timed in its own OpenSTA session on `6_final.odb` with its Liberty file, the SDC read with `::clock_tree_built` set (clocks propagated) and the flow's own extraction `6_final.spef`. The kit's extraction rules are nominal only, so the capacitance is scaled by 1.12 at the slow corner and 0.88 at the fast one, the spread of its min and max rule sets.

violations is the sum of the detailed router's remaining DRC violations, the nets with antenna violations after routing, and the errors of the platform's KLayout deck (`make drc`, `sg13g2_minimal.lydrc`) on `6_final.gds` other than its global density rules. Those 15 rules (Activ, GatPoly, Metal1 to Metal5 and TopMetal density and coverage) hold for the whole die, which is filled at the top level, and a 115 um block with 14% of its core in cells misses every one. They are printed as density_violations and no row judges them. The script checks that KLayout reported as many errors as its database holds.

`python3 flow/run.py build/flow` (through `make flow`) and `signoff sim signoff/odisyn.toml flow` printed:

| Figure | Limit | Slow corner | Fast corner | Printed |
|---|---|---|---|---|
| setup_slack_ns | at least 0 | 8.490 ns | 9.376 ns | 8.4896 |
| hold_slack_ns | at least 0 | 0.321 ns | 0.081 ns | 0.0808 |
| violations | 0 | | | 0 (0 routing, 0 antenna, 0 KLayout) |
| density_violations | none | | | 15 |

The worst setup path runs from code_q[6] through the row decoder to D[5], which it reaches 1.51 ns after CLK rises at the slow corner. The worst hold path runs from code_q[0] to D[0] at the fast corner and reaches the pin 281 ps after CLK rises, of which 115 ps are the clock tree.

The flow's own power report (`6_finish.rpt`, OpenSTA's default switching activity) gives 27.8 uW at the slow corner and 42.2 uW at the fast one.

The flow (`make finish drc`) took 50 to 53 s of wall time and the whole script 51 to 55 s, from `python3 flow/run.py`, `make flow` and `signoff sim signoff/odisyn.toml flow` alike. The bench's `minutes` of 5 is three times the longest run seen, 89 s with 8 threads on a loaded machine.

## Gate netlist in SPICE

`python3 tools/gates_spice.py build/flow/odisyn_logic_final.v $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice -o build/flow/odisyn_logic_gates.spice` writes the subcircuit odisyn_logic_gates. Each instance is the kit cell of the same name with its pins in the order of that cell's `.subckt` line, and the cells' VDD and VSS pins go to the subcircuit's supplies. Bus bits become the bus name followed by the index (CODE[3] is CODE3), and other names lose the characters that SPICE does not take (code_q[4] becomes code_q_4_). Cells without devices in the kit's netlist (fill, tap) are left out and counted in a comment line.

| Port | Direction | Description |
|---|---|---|
| CLK | input | register clock |
| RST_N | input | asynchronous reset, active low |
| CODE0 to CODE7 | input | weight code |
| D0 to D18 | output | decoded lines, Dk being D[k] |
| VDD, VSS | supply | |

The converter reads only what the flow writes: one flat module with port and wire declarations and named pin connections. A cell missing from the kit's netlist, an unknown or unconnected pin, a constant, an assign statement, a bus used without a bit, or anything else it cannot read stops it with an error (`tests/test_gates_spice.py`). The flow writes no assign statements, because every port has its own buffer.

## Power with the gates

`benches/power.sp` now holds odisyn_logic_gates in place of the d_cosim model, fed from the deck's own CLK, RST_N and CODE sources, so power_mw is that of the whole DAC. The ramp and settle benches keep d_cosim. The command was `signoff sim signoff/odisyn.toml power --corner tt_1v20_27c --at range_high=1`, on the shared 8-core machine.

| Logic in the deck | Truncation tolerance | power_mw | CPU | Wall time |
|---|---|---|---|---|
| d_cosim, with two sg13g2_inv_1 on each D line | 14 (xtrtol) | 0.74964 | 295 s | 4 min 56 s |
| odisyn_logic_gates | 7 (default) | 0.78950 | 714 s | 11 min 53 s |
| odisyn_logic_gates | 14 | 0.79021 | 615 s | 10 min 15 s |

The deck gives the logic a supply source of its own at the same voltage and prints each block's share. At commit 1c3224d the same command printed power_mw 0.79021, of which the logic drew 0.0538 mW (logic_mw), the array 0.4606 mW (array_mw, the current that leaves through IOUTP and IOUTN) and the bias, latches and switch drivers the remaining 0.2758 mW, with every register and decoded line toggling each cycle (codes 0 and 255 in turn). The run took 644 s. The rise over the d_cosim deck is smaller than the logic's share, because that deck already drew the power of the 38 inverters that drove the D lines.

The transient has no XSPICE device any more, so ngspice keeps its trtol, and the deck sets 14 as the d_cosim benches do through xtrtol. In the same 900 ns copy with one supply, trtol 14 read 0.790036 mW against 0.789461 mW at 7 and took 235 s of CPU in place of 279 s. ngspice warns of a singular matrix at xdut.swn1 in its first operating-point attempt and then converges by gmin stepping, which the d_cosim deck needed too. The bench's `minutes` is 40, above three times the longest run above, because a run with eight others at a time was not measured.
