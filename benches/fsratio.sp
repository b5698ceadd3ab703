odisyn full scale at both ranges

* no latches here, because a latch's loop stops the DC sweep. B sources drive each switch
* gate from the code through the on-resistance of the latch driver that holds it.
.include $ROOT/spice/odisyn.spice
.include $ROOT/benches/environment.inc
.include $ROOT/benches/static_code.inc

* range from SELECT, static, through 1 kOhm
VSELECT SELECT 0 0
BRANGE RANGEIN 0 V = {vdd} * v(SELECT)
RRANGE RANGEIN RANGE 1k

VCODE CODE 0 0
XBIAS IREF RANGE VBP VBC VDD 0 odisyn_bias
XCORE IOUTP IOUTN VBP VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VDD 0 odisyn_core

.control
dc vcode 0 255 255 vselect 0 1 1
let d = i(vmp) - i(vmn)
let low = (d[1] - d[0]) / 2
let high = (d[3] - d[2]) / 2
let ratio = high / low
let low_ua = low * 1e6
let high_ua = high * 1e6
echo "full_scale_low_ua = $&low_ua"
echo "full_scale_high_ua = $&high_ua"
echo "ratio = $&ratio"
.endc
.end
