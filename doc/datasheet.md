# odisyn datasheet

odisyn is an 8-bit signed-weight current DAC for the synapses of an analog multiply-accumulate tile, in IHP SG13G2. Each code steers a fixed current of 255 LSB between the excitatory column line (IOUTP) and the inhibitory one (IOUTN), so that I+ minus I- equals (2 code - 255) LSB. RANGE selects one of two full scales in a 1:4 ratio. Nothing is trimmed, and every error figure below is untrimmed and taken on I+ minus I-.

The array is segmented 4+4. Fifteen unary cells of 16 LSB follow a 2+2 row-column thermometer of CODE[7:4], and four binary cells of 1, 2, 4 and 8 LSB follow CODE[3:0]. Every cell is a group of PMOS unit sources of 2.5 um by 4.5 um under one cascode and a differential PMOS switch pair. The units are sized by the INL-yield bound, so that the array meets its linearity without trim over mismatch.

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
| VDD | supply | 1.14 to 1.26 V, one supply for every block |
| VSS | supply | ground |
| CLK | input | update clock, 50 MHz, 50% duty |
| RST_N | input | asynchronous reset, active low; the register clears and the latches turn transparent, so every cell steers to IOUTN |
| CODE[7:0] | input | unsigned weight code, sampled on the rising edge of CLK |
| RANGE | input | 1 for the high range, 0 for the low range; static, not synchronised |
| IREF | input | 10 uA reference current, sunk from a source at VDD |
| IOUTP | output | I+, into the excitatory column line |
| IOUTN | output | I-, into the inhibitory column line |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.14 | 1.20 | 1.26 | V |
| Temperature | 0 | 27 | 85 | C |
| Reference current IREF | | 10 | | uA |
| Reference source resistance | | 50 | | MOhm |
| Update rate | | | 50 | MS/s |
| Load on each output | | 1 kOhm in parallel with 1 pF | | |
| Output voltage | 0 | | 0.38 | V |

The corners of the characterisation are tt_1v20_27c (typical process, 1.20 V, 27 C), ss_1v14_0c (slow, 1.14 V, 0 C, worst-case passives) and ff_1v26_85c (fast, 1.26 V, 85 C, best-case passives). The column loads are ideal elements of the same value at every corner, because the column is outside the IP.

## Timing

CODE is sampled on the rising edge of CLK. The decoded lines reach the retiming latches within the high phase, and the latches pass them to the switches on the falling edge, so the output moves half a cycle after the sampling edge. The same rising edge closes the latches at most 39 ps after CLK rises, while the flow holds the logic's decoded lines to move no earlier than 200 ps after it, so a latch never takes the next code.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| CLK frequency | | | 50 | 50 | MHz | specification |
| CODE setup time to CLK rising | slow and fast corners, 5% derate | 0.006 | | | ns | flow, routed gates |
| CODE hold time after CLK rising | slow and fast corners, 5% derate | 0.072 | | | ns | flow, routed gates |
| decoded lines, earliest change after CLK rising | fast corner, 5% derate | 0.273 | | | ns | flow, routed gates |
| latch closing after CLK rising | 21 ps at ff_1v26_85c, 39 ps at ss_1v14_0c | | | 39 | ps | latch bench, extracted latch |
| switch gate delay after CLK falling, 19 cells | ss_1v14_0c | 221 | | 312 | ps | latch bench, extracted latch |
| skew of one switch gate edge over the 19 cells, worst of the four edges | ss_1v14_0c (limit 50 ps) | | | 39.4 | ps | latch bench, extracted latch |
| overlap of the two gates of a cell, one falling to the other rising | ss_1v14_0c | 41.9 | | 59.5 | ps | latch bench, extracted latch |
| output start after the sampling edge | ss_1v14_0c, high range | | 10.51 | | ns | settle bench, extracted |
| output within 0.5 LSB after the sampling edge (latency), full-scale step | ss_1v14_0c, high range | | | 19.03 | ns | settle bench, extracted |

