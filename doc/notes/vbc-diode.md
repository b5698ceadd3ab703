# Cascode bias too low

The first cascode bias was a 0.5u/4u PMOS diode carrying 4 uA at the low range and 16 uA at the high range. Its operating point put VBC between 0.01 V and 0.2 V, so every cascode sat in triode (VSD 35 to 50 mV at ss_1v14_0c, high range) and the unit took the whole headroom.

Cause: the diode's W/L was far too small for its current, so its VSG (0.9 to 1.1 V) exceeded the cascode's VSG plus the unit's VSD by several hundred mV.

Fix: the diode is 8u/4u and carries 8 uA at the low range and 16 uA at the high range. Its current swings only 2:1 between ranges, because the unit's VDSAT moves only from 0.14 V to 0.22 V while the current moves 4:1. A sweep of the diode width from 4u to 10u at ss_1v14_0c, ss at 85 C, tt_1v20_27c and ff_1v26_85c, both ranges, left at least 57 mV over VDSAT on both the MSB unit and its cascode at 8u. The headroom bench then printed, at ss_1v14_0c with two mismatch samples (`make headroom`):

| Range | Unit VSD - VDSAT | Cascode VSD - VDSAT | Switch VSD - VDSAT | Common node | Output |
|---|---|---|---|---|---|
| high | 74 to 76 mV | 108 to 111 mV | 112 to 119 mV | 0.617 V | 0.370 to 0.377 V |
| low | 102 to 103 mV | 236 to 238 mV | 347 to 348 mV | 0.554 V | 0.093 V |

The common node is 17 mV above the plan's 0.60 V budget at the high range with switches of 1u/0.13u per LSB (0.5u per LSB gave 0.65 V). The switch stays saturated with 112 mV to spare, so the budget line is left open rather than widening the switches further, which would load the latches.
