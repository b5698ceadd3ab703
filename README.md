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

Every figure below is from the schematic with estimated wiring loads and junction areas, simulated in ngspice by `signoff run signoff/odisyn.toml` over the corners tt_1v20_27c, ss_1v14_0c and ff_1v26_85c, with five mismatch samples a corner on the linearity rows. No figure is from an extracted layout or from the model yet.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_tt, wrong codes of a ramp through the logic | 0 | 0 at both ranges | tt_1v20_27c |
| function, wrong codes of a ramp through the logic | 0 | 0 at both ranges | every corner |
| full_scale (the project's own row), I+ minus I- at codes 0 and 255 | 3% | 1.8% at most (380.2 to 388.2 uA and 95.2 to 97.3 uA) | every corner |
| inl_low, max abs INL, low range | 0.75 LSB | 0.110 to 0.381 LSB, 15 samples | every corner |
| dnl_high, max abs DNL, high range | 0.5 LSB | 0.059 to 0.124 LSB, 15 samples | every corner |
| fs_ratio, high to low full scale | 3.92 to 4.08 | 3.989 to 3.994 | every corner |
| settling to 0.5 LSB after a full-scale step, high range | 15 ns | 9.0 ns | ss_1v14_0c |
| range_change, full-scale error 1 us after RANGE moves | 0.5 LSB | 3e-6 LSB (0.016 LSB at 0.6 us) | ss_1v14_0c |
| power, high range, 50 MS/s | 1.3 mW | 0.751 mW, without the register and decoder | tt_1v20_27c |

The rows of the real-number model, the logic's bench and reset test, and the logic's flow are not built yet. They and the unbuilt parts (the drawn core, the model, the planted faults) are listed in `signoff/pending` with their reasons, so the sign-off ends in SIGNOFF OPEN.

The ramp at tt_1v20_27c, read at the end of each code's cycle, is plotted below (`make`). Its INL without mismatch stays within 0.002 LSB.

![Ramp at the high range, tt_1v20_27c](doc/ramp_high_tt.png)

The low range is in `doc/ramp_low_tt.png`.

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification against the locked limits in `signoff/odisyn.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

It also needs ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT/ihp-sg13g2`, Verilator (through ngspice's `vlnggen` script), GNU make and Python 3.11 with the packages in `requirements.txt`.

## Building and testing

| Command | Does |
|---|---|
| `make build` | builds the logic's d_cosim library from the SystemVerilog, and writes the core netlist and the sizing tables from their generators |
| `make test` | the project's tests (pytest): the INL/DNL extractor and the logic under d_cosim |
| `make` | the ramp at tt_1v20_27c at both ranges, then `doc/ramp_high_tt.png` and `doc/ramp_low_tt.png` |
| `make sizing` | the unit sizing bound and the Monte Carlo of the array |
| `make headroom`, `make resetlatch` | the design checks that no row uses |
| `.ci/run` | everything above that CI needs, then `signoff run` on each configuration in `signoff/` |

## Design

| Block | File | Contents |
|---|---|---|
| odisyn_logic | `rtl/odisyn_logic.sv` | 8-bit input register and 2+2 row-column thermometer decoder; run in ngspice through d_cosim and Verilator (`rtl/odisyn_logic_cosim.sv`, `spice/odisyn_logic_cosim.spice`) |
| odisyn_latch | `spice/odisyn_latch.spice` | make-before-break retiming latch with its switch drivers, used 19 times |
| odisyn_core | `spice/odisyn_core.spice`, written by `spice/odisyn_core.py` | 255 unit sources as separate instances, 19 cascodes, 19 switch pairs |
| odisyn_bias | `spice/odisyn_bias.spice` | cascoded NMOS mirror from IREF whose ratio 48:12 RANGE switches in the drains, cascoded PMOS master of 64 units (VBP), VBC diode with a current that RANGE switches too |
| odisyn | `spice/odisyn.spice` | top level joining the three analog blocks |

The unit source is 2.5u/4.5u. At the low range, where its gm/ID is highest, it gives sigma(I)/I of 0.899% at tt_1v20_27c and 0.945% at ss_1v14_0c against bounds of 0.91% and 1.0%, and its VDSAT at the high range is 0.22 V at ss_1v14_0c against 0.24 V (`python3 sizing/unit.py`, from the tables of `python3 sizing/tables.py`). A Monte Carlo of 2,000 arrays with that unit puts the 99th percentile of max abs INL at 0.47 LSB at tt and 0.50 LSB at ss, low range (`python3 sizing/montecarlo.py`).

The retiming latch moves its switch gates 233 ps (falling gate) and 271 ps (rising gate) after CLK falls at ss_1v14_0c, with 39 ps of skew, and closes 29 ps after CLK rises at ff_1v26_85c, against the logic's 222 ps from CLK to its output bridge (`benches/latch.sp` at each corner, as recorded in `doc/notes/latch.md`, and `benches/logic_cosim.sp` through `make test`). The gates cross near 0.2 V, so both switches conduct during a change.

INL and DNL are taken on I+ minus I- with an endpoint fit, in the LSB of the endpoint swing divided by 510 (`tools/linearity.py`). The design review and its findings are in `doc/design_review.rst`, and the design failures met on the way in `doc/notes/`.