The flow figures come from `flow/run.py` (the `flow` bench of the whole sign-off run), which times the routed block in OpenSTA at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell views, which enclose the operating conditions. CODE is constrained to arrive between 0.5 ns and 4.0 ns after CLK rises, and each decoded line is loaded with 10 fF, one latch input and its wiring. The earliest change of a decoded line is the flow's minimum output delay of 200 ps plus its hold slack. The latency figures add the half cycle from the sampling edge to the falling edge (10 ns at 50 MHz) to the delay and the settling time that the settle bench measures from the falling edge. The settling row of the specification (15 ns) counts from that falling edge. The latch figures come from the latch bench of the whole run at ss_1v14_0c and ff_1v26_85c.

RST_N clears the register and opens the latches whatever CLK does. Every switch gate reaches its code 0 level 0.37 ns (ss_1v14_0c) and 0.21 ns (ff_1v26_85c) after RST_N falls with CLK held high (`make resetlatch` on the design of commit fddb908, extracted blocks). RANGE is static. After it changes, the full scale is within 0.5 LSB of its final value after 1 us.

## Electrical characteristics

Each figure names its source: the real-number model, the schematic, or the extracted layout (C-only extraction of the drawn core, latch and bias, with the routed logic's kit cells and the benches' kit inverters as the kit's schematics). Unless its row says otherwise, a figure comes from the bench named in the last column in the whole sign-off run `signoff run signoff/odisyn.toml` of `.ci/run` on a clean clone of commit 0342a47, with five mismatch samples a corner on the linearity rows and three on the model row. The 30-sample rows come from `make mismatch`, and the noise from the command in its section, both on the design of commit fddb908.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| resolution | | | 8 | | bit | design |
| LSB | RANGE = 1, RANGE = 0 | | 1.5, 0.375 | | uA | design |
| full scale, I+ minus I- at code 255 | RANGE = 1, every corner | 380.3 | 383.9 | 388.3 | uA | extracted, ramp |
| full scale | RANGE = 0, every corner | 95.26 | 96.12 | 97.34 | uA | extracted, ramp |
| full-scale error against 382.5 uA and 95.6 uA | both ranges, every corner (limit 3%) | | | 1.79 | % | extracted, ramp |
| full-scale ratio, high to low | every corner (limits 3.92 and 4.08) | 3.989 | 3.994 | 3.994 | | extracted, fsratio |
| wrong codes of a ramp through the logic | both ranges, every corner (limit 0) | | 0 | | codes | extracted, ramp |
| INL, low range | every corner, 5 samples each (limit 0.75 LSB) | | | 0.373 | LSB | extracted, linearity |
| DNL, high range | every corner, 5 samples each (limit 0.5 LSB) | | | 0.157 | LSB | extracted, linearity |
| INL, low range, 30 samples | every corner, seeds 10001 to 10030 (`make mismatch`) | | 0.248 (mean at tt) | 0.513 | LSB | extracted, linearity |
| DNL, high range, 30 samples | every corner, seeds 10001 to 10030 (`make mismatch`) | | 0.099 (mean at tt) | 0.210 | LSB | extracted, linearity |
| settling to 0.5 LSB after the CLK falling edge, full-scale step | ss_1v14_0c, high range (limit 15 ns) | | | 9.03 | ns | extracted, settle |
| output time constant | ss_1v14_0c, high range | | 1.231 | | ns | extracted, settle |
| switching delay, CLK falling edge to 2% of the step | ss_1v14_0c, high range | | 0.509 | | ns | extracted, settle |
| common-node dip of the MSB cell during the step | ss_1v14_0c, high range | | 79 | | mV | extracted, settle |
| glitch impulse at the major carry, 127 to 128 and back, each direction | tt_1v20_27c and ss_1v14_0c, both ranges (limit 2 LSB ns) | | | 0.535 | LSB ns | extracted, glitch |
| full-scale error 1 us after a range change | ss_1v14_0c, either direction (limit 0.5 LSB) | | | below 0.025 | LSB | extracted, rangestep |
| VDD drop from the pin to a unit source, full scale | every corner, high range | | | 0.170 | mV | drawn wiring with the schematic core, supply |
| spread of that drop over the 255 unit sources | every corner, high range | | | 0.064 | mV | drawn wiring with the schematic core, supply |
| output wiring drop from the pin to a switch drain, full scale | every corner, high range | | | 0.73 | mV | drawn wiring with the schematic core, supply |
| supply power | tt_1v20_27c, high range, 50 MS/s, codes 0 and 255 in turn (limit 1.3 mW) | | 0.794 | | mW | extracted blocks and routed logic gates, power |
| unit output conductance | tt_1v20_27c, high range, low range | | 0.133 to 0.141, 0.014 to 0.016 | | nS | extracted, model |
| output noise density at 1 MHz, code 255 | every corner, high range, low range | | 62.0, 19.2 | | pA/sqrt(Hz) | extracted, noise, an estimate |
| output noise, 1 kHz to 25 MHz, code 255 | every corner, high range, low range | | 131.9, 42.7 | 134.6, 42.9 | nA rms | extracted, noise, an estimate |
| model INL against the transistors, same seed | tt_1v20_27c, both ranges, 3 samples each (limit 0.1 LSB) | | | 0.0041 | LSB | model and extracted, model |
| INL yield, max abs INL at or below 0.5 LSB | tt_1v20_27c, high range, 200 model arrays (stretch, at least 99%) | | 100 | | % | model, modelyield |
| INL yield of the same bound, analytic | unit sigma(I)/I 0.527% | | 99.70 | | % | model, modelyield |
| failures of the logic testbench | both ranges (limit 0) | | 0 | | | model and RTL, logic |
| unknown outputs after reset before any clock | RTL and routed gates (limit 0) | | 0 | | | RTL and routed gates, reset |
| setup and hold slack of the routed logic | slow and fast corners, 5% derate (limit 0) | 8.511, 0.073 | | | ns | routed gates, flow |
| routing and DRC violations of the routed logic | (limit 0) | | 0 | | | routed layout, flow |

The range change reads 1.9e-4 LSB, below the simulator's resolution on the full scale (a relative tolerance of 1e-4, 0.025 LSB), so it is given as a bound. The supply rows leave the C-only extraction aside and solve the drawn wiring as resistors, with the kit's high-resistance set and the metals' temperature coefficients, with every unit source and switch drain of the schematic core on its node.

The full scale and the ratio of the table are judged without mismatch. Over mismatch the bias moves every cell together, which the endpoint fit of INL takes out but the full scale keeps. Ten mismatch samples a corner (`signoff sim signoff/odisyn.toml fsratio --corner tt_1v20_27c,ss_1v14_0c,ff_1v26_85c --samples 10` on the design of commit fddb908, extracted blocks) gave:

| Corner | Full scale, high range | Full scale, low range | Ratio |
|---|---|---|---|
| tt_1v20_27c | 377.1 to 390.0 uA | 95.12 to 97.88 uA | 3.961 to 4.019 |
| ss_1v14_0c | 373.0 to 386.9 uA | 94.18 to 97.17 uA | 3.957 to 4.019 |
| ff_1v26_85c | 382.6 to 393.5 uA | 96.49 to 98.82 uA | 3.962 to 4.011 |

The sigma of the high-range full scale is 0.89% and that of the ratio 0.020, over 50 samples at tt_1v20_27c on the schematic core.

### Linearity

INL and DNL are taken with an endpoint fit, in the LSB of the endpoint swing divided by 510, because I+ minus I- moves 2 LSB a code. The plot gives the worst of 30 extracted mismatch samples at each range and corner, seed 10030 at ss_1v14_0c in both (`make mismatch` on the design of commit fddb908, seeds 10001 to 10030, which the sign-off never draws).

![INL and DNL of the worst extracted sample](datasheet_linearity.png)

### Settling

The full-scale step from code 0 to 255 at ss_1v14_0c, high range, on the extracted blocks (the settle bench of the whole sign-off run) is plotted around the falling CLK edge that moves the switches. The gate charge first kicks the output the wrong way for about 0.3 ns. The step then settles with a single time constant of 1.23 ns.

![Full-scale step](datasheet_settle.png)

### Range change

RANGE falls at 1 us and rises at 6 us, with code 255 held, at ss_1v14_0c on the extracted blocks (the rangestep bench of the whole sign-off run). VBP is the gate line of the unit sources.

![Range change](datasheet_range.png)

## Power by block

The power bench runs the whole DAC at tt_1v20_27c, high range, with codes 0 and 255 in turn at 50 MS/s, so that every cell switches every cycle, and averages the supply current over four periods of that pattern, 160 ns from 140 ns on, which read the same as fifty periods within 0.0003 mW. The register and decoder are the flow's routed gate netlist in the kit's transistor cells, on a supply of their own. The array's share is the current that leaves through IOUTP and IOUTN, and the rest goes to the bias generator (with the 10 uA reference), the 19 latches and their switch drivers (the power bench of the whole sign-off run).

| Block | Power | Share |
|---|---|---|
| source array, 255 units | 0.461 mW | 58% |
| bias generator, latches and switch drivers | 0.279 mW | 35% |
| register and decoder, 62 routed cells | 0.054 mW | 7% |
| odisyn, total (limit 1.3 mW) | 0.794 mW | |

The 19 latches alone take 133 uW at tt_1v20_27c with every line toggling every cycle, 7.2 uW for the latch of a unary cell (latch bench, schematic latch, `doc/notes/latch.md`).

## Noise

ngspice has no periodic noise analysis, so the output noise is an estimate from `.noise` with the DAC held at code 255, not the noise of the clocked circuit. The loads are noiseless in this analysis, and the 50 MOhm source resistance of the reference is included. The figures are the current noise into IOUTP (`signoff sim signoff/odisyn.toml noise --corner tt_1v20_27c,ss_1v14_0c,ff_1v26_85c --at range_high=0,1 --samples 0` on the design of commit fddb908, extracted blocks).

| Corner | Density at 1 MHz, high range | 1 kHz to 25 MHz, high range | Density at 1 MHz, low range | 1 kHz to 25 MHz, low range |
|---|---|---|---|---|
| tt_1v20_27c | 62.0 pA/sqrt(Hz) | 131.9 nA rms | 19.2 pA/sqrt(Hz) | 42.7 nA rms |
| ss_1v14_0c | 61.9 pA/sqrt(Hz) | 134.6 nA rms | 19.2 pA/sqrt(Hz) | 42.9 nA rms |
| ff_1v26_85c | 61.7 pA/sqrt(Hz) | 126.8 nA rms | 19.1 pA/sqrt(Hz) | 42.3 nA rms |

In the band up to half the update rate, the estimate is 0.09 LSB rms at the high range and 0.11 LSB rms at the low range.

## Area

| Block | Area | Source |
|---|---|---|
| odisyn_core, drawn | 16,988 um2 (153.9 um by 110.4 um) | `layout/odisyn_core.py`, the core_area row of the whole run |
| odisyn_bias, drawn | 13,352 um2 (156.0 um by 85.6 um) | `layout/odisyn_bias.py`, `signoff/odisyn_bias.toml` |
| odisyn_latch, drawn | 105.0 um2 (20.2 um by 5.2 um) a latch, 1,996 um2 for the column of 19 | `layout/odisyn_latch.py`, `signoff/odisyn_latch.toml` |
| odisyn_logic, routed | 855 um2 of cells in a core of 5,988 um2, on a die of 114.8 um by 114.8 um | `flow/run.py` |

The blocks are drawn apart, and no total is given until the macro joins them. The logic is placed at 10% utilisation, because the stock power grid of the flow needs a wider core than a denser placement gives (`doc/notes/logic-flow.md`).

## Real-number model

`rtl/odisyn_model.sv` models the whole DAC for system simulation in Icarus Verilog. It holds the register and decoder (`odisyn_logic` itself), the retiming latches, and the 19 cells with a current I0 and an output conductance G each, at each range. A cell steered to an output gives I0 - G V into it, and V is the current times the 1 kOhm load, so each output carries

I = sum(I0) / (1 + R sum(G))

over the cells steered to it. Both outputs move toward that value one switching delay after the latches open, with a single time constant. The delay (0.508 ns) and the time constant (1.203 ns) are those of the settle bench on the first drawn core at ss_1v14_0c, typed in as constants, while the settle bench now reads 0.509 ns and 1.231 ns. The unit output conductance (0.133 to 0.141 nS at the high range and 0.014 to 0.016 nS at the low range) is that of the model bench at tt_1v20_27c.

| Parameter | Name in the model | Default | Set by |
|---|---|---|---|
| cell current at 0 V, per range | current[RANGE][cell] | weight times 1.5 uA or 0.375 uA | the model bench, from the transistors |
| cell output conductance, per range | conductance[RANGE][cell] | weight times the unit conductance | the model bench, from the transistors |
| output time constant | TAU_NS | 1.203 | settle bench |
| switching delay after the CLK falling edge | DELAY_NS | 0.508 | settle bench |
| update step | STEP_NS | 0.05 | |

The model bench (`benches/model.py agreement`) runs one ngspice sweep of the extracted bias and core at the sample's seed. From it, it takes each cell's current from codes 1, 2, 4, 8 and 16 k, the unit output conductance from the full-scale current with the load in place and shorted, and the transistors' INL. It then runs the model on those parameters and prints the largest INL difference at any code. In the whole sign-off run the largest difference was 0.0041 LSB at the low range and 0.0018 LSB at the high range, over three samples each at tt_1v20_27c, against the transistors' own INL of 0.190 to 0.354 LSB and 0.114 to 0.198 LSB.

The yield bench (`benches/model.py yield`) measures the unit's gm/ID on a replica unit at the corner's bias and the output conductance in one ngspice run, computes the unit's sigma(I)/I from the kit's four mismatch terms, and draws 200 model arrays from it at the high range. At tt_1v20_27c the replica's gm/ID is 7.47, which gives a unit sigma(I)/I of 0.527%. All 200 arrays have a max abs INL at or below 0.5 LSB, with a median of 0.147 LSB and a 99th percentile of 0.280 LSB. The INL-yield bound, read backwards for the same unit sigma (a limit of 0.25 unit steps against 16 times the unit sigma), gives 99.70%, so the bound is conservative, as it was when the unit was sized.

![INL of 200 model arrays, high range](datasheet_yield.png)

## Layout

Each analog block is drawn by a short gdstk script from the kit's PCells and has its own configuration, which ends in SIGNOFF PASS with zero errors in the kit's KLayout DRC deck, an LVS match and one row on the block alone. The kit's antenna deck finds no result on any of them (`make antenna`). Every bench of the whole run simulates their C-only extraction.

The core (`layout/odisyn_core.py`, `signoff/odisyn_core.toml`) fills a 16 by 16 common-centroid grid with the 255 units and a spare inside a ring of dummies, with each unary cell split into four groups of four mirrored about both centre lines, and its supply is a mesh of Metal4 straps, Metal5 lines and a TopMetal1 frame.

![The drawn core](odisyn_core_layout.png)

The latch (`layout/odisyn_latch.py`, `signoff/odisyn_latch.toml`) is drawn once at the 5.2 um pitch of the core's switch strips, so that the 19 latches stack in a column beside them with SWP and SWN on the side that faces the core.

![The drawn latch](odisyn_latch_layout.png)

The bias (`layout/odisyn_bias.py`, `signoff/odisyn_bias.toml`) is drawn from the table that writes its netlist. Its 61 NMOS mirror units and their cascodes fill a common-centroid grid in which every group is made of pairs of tiles mirrored through the centre, so no linear gradient moves the 12:5 or 48:12 ratio, and its 64-unit PMOS master sits in a block of its own inside a ring of dummies. A 1% gradient across the mirror array moves the ratios by 0.047% at most, against 0.44% for the groups laid row by row (`make gradient`).

![The drawn bias](odisyn_bias_layout.png)

The plots of this datasheet are written by `make datasheet-plots` (`tools/datasheet_plots.py`) from the folders of the whole sign-off run and of `make mismatch` (`make datasheet-plots`, here with `--runs` on the whole run of commit fddb908).
