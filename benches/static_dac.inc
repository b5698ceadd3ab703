* bias and core with the switch gates held by the code on node CODE, for DC sweeps

* range, static, through 1 kOhm
VRANGE RANGEIN 0 {range_high * vdd}
RRANGE RANGEIN RANGE 1k

VCODE CODE 0 0
XBIAS IREF RANGE VBP VBC VDD 0 odisyn_bias
XCORE IOUTP IOUTN VBP VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VDD 0 odisyn_core
