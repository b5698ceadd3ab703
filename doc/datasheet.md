# odisyn datasheet

odisyn is an 8-bit signed-weight current DAC for the synapses of an analog multiply-accumulate tile, in IHP SG13G2. Each code steers a fixed current of 255 LSB between the excitatory column line (IOUTP) and the inhibitory one (IOUTN), so that I+ minus I- equals (2 code - 255) LSB. RANGE selects one of two full scales in a 1:4 ratio. Nothing is trimmed, and every error figure below is untrimmed and taken on I+ minus I-.

The array is segmented 4+4. Fifteen unary cells of 16 LSB follow a 2+2 row-column thermometer of CODE[7:4], and four binary cells of 1, 2, 4 and 8 LSB follow CODE[3:0]. Every cell is a group of PMOS unit sources of 2.5 um by 4.5 um under one cascode and a differential PMOS switch pair. The units are sized by the INL-yield bound, so that the array meets its linearity without trim over mismatch.

```
 CODE[7:0] ->| input    |  D[18:0]  | 19 make-     | SWP, SWN  | odisyn_core            |-> IOUTP
 CLK ------->| register | --------> | before-break | --------> | 255 unit PMOS sources, |-> IOUTN
 RST_N ----->| + 2+2    |           | latches, open|           | 19 cascodes,           |
 DEM ------->| decoder, |           | while CLK or |           | 19 switch pairs        |
             | rotation |           | RST_N is low |           +------------------------+
             +----------+
 IREF 10 uA ->| odisyn_bias: cascoded NMOS mirror 48:12 by RANGE, PMOS master, VBC diode |-> VBP, VBC
 RANGE ------>+--------------------------------------------------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V, for the bias generator and the source array |
| DVDD | supply | the same supply for the 19 latches and the logic, joined to VDD outside the macro, so that their switching current stays out of the array's VDD wiring |
| VSS | supply | ground, one for every block |
| CLK | input | update clock, 50 MHz, 50% duty |
| RST_N | input | asynchronous reset, active low; the register clears and the latches turn transparent, so every cell steers to IOUTN |
| CODE[7:0] | input | unsigned weight code, sampled on the rising edge of CLK |
| RANGE | input | 1 for the high range, 0 for the low range; static, not synchronised |
| DEM | input | 1 rotates the 15 unary cells by data-weighted averaging (DEM mode), 0 gives the plain thermometer; static, not synchronised |
| IREF | input | 10 uA reference current, sunk from a source at VDD |
| IOUTP | output | I+, into the excitatory column line |
| IOUTN | output | I-, into the inhibitory column line |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD and DVDD | 1.14 | 1.20 | 1.26 | V |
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
| CODE and DEM setup time to CLK rising | slow and fast corners, 5% derate | 0.565 | | | ns | flow, routed gates |
| CODE and DEM hold time after CLK rising | slow and fast corners, 5% derate | 0.199 | | | ns | flow, routed gates |
| decoded lines, earliest change after CLK rising | fast corner, 5% derate | 0.276 | | | ns | flow, routed gates |
| latch closing after CLK rising | 21 ps at ff_1v26_85c, 39 ps at ss_1v14_0c | | | 39 | ps | latch bench, extracted latch |
| switch gate delay after CLK falling, 19 cells | ss_1v14_0c | 221 | | 312 | ps | latch bench, extracted latch |
| skew of one switch gate edge over the 19 cells, worst of the four edges | ss_1v14_0c (limit 50 ps) | | | 39.4 | ps | latch bench, extracted latch |
| overlap of the two gates of a cell, one falling to the other rising | ss_1v14_0c | 41.9 | | 59.5 | ps | latch bench, extracted latch |
| output start after the sampling edge | ss_1v14_0c, high range | | 10.51 | | ns | settle bench, extracted |
| output within 0.5 LSB after the sampling edge (latency), full-scale step | ss_1v14_0c, high range | | | 19.03 | ns | settle bench, extracted |

The flow figures come from `flow/run.py` (the `flow` bench of the whole sign-off run), which times the routed block in OpenSTA at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell views, which enclose the operating conditions. CODE and DEM are constrained to arrive between 0.5 ns and 4.0 ns after CLK rises, and each decoded line is loaded with 10 fF, one latch input and its wiring. The earliest change of a decoded line is the flow's minimum output delay of 200 ps plus its hold slack. The latency figures add the half cycle from the sampling edge to the falling edge (10 ns at 50 MHz) to the delay and the settling time that the settle bench measures from the falling edge. The settling row of the specification (15 ns) counts from that falling edge. The latch figures come from the latch bench of the whole run at ss_1v14_0c and ff_1v26_85c.

RST_N clears the register and opens the latches whatever CLK does. With CLK held high, the latches open 0.37 ns (ss_1v14_0c) and 0.21 ns (ff_1v26_85c) after RST_N falls, timed with the decoded lines already at code 0 (`make resetlatch` on the design of commit fddb908, extracted blocks). The switch gates then follow the decoded lines, which reach code 0 only once the register's clear has passed the decoder and rotation, so the switches reach code 0 later than this and the output passes through intermediate codes on the way. RANGE is static. After it changes, the full scale is within 0.5 LSB of its final value after 1 us.

## Electrical characteristics

Each figure names its source: the real-number model, the schematic, or the extracted layout (C-only extraction of the drawn core, latch and bias, with the routed logic's kit cells and the benches' kit inverters as the kit's schematics). Unless its row says otherwise, a figure comes from the bench named in the last column in the whole sign-off run `signoff run signoff/odisyn.toml` of `.ci/run` on a clean clone of commit 3f7a4b5, with five mismatch samples a corner on the linearity rows, three on the model rows and two on the dem row. The 30-sample rows come from `make mismatch`, and the noise from the command in its section, both on the design of commit fddb908.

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
| supply power | tt_1v20_27c, high range, 50 MS/s, codes 0 and 255 in turn (limit 1.3 mW) | | 0.847 | | mW | extracted blocks and routed logic gates, power |
| supply power, DEM on | tt_1v20_27c, high range, 50 MS/s, code 127 held (limit 1.3 mW) | | 0.787 | | mW | extracted blocks and routed logic gates, power |
| unit output conductance, outputs held at 0 V and 0.38 V | tt_1v20_27c, high range, low range, 3 samples each | | 0.130 to 0.139, 0.0136 to 0.0150 | | nS | extracted, model |
| output noise density at 1 MHz, code 255 | every corner, high range, low range | | 62.0, 19.2 | | pA/sqrt(Hz) | extracted, noise, an estimate |
| output noise, 1 kHz to 25 MHz, code 255 | every corner, high range, low range | | 131.9, 42.7 | 134.6, 42.9 | nA rms | extracted, noise, an estimate |
| model INL against the transistors, same seed | tt_1v20_27c, both ranges, 3 samples each (limit 0.1 LSB) | | | 0.0003 | LSB | model and extracted, model |
| model full-scale error against 382.5 uA and 95.6 uA | tt_1v20_27c, both ranges, 3 samples each (limit 3%) | | | 2.36 | % | model, model |
| model settling time against the transistors' (9.068 ns against 9.028 ns) | ss_1v14_0c, high range (limit 0.5 ns) | | | 0.039 | ns | model and extracted, settle |
| INL yield, max abs INL at or below 0.5 LSB | tt_1v20_27c, high range, 200 model arrays (stretch, at least 99%) | | 100 | | % | model, modelyield |
| INL yield of the same bound, analytic | unit sigma(I)/I 0.527% | | 99.70 | | % | model, modelyield |
| failures of the logic testbench | both ranges, DEM at 0 and 1 (limit 0) | | 0 | | | model and RTL, logic |
| unknown outputs after reset, before any clock and over six codes with DEM at 1 | RTL and routed gates (limit 0) | | 0 | | | RTL and routed gates, reset |
| setup and hold slack of the routed logic | slow and fast corners, 5% derate (limit 0) | 7.073, 0.076 | | | ns | routed gates, flow |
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

## DEM mode

With DEM at 1 the logic rotates the 15 unary cells by data-weighted averaging. A pointer p from 0 to 14 selects the unary cells p, p+1, ..., p+n-1 (mod 15) for a unary count n = CODE[7:4], and after each update p becomes (p + n) mod 15. The binary cells are not rotated. The pointer sits in the register stage with the code, so the latency and the latch timing are those of the plain thermometer. RST_N clears the pointer, and DEM at 0 holds it at 0, which gives the plain thermometer exactly. DEM is static. It may change between updates, and the rotation then starts from the pointer that the last update left.

Over 15 updates of a held code every unary cell is on exactly n times, so the average current carries the mean of the unary cells and none of their mismatch, and the INL of the average is left to the binary cells. For n sharing a factor with 15 the same holds over 15/gcd(n, 15) updates. The figures of this section hold for a column that integrates over a multiple of 15 updates. Each single update still carries the unary mismatch, so the column sees a ripple at 50 MS/s divided by 15/gcd(n, 15) (3.33 MHz for n = 1, 2, 4, 7, 8, 11, 13 and 14, 10 MHz for n = 3, 6, 9 and 12, and 16.7 MHz for n = 5 and 10), of the size of the unary mismatch.

| Parameter | Conditions | DEM at 0 | DEM at 1 | Unit | Source |
|---|---|---|---|---|---|
| max abs INL, 15-update average | every corner, low range, 3 samples each (limit 0.25 LSB with DEM) | 0.171 to 0.373 | 0.058 to 0.152 | LSB | model with the sample's extracted cells, model |
| max abs DNL, 15-update average | every corner, high range, 3 samples each (limit 0.25 LSB with DEM) | 0.087 to 0.157 | 0.038 to 0.091 | LSB | model with the sample's extracted cells, model |
| peak-to-peak ripple of I+ minus I- over 15 updates, worst code | every corner, low range, 3 samples each | | 0.29 to 0.69 | LSB | model, model |
| the same | every corner, high range, 3 samples each | | 0.17 to 0.39 | LSB | model, model |
| largest difference of a DEM level, model fed with the run's cell currents against the transistors | tt_1v20_27c and ss_1v14_0c, low range, 2 samples each (limit 0.1 LSB) | | 0.0013 | LSB | extracted, dem |
| error of code 117 against the endpoint line, plain level and 15-update average | tt_1v20_27c and ss_1v14_0c, low range, 2 samples each | 0.034 to 0.151 | -0.024 to 0.059 | LSB | extracted, dem |
| peak-to-peak ripple of code 117 (n = 7) | the same | | 0.27 to 0.65 | LSB | extracted, dem |
| supply power | tt_1v20_27c, high range, codes 0 and 255 in turn, or 127 held with DEM | 0.847 | 0.787 | mW | extracted blocks and routed logic gates, power |
| glitch area at the major carry, 127 and 128 in turn, worst direction | tt_1v20_27c, high and low range | 0.380, 0.410 | 2.03, 2.08 | LSB ns | extracted, glitch |
| the same | ss_1v14_0c, high and low range | 0.485, 0.535 | 3.14, 3.83 | LSB ns | extracted, glitch |

The figures come from the whole sign-off run of commit 3f7a4b5. The rows dem_inl_low and dem_dnl_high run the model bench at every corner, both ranges, with the cells that it measures on the extracted bias and core of each sample, and hold every code 0 to 255 for 15 updates with DEM at 1. The DEM column of the first two lines is that average, and the plain column is the same model with DEM at 0, whose INL meets the transistors' within 0.0003 LSB. At every sample the average has the lower INL, by 0.059 to 0.30 LSB at the low range. The dem bench runs the whole DAC with its logic and latches in one transient: plain codes that give each cell's current, then code 117 (n = 7) held for 15 updates and code 90 (n = 5) for two periods of 3, with DEM at 1. For code 90 the average and the plain level both lie within 0.055 LSB of the endpoint line, DEM lowers the largest error over the codes, not the error of every code.

The plot gives the sample with the largest plain INL of the DEM rows' runs, ss_1v14_0c, low range, sample 1: the transistors' INL with DEM at 0, the INL of the model's 15-update average with DEM at 1 on the cells measured in the same run, and the ripple of each code over its 15 updates. The ripple is largest for n = 6 to 9 and vanishes at n = 0 and 15.

![INL with and without DEM, and the ripple](datasheet_dem.png)

DEM raises the glitch at a carry that toggles, because 127 and 128 in turn with DEM select disjoint unary cells (p and p + 7), so every update moves all 15 unary cells and the binary ones, 255 units against 31 in the plain carry. The glitch rows of the specification judge the plain carry. A held code with DEM moves up to 2n unary cells each update, and draws less power than the plain pattern of the power row, in which every cell switches every update.

## Power by block

The power bench runs the whole DAC at tt_1v20_27c, high range, with codes 0 and 255 in turn at 50 MS/s, so that every cell switches every cycle, and averages the supply current over four periods of that pattern, 160 ns from 140 ns on, which read the same as fifty periods within 0.0003 mW. The same transient then holds code 127 with DEM at 1, so that every update turns 7 unary cells off and 7 on, and averages over one rotation of 15 updates, 300 ns from 340 ns on. Each unary line is high for 0.464 to 0.469 of that window, against 7/15. The register and decoder are the flow's routed gate netlist in the kit's transistor cells. They and the 19 latches draw from DVDD and the bias generator and the array from VDD, and the supply power is that of both supplies with the reference. The logic's share is read in its own branch of DVDD. The array's share is the current that leaves through IOUTP and IOUTN, and the rest goes to the bias generator (with the 10 uA reference), the 19 latches and their switch drivers (the power bench of the whole sign-off run).

| Block | DEM at 0, codes 0 and 255 in turn | DEM at 1, code 127 held |
|---|---|---|
| source array, 255 units, on VDD | 0.461 mW | 0.461 mW |
| bias generator with the 10 uA reference, on VDD | 0.148 mW | 0.149 mW |
| 19 latches and switch drivers, on DVDD | 0.131 mW | 0.113 mW |
| register, decoder and rotation, 222 routed cells, on DVDD | 0.107 mW | 0.064 mW |
| odisyn, total (limit 1.3 mW) | 0.847 mW | 0.787 mW |

The register, decoder and rotation draw about twice what the register and decoder drew alone (0.054 mW in 62 cells), because the 0 and 255 pattern still passes through the four rotation stages and the pointer's four flip-flops are clocked with the code's eight.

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
| odisyn_logic, routed, with the DEM rotation | 2,578 um2 of 222 cells in a core of 3,585 um2, on a die of 40.32 um by 104.0 um | `flow/run.py` (`make flow`, its `6_report.json`) |
| odisyn_macro, drawn | 47,690 um2 (230.2 um by 207.15 um) | `layout/odisyn_macro.py`, `signoff/odisyn_macro.toml` |

The blocks take 36,529 um2 of the macro's 47,690 um2. The rest is the channel between the bias and the core, the gaps beside the latch column, and the corner east of the bias, which holds only the ground return and RANGE (`doc/notes/macro.md`).

## Macro

odisyn_macro is the integrable macro: the core, the 19 latches, the bias and the routed logic in one GDS (`build/layout/odisyn_macro.gds`, written by `make macro`) with its LEF abstract (`build/layout/odisyn_macro.lef`, which Magic writes from the GDS) and its schematic (`spice/odisyn_macro.spice`). `signoff run signoff/odisyn_macro.toml` finds no error in the kit's KLayout DRC deck, matches the whole macro with the logic's routed gates by LVS, checks the LEF against the layout, and judges one row on the extracted macro. The kit's antenna deck finds no result on it (`make antenna`).

| Figure | Conditions | Limit | Value | Source |
|---|---|---|---|---|
| settling to 0.5 LSB after a full-scale step, from the switching CLK edge | code, clock and reset at the macro's pins through the routed gates, ss_1v14_0c, high range | 15 ns | 9.09 | macro_settle bench, extracted macro |
| CLK arrival skew over the 19 latches | ss_1v14_0c, each edge apart | 10 ps | 0.30 | clockline bench, drawn line and extracted latches |
| CLK latency from the logic's CLK pin to the last latch | ff_1v26_85c | 40 ps | 3.07 | clockline bench, drawn line and extracted latches |

The pins lie on the macro's edges, digital pins on the logic's (east) edge and the analog pins on the array's. Positions are the pin shapes' centres, in um from the core's origin, and the macro spans -10.0 to 220.22 um in x and -101.15 to 106.0 um in y. The loads come from the pins bench on the extracted macro of commit 3f7a4b5 (`signoff sim signoff/odisyn_macro.toml pins --corner C --at range_high=1` at each corner, with RST_N held low so that code 0 is a DC state). The macro's settling and CLK line figures come from its clean-clone run. An input's capacitance is its AC current at 1 MHz, and holds the routing inside the logic, so it differs from pin to pin of CODE. The output capacitance is taken at 0.2 V, with every switch of IOUTP off and every switch of IOUTN on. The compliance is the highest voltage at IOUTN at which the full-scale current stays within 0.5 LSB of its value at 0 V.

| Pin | Direction | Layer | Edge | Position | Load at tt_1v20_27c | Range over the corners |
|---|---|---|---|---|---|---|
| CLK | input | Metal3 | east | 219.72, 47.69 | 85.2 fF | 83.7 to 85.2 fF |
| RST_N | input | Metal3 | east | 219.72, 0.89 | 86.5 fF | 85.5 to 91.9 fF |
| CODE0 to CODE7 | input | Metal3 | east | 219.72, at 10.25, 19.61, 28.97, 38.33, 57.05, 66.41, 75.77, 85.13 | 7.0, 9.9, 10.5, 12.1, 14.1, 6.8, 7.0 and 3.1 fF | within 0.04 fF of tt |
| DEM | input | Metal3 | east | 219.72, 94.49 | 2.5 fF | 2.5 to 2.6 fF |
| RANGE | input | Metal4 | east | 219.72, -101.0 | 28.1 fF | 28.0 to 28.5 fF |
| IREF | input | Metal3 | west | -9.5, -12.0 | 0.508 V at 10 uA | 0.640 V (ss_1v14_0c), 0.329 V (ff_1v26_85c) |
| IOUTP | output | Metal3 | north | 132.81, 105.5 | 199 fF, switches off | 197 to 202 fF |
| IOUTN | output | Metal3 | north | 138.19, 105.5 | 213 fF, switches on | 213 to 215 fF |
| IOUTP, IOUTN | output | | | | compliance 0 to 0.824 V at full scale | 0.790 V (ss_1v14_0c) to 0.838 V (ff_1v26_85c) |
| VDD | supply | TopMetal1 | west | -7.5, 45.0 | bias and array | |
| DVDD | supply | TopMetal1 | east | 219.22, 101.6 | latches and logic; join to VDD outside the macro | |
| VSS | supply | TopMetal1 | east | 219.32, -35.0 | one ground; the analog and digital grounds meet at this pin | |

CLK and RST_N each load 19 latch inputs and the logic. The compliance leaves more than 0.4 V above the 0.38 V that the column may reach.

## Real-number model

`rtl/odisyn_model.sv` models the whole DAC for system simulation in Icarus Verilog. It holds the register, decoder and rotation (`odisyn_logic` itself, with DEM), the retiming latches, and the 19 cells with a current I0 and an output conductance G each, at each range. A cell steered to an output gives I0 - G V into it, and V is the current times the 1 kOhm load, so each output carries

I = sum(I0) / (1 + R sum(G))

over the cells steered to it. Both outputs move toward that value one switching delay after the latches open, with a single time constant. With both at 0, the outputs take their static values at each switching, which is how the model, yield and dem benches run it. No parameter is typed in from another run: every one is set by the bench that compares the model with the transistors.

| Parameter | Name in the model | Default | Set by |
|---|---|---|---|
| cell current at 0 V, per range | current[RANGE][cell] | weight times 1.5 uA or 0.375 uA | the model bench, from the transistors of the sample |
| cell output conductance, per range | conductance[RANGE][cell] | 0 | the model bench, from the transistors of the sample |
| output time constant | TAU_NS | 0 | the settle bench's full-scale step |
| switching delay after the CLK falling edge | DELAY_NS | 0 | the settle bench's full-scale step |
| update step while settling | STEP_NS | 0.05 | |

The model bench (`benches/model.py agreement`) runs one ngspice deck of the extracted bias and core at the sample's seed, so every measurement sees the same mismatch. The deck sweeps every code into the 1 kOhm loads for the transistors' INL, and then shorts the loads and holds both outputs at 0 V and at 0.38 V. Each cell's current comes from the held outputs at codes 1, 2, 4, 8 and 16 k, taken against code 0 on both sides, so that the leakage of the off switches stays out, and its conductance from the fall in that current from 0 V to 0.38 V. The model thus predicts the loaded sweep from measurements that are not that sweep. In the whole sign-off run it met the transistors' INL within 0.00007 LSB at the low range and 0.00031 LSB at the high range, three samples each at tt_1v20_27c, against their own INL of 0.190 to 0.354 LSB and 0.114 to 0.197 LSB. The same run prints the model's own full-scale error against 382.5 uA and 95.6 uA, 0.054% to 2.36% at tt_1v20_27c, where the row model_full_scale judges it. The bias mismatch moves every cell together, and one ff_1v26_85c sample at the low range, which the DEM rows run, reads 3.34% (the full_scale row of the specification judges the nominal circuit at every corner). The circuit fault fault_circuit_model moves one of the 12 always-on mirror units to the switched group, and the model's full-scale error at the low range then reads 6 to 8% (`doc/notes/model-benches.md`).

The settle bench gives the model its time constant and delay from its own full-scale step at ss_1v14_0c, high range: the time constant from the log slope of the tail between 5% and 0.1% of the step (1.240 ns), and the delay from the 2% point less the single pole's own 2% time (0.485 ns). The model, run on the same steps with those values, settles to 0.5 LSB 9.068 ns after the switching edge, against 9.028 ns for the transistors, a difference of 0.039 ns against the 0.5 ns of the row model_settling.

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

The macro (`layout/odisyn_macro.py`, `signoff/odisyn_macro.toml`) places the three blocks and the logic's routed GDS as cells and joins them with straight wires: the latch column beside the core's switch strips, the logic beside the latches with its 19 decoded lines at their pitch, the bias below the core with VBP shielded by VDD along the channel between them, and CLK and RST_N over the logic on TopMetal2 to a spine beside the latches. The latches and the logic draw from DVDD, a net apart from VDD in LVS, and their ground runs on metal of its own to the VSS pin.

![The macro](odisyn_macro_layout.png)

The plots of this datasheet are written by `make datasheet-plots` (`tools/datasheet_plots.py`) from the folders of the whole sign-off run and of `make mismatch` (`make datasheet-plots`, here with `--runs` on a whole sign-off run of the design of commit 9dadd5f, whose figures of the plotted benches equal those of the clean-clone run of commit 3f7a4b5, and `--mismatch` on `make mismatch` of commit fddb908).
