# Design checks

The headroom and resetlatch benches back no row. They are run by `make headroom` (two mismatch samples a corner, both ranges, with the schematic's device names) and `make resetlatch`, and their printed figures are recorded here. The latch timing bench is recorded in latch.md.

## Headroom at code 255

Margins are VSD minus VDSAT of the MSB cell's last unit (XU254), its cascode (XC18) and its IOUTP switch (XP18), as the kit's model reports VDSAT. The unit sigma is the spread of the 255 unit currents of one sample.

| Corner | Range | Unit margin | Cascode margin | Switch margin | Common node | Output | Unit sigma |
|---|---|---|---|---|---|---|---|
| ss_1v14_0c | high | 74 to 76 mV | 108 to 111 mV | 112 to 119 mV | 0.617 V | 0.370 to 0.377 V | 0.53 to 0.58% |
| ss_1v14_0c | low | 102 to 103 mV | 236 to 238 mV | 347 to 348 mV | 0.554 V | 0.093 V | 0.91 to 1.00% |
| tt_1v20_27c | high | 103 to 105 mV | 181 to 184 mV | 28 to 34 mV | 0.552 V | 0.374 to 0.381 V | 0.50 to 0.55% |
| tt_1v20_27c | low | 126 to 127 mV | 324 to 326 mV | 258 to 259 mV | 0.482 V | 0.094 V | 0.86 to 0.95% |
| ff_1v26_85c | high | 140 to 142 mV | 234 to 237 mV | -80 to -76 mV | 0.476 V | 0.380 to 0.386 V | 0.46 to 0.50% |
| ff_1v26_85c | low | 157 to 158 mV | 403 to 405 mV | 139 mV | 0.389 V | 0.096 V | 0.77 to 0.85% |

The unit and the cascode keep at least 74 mV over VDSAT everywhere, against the plan's goal of 50 mV. The switch leaves saturation at ff_1v26_85c, high range, with 0.38 V on its output, because its gate goes to 0 V and the fast corner's low threshold puts the common node only 0.09 V above the output. The cascode above it stays saturated, so the cell's current and its output resistance hold. inl_low and dnl_high are met at that corner. The crossings of the specification's ranges (slow and hot, fast and hot at low supply) were swept for the bias and core before the benches existed, with the result in vbc-diode.md, and have not been run on this bench.

## Reset with the clock held high

The latches hold code 255 with CLK high and RST_N is pulled low. The bench drives the 19 decoded lines to code 0 12 ns before RST_N falls, so its figures time the latches alone: the register, decoder and rotation do not act in it. reset_ns runs from RST_N falling through half VDD to the last of the 19 cells having its SWP above and its SWN below half VDD. The power-up run starts from zero node voltages with RST_N low and CLK high and counts the cells whose gates are not within 10% of their code-0 rails 2 ns later.

| Corner | reset_ns | Cells not at code 0 after power-up, 2 ns | Pin current below 1 LSB |
|---|---|---|---|
| ss_1v14_0c | 0.39 ns | 0 | 4.9 ns |
| ff_1v26_85c | 0.23 ns | 0 | 4.8 ns |

The latches alone meet the 2 ns of the design review's case. Through the whole path, where the decoded lines reach code 0 only once the register's clear has passed the decoder and rotation, the case misses 2 ns at ss_1v14_0c. The current at the IOUTP pin takes longer to fall below 1 LSB because it also discharges the core's own output capacitance (the switch drains and the wiring estimate) as the 1 kOhm and 1 pF load pulls IOUTP down with its 1 ns time constant. The steered current itself has moved once the gates have.
