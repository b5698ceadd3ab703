# odisyn

odisyn is a signed-weight synapse current DAC for the analog multiply-accumulate tile of a neural-network accelerator, on IHP SG13G2 (the `ihp-sg13g2` PDK). An 8-bit code steers a fixed current of 255 LSB between the excitatory output IOUTP and the inhibitory output IOUTN, so that I+ minus I- equals (2 code - 255) LSB. RANGE selects an LSB of 1.5 uA (full scale 382.5 uA) or 0.375 uA (95.6 uA). Nothing is trimmed. The unit current sources are sized by the INL-yield bound with all four of the kit's mismatch terms (Pelgrom sizing), and every block is designed at transistor level.

```
 CODE[7:0] ->| input    |  D[18:0]  | 19 make-     | SWP, SWN  | odisyn_core            |-> IOUTP
 CLK ------->| register | --------> | before-break | --------> | 255 unit PMOS sources, |-> IOUTN
 RST_N ----->| + 2+2    |           | latches, open|           | 19 cascodes,           |
             | decoder  |           | while CLK or |           | 19 switch pairs        |
             +----------+           | RST_N is low |           +------------------------+
 IREF 10 uA ->| odisyn_bias: cascoded NMOS mirror 48:12 by RANGE, PMOS master, VBC diode |-> VBP, VBC
 RANGE ------>+--------------------------------------------------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| CLK | input | update clock, 50 MHz, 50% duty; the code is sampled on the rising edge and reaches the switches on the falling edge |
| RST_N | input | asynchronous reset, active low; the register clears and the latches turn transparent, so every cell steers to IOUTN whatever CLK does |
| CODE[7:0] | input | unsigned weight code |
| RANGE | input | 1 for the high range (1.5 uA LSB), 0 for the low range (0.375 uA LSB); static |
| IREF | input | 10 uA sunk by the bias generator from a source at VDD |
| IOUTP, IOUTN | output | I+ and I-, each into the column, modelled as 1 kOhm in parallel with 1 pF, up to 0.38 V |

## Results

The full characterisation is in the datasheet, `doc/datasheet.md`. The figures below come from the whole sign-off run `signoff run signoff/odisyn.toml` on commit 4abb4f5 over the corners tt_1v20_27c, ss_1v14_0c and ff_1v26_85c, with five mismatch samples a corner on the linearity rows and three on the model row, and the power from the power bench on commit 1c3224d. In every bench the core is the C-only extraction of the drawn core (`build/layout/odisyn_core.gds`), while the bias generator, the latches and the kit inverters on the decoded lines are schematics with the kit's junction estimates. The logic runs through d_cosim in the ramp and settle benches, and as the flow's routed gates in the kit's cells in the power bench.

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| function_tt, wrong codes of a ramp through the logic | 0 | 0 at both ranges | tt_1v20_27c | extracted core |
| function, wrong codes of a ramp through the logic | 0 | 0 at both ranges | every corner | extracted core |
| full_scale (the project's own row), I+ minus I- at codes 0 and 255 | 3% | 1.79% at most (380.3 to 388.3 uA and 95.3 to 97.3 uA) | every corner | extracted core |
| inl_low, max abs INL, low range | 0.75 LSB | 0.187 to 0.439 LSB, 15 samples | every corner | extracted core |
| dnl_high, max abs DNL, high range | 0.5 LSB | 0.077 to 0.132 LSB, 15 samples | every corner | extracted core |
| fs_ratio, high to low full scale | 3.92 to 4.08 | 3.989 to 3.994 | every corner | extracted core |
| settling to 0.5 LSB after a full-scale step, high range | 15 ns | 8.82 ns | ss_1v14_0c | extracted core |
| range_change, full-scale error 1 us after RANGE moves | 0.5 LSB | 4e-7 LSB | ss_1v14_0c | extracted core |
| power, high range, 50 MS/s | 1.3 mW | 0.790 mW, of which 0.054 mW in the register and decoder | tt_1v20_27c | extracted core and routed logic gates |
| model_agreement, largest INL difference of the model against the transistors at the same seed | 0.1 LSB | 0.0043 to 0.0045 LSB (low range), 0.0024 to 0.0026 LSB (high range), 3 samples each | tt_1v20_27c | model and extracted core |
| inl_yield (stretch), share of 200 model arrays with max abs INL at or below 0.5 LSB, high range | 99% | 100% (99th percentile 0.280 LSB; the INL-yield bound gives 99.70%) | tt_1v20_27c | model |
| logic_bench, failures of the self-checking testbench around the model | 0 | 0 | | model and RTL |
| logic_reset, unknown outputs after reset before any clock | 0 | 0 in the RTL and 0 in the routed gates | | RTL and routed gates in Icarus |
| flow_setup_slack, slow and fast corners, 5% derate | 0 ns | 8.490 ns | | routed logic |
| flow_hold_slack, slow and fast corners, 5% derate, D no earlier than 200 ps after CLK | 0 ns | 0.081 ns | | routed logic |
| flow_violations, routing and KLayout DRC | 0 | 0 | | routed logic |
| core_area (reported, not binding) | none | 14,547 um2 (145.2 um by 100.2 um) | | drawn core |

The drawn core has its own configuration, `signoff/odisyn_core.toml`, which ends in SIGNOFF PASS: zero errors in the kit's KLayout DRC deck, an LVS match against `spice/odisyn_core.spice`, and its one row, the full-scale ratio of the extracted core with the schematic bias, 3.989 to 3.994 over the three corners. Four faults are planted, each a patch that the sign-off applies to a copy of the project: every unit's drain on the first track of its row, caught by LVS; a range switch of the bias tied on, caught by fs_ratio at every corner; one of the 12 always-on mirror units wired to the switched group, which lowers every low-range cell current of the model by a twelfth and is caught by fs_ratio at every corner; and the decoder's column thermometer compared with >= in place of >, caught by the logic testbench.

The routed logic's KLayout DRC also reports 15 results of the die-level density and coverage rules (global density of Activ, GatPoly, Metal1 to Metal5 and TopMetal, and coverage over 800 um by 800 um windows). A 115 um block cannot meet them alone, so they are left to the fill of the die that holds the block, as the sign-off itself leaves density unjudged for a block that is not a finished tile. `flow/run.py` prints them as density_violations, which no row judges (`doc/notes/logic-flow.md`).

The settle bench fits the tail of the full-scale step at ss_1v14_0c, high range, for the model. It is given for the extracted core (the whole run above) and for the schematic core, which has no wiring estimates any more (`signoff sim signoff/odisyn.toml settle --corner ss_1v14_0c --schematic --samples 0 --at range_high=1`):

| Core | Output time constant | Delay from the CLK falling edge to 2% of the step | Settling to 0.5 LSB |
|---|---|---|---|
| extracted | 1.203 ns | 0.508 ns | 8.82 ns |
| schematic | 1.153 ns | 0.516 ns | 8.50 ns |

The fs_ratio and full_scale rows are judged without mismatch. Over mismatch the bias moves the current of every cell together, which the endpoint fit of the INL rows takes out, but the full scale and the ratio move with it. Ten mismatch samples a corner of `signoff sim signoff/odisyn.toml fsratio --corner tt_1v20_27c,ss_1v14_0c,ff_1v26_85c --samples 10` gave, on the schematic core:

| Corner | Full scale, high range | Full scale, low range | Ratio |
|---|---|---|---|
| tt_1v20_27c | 376.0 to 389.8 uA | 94.28 to 97.50 uA | 3.958 to 4.014 |
| ss_1v14_0c | 371.9 to 386.7 uA | 93.27 to 96.79 uA | 3.954 to 4.014 |
| ff_1v26_85c | 381.6 to 393.4 uA | 95.77 to 98.47 uA | 3.959 to 4.006 |

The sigma of the high-range full scale is 0.89% and that of the ratio 0.020 over 50 samples at tt_1v20_27c (`doc/notes/bias-mismatch.md`). The linearity bench over 30 mismatch samples a corner on seeds that CI does not draw (`make mismatch`) gave a worst INL of 0.549 LSB (low range, ss_1v14_0c) and a worst DNL of 0.191 LSB (high range) on the extracted core, as `doc/notes/mismatch.md` records with the mean and sigma of each corner. The shortest bench of each block met every row at the four crossings of the supply and temperature ranges with the process corners (`make crossings`, `doc/notes/crossings.md`).

`signoff/pending` is empty. `.ci/run` on a clean clone with an empty HOME (commit d1525ee) built everything, passed the 70 tests and ended in SIGNOFF PASS on both `signoff/odisyn.toml` and `signoff/odisyn_core.toml`, with the figures of the table above, in 25 min 15 s on the 8-core machine, and again at commit 6cae205 in 26 min 48 s with the same figures (`doc/notes/bench-cpu.md`).

The ramp at tt_1v20_27c on the extracted core, read at the end of each code's cycle, is plotted below (`make`). Its INL without mismatch stays within 0.001 LSB.

![Ramp at the high range, tt_1v20_27c](doc/ramp_high_tt.png)

The low range is in `doc/ramp_low_tt.png`.

## Layout

`layout/odisyn_core.py` draws odisyn_core with gdstk from the kit's PCells, which KLayout writes one call at a time (`layout/pcell.py`). The 255 units and one spare fill a 16 by 16 grid inside a ring of 68 dummy units, all in one orientation, at a pitch of 6.0 um by 5.2 um. Each unary cell is split into four groups of four units, one in each quadrant and mirrored about both centre lines, and the binary cells and the spare fill the centre. The thermometer order of the unary cells keeps the running sum of their errors under a quadratic gradient near zero. Every row has an NWell tie below it and its VBP rail above it, and up to six tracks over the drains carry the row's cell nets to a bus of 19 lines beside the array. Each cell's cascode and switch pair sit in a strip of their own beside the bus, and the switch gate lines never cross the array. Dummies have gate, source and drain on VDD.

![The drawn core and its placement](doc/odisyn_core_layout.png)

A linear or quadratic gradient of 1% across the array would cause this INL (`make gradient`):

| Placement | Linear, edge to edge, worst direction | Quadratic, centre to corner |
|---|---|---|
| drawn | 0.0007 LSB | 0.161 LSB |
| row by row | 0.677 LSB | 0.228 LSB |

The extraction holds every finger as a device of its own, 835 devices against the schematic's 313, so the transient benches cost more CPU on the drawn core (`doc/notes/layout.md`, `doc/notes/bench-cpu.md`).

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification against the locked limits in `signoff/odisyn.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

