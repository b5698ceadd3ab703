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

The full characterisation is in the datasheet, `doc/datasheet.md`. The figures below come from the whole sign-off run `signoff run signoff/odisyn.toml` in `.ci/run` on a clean clone of commit 1601593, over the corners tt_1v20_27c, ss_1v14_0c and ff_1v26_85c, with five mismatch samples (seeds 1 to 5) at each of the three corners on the linearity rows and three at tt_1v20_27c on the model row. In every bench that holds the core, the core is the C-only extraction of the drawn core (`build/layout/odisyn_core.gds`), while the bias generator, the 19 latches and the kit inverters on the decoded lines are schematics with the kit's junction estimates. The ramp, settle, glitch, rangestep and power benches run the latches. The linearity, fsratio, noise and model benches hold no latches, because a latch's loop stops a DC sweep: B sources drive each switch gate from the code through the on-resistance of the latch driver that holds it, making before breaking between codes. At the same mismatch seed the linearity bench and the ramp through the latches give the same INL within 0.001 LSB at the low range (`doc/notes/static-against-ramp.md`). The logic runs through d_cosim in the ramp, settle and glitch benches, and as the flow's routed gates in the kit's cells in the power bench.

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| function_tt, wrong codes of a ramp through the logic | 0 | 0 at both ranges | tt_1v20_27c | extracted core |
| function, wrong codes of a ramp through the logic | 0 | 0 at both ranges | every corner | extracted core |
| full_scale (the project's own row), I+ minus I- at codes 0 and 255 | 3% | 1.79% at most (380.3 to 388.3 uA and 95.3 to 97.3 uA) | every corner | extracted core |
| inl_low, max abs INL, low range | 0.75 LSB | 0.119 to 0.480 LSB, 5 seeds at each of 3 corners | every corner | extracted core |
| dnl_high, max abs DNL, high range | 0.5 LSB | 0.083 to 0.139 LSB, 5 seeds at each of 3 corners | every corner | extracted core |
| fs_ratio, high to low full scale | 3.92 to 4.08 | 3.989 to 3.994 | every corner | extracted core |
| settling to 0.5 LSB after a full-scale step, from the switching CLK edge, high range | 15 ns | 9.03 ns | ss_1v14_0c | extracted core |
| range_change, full-scale error 1 us after RANGE moves | 0.5 LSB | below 0.025 LSB (printed 1.0e-6 LSB) | ss_1v14_0c | extracted core |
| power, high range, 50 MS/s | 1.3 mW | 0.869 mW, of which 0.062 mW in the register and decoder | tt_1v20_27c | extracted core and routed logic gates |
| model_agreement, largest INL difference of the model against the transistors at the same seed | 0.1 LSB | 0.0040 to 0.0044 LSB (low range), 0.0013 to 0.0015 LSB (high range), 3 samples each | tt_1v20_27c | model and extracted core |
| inl_yield (stretch), share of 200 model arrays with max abs INL at or below 0.5 LSB, high range | 99% | 100% | tt_1v20_27c | model |
| logic_bench, failures of the self-checking testbench around the model | 0 | 0 | | model and RTL |
| logic_reset, unknown outputs after reset before any clock | 0 | 0 in the RTL and 0 in the routed gates | | RTL and routed gates in Icarus |
| flow_setup_slack, slow and fast corners, 5% derate | 0 ns | 8.449 ns | | routed logic |
| flow_hold_slack, slow and fast corners, 5% derate, D no earlier than 200 ps after CLK | 0 ns | 0.096 ns | | routed logic |
| flow_violations, routing and KLayout DRC | 0 | 0 | | routed logic |
| supply_drop (the project's own row), VDD pin to a unit source, full scale, high range | 0.5 mV | 0.147 to 0.150 mV | every corner | drawn wiring with the schematic core |
| supply_spread (the project's own row), spread of that drop over the 255 unit sources | 0.1 mV | 0.051 to 0.052 mV | every corner | drawn wiring with the schematic core |
| output_drop (the project's own row), output pin to a switch drain, full scale | 2 mV | 0.63 to 0.64 mV | every corner | drawn wiring with the schematic core |
| glitch_up (the project's own row), 127 to 128 against a single-pole step, magnitude, high range | 2 LSB ns | 0.082 LSB ns (tt_1v20_27c), 0.016 LSB ns (ss_1v14_0c) | tt_1v20_27c, ss_1v14_0c | extracted core |
| glitch_down (the project's own row), 128 to 127 | 2 LSB ns | 0.075 and 0.012 LSB ns | tt_1v20_27c, ss_1v14_0c | extracted core |
| core_area (reported, not binding) | none | 16,988 um2 (153.9 um by 110.4 um) | | drawn core |

range_change is printed as 1.0e-6 LSB, which is below the simulator's resolution (a relative tolerance of 1e-4 on the full scale, 0.025 LSB), so the figure is a bound of 0.025 LSB. Settling is counted from the CLK falling edge that moves the switches. From the rising edge that samples the code, the output is within 0.5 LSB after 19.03 ns, half a cycle later.

The supply rows are judged on the schematic core with every unit source and switch drain on the resistor network of its drawn wiring, because the C-only extraction holds no wiring resistance (`doc/notes/supply-network.md`). The drops alone cause 0.0007 LSB of INL and 0.0007 LSB of DNL at the high range, beside the 0.083 to 0.139 LSB of DNL and 0.101 to 0.258 LSB of INL that mismatch causes in the extracted core, and lower the full scale by 0.10%. The first drawing, fed through one 0.3 um Metal2 line, lost 3.8% of full scale and 0.31 LSB of INL to its drops.

The drawn core has its own configuration, `signoff/odisyn_core.toml`, which ends in SIGNOFF PASS: zero errors in the kit's KLayout DRC deck, an LVS match against `spice/odisyn_core.spice`, and its one row, the full-scale ratio of the extracted core with the schematic bias, 3.989 to 3.994 over the three corners. Four faults are planted, each a patch that the sign-off applies to a copy of the project: every unit's drain on the first track of its row, caught by LVS; a range switch of the bias tied on, caught by fs_ratio at every corner; one of the 12 always-on mirror units wired to the switched group, which lowers every low-range cell current of the model by a twelfth and is caught by fs_ratio at every corner; and the decoder's column thermometer compared with >= in place of >, caught by the logic testbench.

The sign-off leaves antenna rules unjudged, so `make antenna` runs the kit's KLayout antenna deck on every drawn block and fails on any result or on a report that cannot be read; `.ci/run` runs it, and it finds no result on the core (`doc/notes/antenna.md`). The routed logic's KLayout DRC also reports 15 results of the die-level density and coverage rules (global density of Activ, GatPoly, Metal1 to Metal5 and TopMetal, and coverage over 800 um by 800 um windows). A 115 um block cannot meet them alone, so they are left to the fill of the die that holds the block, as the sign-off itself leaves density unjudged for a block that is not a finished tile. `flow/run.py` prints them as density_violations, which no row judges (`doc/notes/logic-flow.md`).

The settle bench fits the tail of the full-scale step at ss_1v14_0c, high range. In the whole run it read an output time constant of 1.234 ns, a delay of 0.505 ns from the CLK falling edge to 2% of the step, and settling to 0.5 LSB in 9.03 ns. The model keeps the 1.203 ns and 0.508 ns of the first drawn core, which it takes as constants.

The fs_ratio and full_scale rows are judged without mismatch. Over mismatch the bias moves the current of every cell together, which the endpoint fit of the INL rows takes out, but the full scale and the ratio move with it. Ten mismatch samples a corner of `signoff sim signoff/odisyn.toml fsratio --corner tt_1v20_27c,ss_1v14_0c,ff_1v26_85c --samples 10` gave, on the extracted core at commit 31da51e:

| Corner | Full scale, high range | Full scale, low range | Ratio |
|---|---|---|---|
| tt_1v20_27c | 376.0 to 389.8 uA | 94.22 to 97.54 uA | 3.960 to 4.016 |
| ss_1v14_0c | 371.8 to 386.7 uA | 93.21 to 96.82 uA | 3.956 to 4.016 |
| ff_1v26_85c | 381.6 to 393.4 uA | 95.72 to 98.51 uA | 3.961 to 4.007 |

The sigma of the high-range full scale is 0.89% and that of the ratio 0.020 over 50 samples at tt_1v20_27c on the schematic core (`doc/notes/bias-mismatch.md`). The linearity bench over 30 mismatch samples a corner on seeds that CI does not draw (`make mismatch` at commit 719e37a) gave a worst INL of 0.431 LSB (low range, ss_1v14_0c) and a worst DNL of 0.180 LSB (high range) on the extracted core, as `doc/notes/mismatch.md` records with the mean and sigma of each corner. The shortest bench of each block met every row at the four crossings of the supply and temperature ranges with the process corners on the core as first drawn, with one latch size (`make crossings` at commit c31e955, `doc/notes/crossings.md`); they have not been rerun on the redrawn core and the two latch sizes.

`signoff/pending` is empty. `.ci/run` on a clean clone with an empty HOME (commit 1601593) built everything, passed 132 tests and ended in SIGNOFF PASS on both `signoff/odisyn.toml` and `signoff/odisyn_core.toml`, with the figures of the table above, in 35 min 35 s on the 8-core machine. Its sign-off runs added up to about 184 CPU minutes. That misses the aims of 30 minutes and 120 CPU minutes on this machine, which runs the unchanged ramp of the design before this release in 1,157 s against 605 s on the machine that set those aims, while the design of today costs 3% more a ramp (`doc/notes/bench-cpu.md`).

The ramp at tt_1v20_27c on the extracted core, read at the end of each code's cycle, is plotted below (`make`, commit 1601593). Its INL without mismatch stays within 0.002 LSB.

![Ramp at the high range, tt_1v20_27c](doc/ramp_high_tt.png)

The low range is in `doc/ramp_low_tt.png`.

## Layout

`layout/odisyn_core.py` draws odisyn_core with gdstk from the kit's PCells, which KLayout writes one call at a time (`layout/pcell.py`). The 255 units and one spare fill a 16 by 16 grid inside a ring of 68 dummy units, all in one orientation, at a pitch of 6.0 um by 5.2 um. Each unary cell is split into four groups of four units, one in each quadrant and mirrored about both centre lines. Cell 0 and the spare sit on one diagonal of the centre and two units of cell 3 on the other, and the other binary units are spread over the array about its centre. The grouping and the thermometer order are searched on every build for the lowest INL and DNL under linear, bowl, bow and saddle gradients, with at most six cells in a row (`layout/placement.py`). Every row has an NWell tie below it and its VBP rail above it, and six Metal2 tracks over the drains carry the row's cell nets to a bus of 19 lines beside the array, with pieces on VDD where no cell's track runs, so every unit has the same metal over its channel. Each cell's cascode and switch pair sit in a strip of their own beside the bus, and the switch gate lines never cross the array. Dummies have gate, source and drain on VDD.

VDD reaches every tie band from a Metal4 strap over it, joined to the band at every column boundary. Metal5 lines at the column boundaries cross every strap and end on a TopMetal1 frame round the core, which carries the VDD pin and also feeds both ends of every strap. IOUTP and IOUTN are Metal3 lines as wide as their switches, and a substrate ring on VSS surrounds the NWell. The layout script records this wiring as it draws it and writes it as resistors with the sheet and cut resistances of the kit's extraction rules (`build/layout/odisyn_core_supply.spice`), which the supply bench solves with the units at their bias.

![The drawn core and its placement](doc/odisyn_core_layout.png)

A gradient of 1% across the array would cause this INL and DNL, the worst over linear, bowl, bow, saddle and supply-drop shapes (`make gradient`, `doc/notes/switching-order.md`):

| Placement | Worst INL | Worst DNL |
|---|---|---|
| drawn | 0.033 LSB | 0.035 LSB |
| row by row | 0.677 LSB | 0.319 LSB |

The core is 153.9 um by 110.4 um (16,988 um2). The extraction holds every finger as a device of its own, 835 devices against the schematic's 313, so the transient benches cost more CPU on the drawn core (`doc/notes/layout.md`, `doc/notes/bench-cpu.md`).

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification against the locked limits in `signoff/odisyn.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

It also needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Verilator (through ngspice's `vlnggen` script), Icarus Verilog 13 for the model and the logic's testbenches, OpenROAD-flow-scripts under `$FLOW_HOME` with its `openroad` and `yosys`, KLayout for the kit's PCells and antenna deck, GNU make and Python 3.11. `make` installs the pinned Python packages of `requirements.txt` (gdstk among them) into the `python3` on the PATH before anything else.

## Building and testing

| Command | Does |
|---|---|
| `make build` | installs the pinned Python packages, builds the logic's d_cosim library from the SystemVerilog, writes the core netlist and the sizing tables from their generators, draws the core with its supply network, and runs the logic through the OpenROAD flow (`make flow`) into `build/flow`, with its routed netlist in SPICE |
| `make test` | the project's tests (pytest): the INL/DNL extractor, the logic under d_cosim, the model and its bench's arithmetic, the gate netlist converter, the datasheet's plot script, the wiring's resistor writer and the supply bench's arithmetic, the glitch arithmetic, the gradient script and the antenna check |
| `make` | the ramp at tt_1v20_27c at both ranges, then `doc/ramp_high_tt.png` and `doc/ramp_low_tt.png` |
| `make layout` | `build/layout/odisyn_core.gds`, its supply network `build/layout/odisyn_core_supply.spice` and `doc/odisyn_core_layout.png` |
| `make antenna` | the kit's KLayout antenna deck on the GDS of every drawn block, failing on any result or on a report that cannot be read |
| `make gradient` | the INL and DNL that gradients across the array cause, for the drawn placement and a row-by-row one |
| `make sizing` | the unit sizing bound and the Monte Carlo of the array |
| `make mismatch` | the linearity bench with 30 mismatch samples a corner, outside CI |
| `make crossings` | the shortest bench of each block at the four crossings of the supply and temperature ranges, outside CI |
| `make headroom`, `make resetlatch` | the design checks that no row uses |
| `make datasheet-plots` | the plots of `doc/datasheet.md`, from the whole sign-off run and `make mismatch` |
| `.ci/run` | everything above that CI needs, then `signoff run` on each configuration in `signoff/` |

## Design

| Block | File | Contents |
|---|---|---|
| odisyn_logic | `rtl/odisyn_logic.sv` | 8-bit input register and 2+2 row-column thermometer decoder; run in ngspice through d_cosim and Verilator (`rtl/odisyn_logic_cosim.sv`, `spice/odisyn_logic_cosim.spice`) in the ramp, settle and glitch benches, and as its routed gate netlist in the kit's cells in the power bench |
| odisyn_latch, odisyn_latch_large | `spice/odisyn_latch.spice` | make-before-break retiming latch with its switch drivers, in two sizes: odisyn_latch for cells 0 to 2, odisyn_latch_large for cells 3 to 18 |
| odisyn_core | `spice/odisyn_core.spice`, written by `spice/odisyn_core.py`; drawn by `layout/odisyn_core.py` | 255 unit sources as separate instances and a spare, 19 cascodes, 19 switch pairs |
| odisyn_bias | `spice/odisyn_bias.spice` | cascoded NMOS mirror from IREF whose ratio 48:12 RANGE switches in the drains, cascoded PMOS master of 64 units (VBP), VBC diode with a current that RANGE switches too; every group drawn one instance a unit |
| odisyn | `spice/odisyn.spice` | top level joining the three analog blocks |
| odisyn_model | `rtl/odisyn_model.sv` | real-number model of the whole DAC for Icarus Verilog, fed from the transistors by the model bench |
| flow | `flow/` | OpenROAD flow of odisyn_logic for the ihp-sg13g2 platform, its constraints and its sign-off timing (`doc/notes/logic-flow.md`) |

The unit source is 2.5u/4.5u. At the low range, where its gm/ID is highest, it gives sigma(I)/I of 0.899% at tt_1v20_27c and 0.945% at ss_1v14_0c against bounds of 0.91% and 1.0%, and its VDSAT at the high range is 0.22 V at ss_1v14_0c against 0.24 V (`python3 sizing/unit.py`, from the tables of `python3 sizing/tables.py`). A Monte Carlo of 2,000 arrays with that unit puts the 99th percentile of max abs INL at 0.47 LSB at tt and 0.50 LSB at ss, low range (`python3 sizing/montecarlo.py`).

The retiming latch comes in two sizes, odisyn_latch for cells 0 to 2 and odisyn_latch_large, with drivers, data stacks and enable inverter three to four times wider, for cell 3 and the unary cells. Loaded with each cell's own switch and gate line, the switch gates of the 19 cells move between 229 and 274 ps after CLK falls at ss_1v14_0c, a spread of 45 ps against 50 ps. The latches close at most 57 ps after CLK rises at ff_1v26_85c (77 ps at ss_1v14_0c), against the logic's 222 ps from CLK to its output bridge (`signoff sim signoff/odisyn.toml latch --corner CORNER` at commit 95e1f4b, as recorded in `doc/notes/latch.md`, and `benches/logic_cosim.sp` through `make test`). The gates cross at 0.22 V or lower, so both switches conduct during a change.

INL and DNL are taken on I+ minus I- with an endpoint fit, in the LSB of the endpoint swing divided by 510 (`tools/linearity.py`). The design review and its findings are in `doc/design_review.rst`, and the design failures met on the way in `doc/notes/`.