It also needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Verilator (through ngspice's `vlnggen` script), Icarus Verilog 13 for the model and the logic's testbenches, OpenROAD-flow-scripts under `$FLOW_HOME` with its `openroad` and `yosys`, KLayout for the kit's PCells, GNU make and Python 3.11. `make` installs the pinned Python packages of `requirements.txt` (gdstk among them) into the `python3` on the PATH before anything else.

## Building and testing

| Command | Does |
|---|---|
| `make build` | installs the pinned Python packages, builds the logic's d_cosim library from the SystemVerilog, writes the core netlist and the sizing tables from their generators, draws the core, and runs the logic through the OpenROAD flow (`make flow`) into `build/flow`, with its routed netlist in SPICE |
| `make test` | the project's tests (pytest): the INL/DNL extractor, the logic under d_cosim, the model and its bench's arithmetic, the gate netlist converter and the datasheet's plot script |
| `make` | the ramp at tt_1v20_27c at both ranges, then `doc/ramp_high_tt.png` and `doc/ramp_low_tt.png` |
| `make layout` | `build/layout/odisyn_core.gds` and `doc/odisyn_core_layout.png` |
| `make gradient` | the INL that a gradient across the array causes, for the drawn placement and a row-by-row one |
| `make sizing` | the unit sizing bound and the Monte Carlo of the array |
| `make mismatch` | the linearity bench with 30 mismatch samples a corner, outside CI |
| `make crossings` | the shortest bench of each block at the four crossings of the supply and temperature ranges, outside CI |
| `make headroom`, `make resetlatch` | the design checks that no row uses |
| `make datasheet-plots` | the plots of `doc/datasheet.md`, from the whole sign-off run and `make mismatch` |
| `.ci/run` | everything above that CI needs, then `signoff run` on each configuration in `signoff/` |

## Design

| Block | File | Contents |
|---|---|---|
| odisyn_logic | `rtl/odisyn_logic.sv` | 8-bit input register and 2+2 row-column thermometer decoder; run in ngspice through d_cosim and Verilator (`rtl/odisyn_logic_cosim.sv`, `spice/odisyn_logic_cosim.spice`) in the ramp and settle benches, and as its routed gate netlist in the kit's cells in the power bench |
| odisyn_latch | `spice/odisyn_latch.spice` | make-before-break retiming latch with its switch drivers, used 19 times |
| odisyn_core | `spice/odisyn_core.spice`, written by `spice/odisyn_core.py`; drawn by `layout/odisyn_core.py` | 255 unit sources as separate instances and a spare, 19 cascodes, 19 switch pairs |
| odisyn_bias | `spice/odisyn_bias.spice` | cascoded NMOS mirror from IREF whose ratio 48:12 RANGE switches in the drains, cascoded PMOS master of 64 units (VBP), VBC diode with a current that RANGE switches too; every group drawn one instance a unit |
| odisyn | `spice/odisyn.spice` | top level joining the three analog blocks |
| odisyn_model | `rtl/odisyn_model.sv` | real-number model of the whole DAC for Icarus Verilog, fed from the transistors by the model bench |
| flow | `flow/` | OpenROAD flow of odisyn_logic for the ihp-sg13g2 platform, its constraints and its sign-off timing (`doc/notes/logic-flow.md`) |

The unit source is 2.5u/4.5u. At the low range, where its gm/ID is highest, it gives sigma(I)/I of 0.899% at tt_1v20_27c and 0.945% at ss_1v14_0c against bounds of 0.91% and 1.0%, and its VDSAT at the high range is 0.22 V at ss_1v14_0c against 0.24 V (`python3 sizing/unit.py`, from the tables of `python3 sizing/tables.py`). A Monte Carlo of 2,000 arrays with that unit puts the 99th percentile of max abs INL at 0.47 LSB at tt and 0.50 LSB at ss, low range (`python3 sizing/montecarlo.py`).

The retiming latch moves its switch gates 233 ps (falling gate) and 271 ps (rising gate) after CLK falls at ss_1v14_0c, with 39 ps of skew, and closes 29 ps after CLK rises at ff_1v26_85c, against the logic's 222 ps from CLK to its output bridge (`benches/latch.sp` at each corner, as recorded in `doc/notes/latch.md`, and `benches/logic_cosim.sp` through `make test`). The gates cross near 0.2 V, so both switches conduct during a change.

INL and DNL are taken on I+ minus I- with an endpoint fit, in the LSB of the endpoint swing divided by 510 (`tools/linearity.py`). The design review and its findings are in `doc/design_review.rst`, and the design failures met on the way in `doc/notes/`.
