* switch gates from the code on node CODE, as the latches drive them: cells 0 to 3 binary,
* 4 to 18 unary thermometer of the upper nibble. SWP is low when the cell steers to IOUTP.
* Between integer codes a gate that turns on falls in the first half of the step and one that
* turns off rises in the second half, make before break as in the latches. The cell's common
* node then stays low, and a DC sweep converges from one whole code to the next.

.func bit(n, weight) = floor(n / weight) - 2 * floor(n / (2 * weight))
.func therm(n, k) = u(floor(n / 16) - k + 0.5)
.func overlap(low, high, x) = low + (high - low) * (high > low ? min(1, 2 * (x - floor(x))) : max(0, 2 * (x - floor(x)) - 1))

BONP0 ONP0 0 V = overlap(bit(floor(v(CODE)), 1), bit(floor(v(CODE)) + 1, 1), v(CODE))
BONN0 ONN0 0 V = overlap(1 - bit(floor(v(CODE)), 1), 1 - bit(floor(v(CODE)) + 1, 1), v(CODE))
BONP1 ONP1 0 V = overlap(bit(floor(v(CODE)), 2), bit(floor(v(CODE)) + 1, 2), v(CODE))
BONN1 ONN1 0 V = overlap(1 - bit(floor(v(CODE)), 2), 1 - bit(floor(v(CODE)) + 1, 2), v(CODE))
BONP2 ONP2 0 V = overlap(bit(floor(v(CODE)), 4), bit(floor(v(CODE)) + 1, 4), v(CODE))
BONN2 ONN2 0 V = overlap(1 - bit(floor(v(CODE)), 4), 1 - bit(floor(v(CODE)) + 1, 4), v(CODE))
BONP3 ONP3 0 V = overlap(bit(floor(v(CODE)), 8), bit(floor(v(CODE)) + 1, 8), v(CODE))
BONN3 ONN3 0 V = overlap(1 - bit(floor(v(CODE)), 8), 1 - bit(floor(v(CODE)) + 1, 8), v(CODE))
BONP4 ONP4 0 V = overlap(therm(floor(v(CODE)), 1), therm(floor(v(CODE)) + 1, 1), v(CODE))
BONN4 ONN4 0 V = overlap(1 - therm(floor(v(CODE)), 1), 1 - therm(floor(v(CODE)) + 1, 1), v(CODE))
BONP5 ONP5 0 V = overlap(therm(floor(v(CODE)), 2), therm(floor(v(CODE)) + 1, 2), v(CODE))
BONN5 ONN5 0 V = overlap(1 - therm(floor(v(CODE)), 2), 1 - therm(floor(v(CODE)) + 1, 2), v(CODE))
BONP6 ONP6 0 V = overlap(therm(floor(v(CODE)), 3), therm(floor(v(CODE)) + 1, 3), v(CODE))
BONN6 ONN6 0 V = overlap(1 - therm(floor(v(CODE)), 3), 1 - therm(floor(v(CODE)) + 1, 3), v(CODE))
BONP7 ONP7 0 V = overlap(therm(floor(v(CODE)), 4), therm(floor(v(CODE)) + 1, 4), v(CODE))
BONN7 ONN7 0 V = overlap(1 - therm(floor(v(CODE)), 4), 1 - therm(floor(v(CODE)) + 1, 4), v(CODE))
BONP8 ONP8 0 V = overlap(therm(floor(v(CODE)), 5), therm(floor(v(CODE)) + 1, 5), v(CODE))
BONN8 ONN8 0 V = overlap(1 - therm(floor(v(CODE)), 5), 1 - therm(floor(v(CODE)) + 1, 5), v(CODE))
BONP9 ONP9 0 V = overlap(therm(floor(v(CODE)), 6), therm(floor(v(CODE)) + 1, 6), v(CODE))
BONN9 ONN9 0 V = overlap(1 - therm(floor(v(CODE)), 6), 1 - therm(floor(v(CODE)) + 1, 6), v(CODE))
BONP10 ONP10 0 V = overlap(therm(floor(v(CODE)), 7), therm(floor(v(CODE)) + 1, 7), v(CODE))
BONN10 ONN10 0 V = overlap(1 - therm(floor(v(CODE)), 7), 1 - therm(floor(v(CODE)) + 1, 7), v(CODE))
BONP11 ONP11 0 V = overlap(therm(floor(v(CODE)), 8), therm(floor(v(CODE)) + 1, 8), v(CODE))
BONN11 ONN11 0 V = overlap(1 - therm(floor(v(CODE)), 8), 1 - therm(floor(v(CODE)) + 1, 8), v(CODE))
BONP12 ONP12 0 V = overlap(therm(floor(v(CODE)), 9), therm(floor(v(CODE)) + 1, 9), v(CODE))
BONN12 ONN12 0 V = overlap(1 - therm(floor(v(CODE)), 9), 1 - therm(floor(v(CODE)) + 1, 9), v(CODE))
BONP13 ONP13 0 V = overlap(therm(floor(v(CODE)), 10), therm(floor(v(CODE)) + 1, 10), v(CODE))
BONN13 ONN13 0 V = overlap(1 - therm(floor(v(CODE)), 10), 1 - therm(floor(v(CODE)) + 1, 10), v(CODE))
BONP14 ONP14 0 V = overlap(therm(floor(v(CODE)), 11), therm(floor(v(CODE)) + 1, 11), v(CODE))
BONN14 ONN14 0 V = overlap(1 - therm(floor(v(CODE)), 11), 1 - therm(floor(v(CODE)) + 1, 11), v(CODE))
BONP15 ONP15 0 V = overlap(therm(floor(v(CODE)), 12), therm(floor(v(CODE)) + 1, 12), v(CODE))
BONN15 ONN15 0 V = overlap(1 - therm(floor(v(CODE)), 12), 1 - therm(floor(v(CODE)) + 1, 12), v(CODE))
BONP16 ONP16 0 V = overlap(therm(floor(v(CODE)), 13), therm(floor(v(CODE)) + 1, 13), v(CODE))
BONN16 ONN16 0 V = overlap(1 - therm(floor(v(CODE)), 13), 1 - therm(floor(v(CODE)) + 1, 13), v(CODE))
BONP17 ONP17 0 V = overlap(therm(floor(v(CODE)), 14), therm(floor(v(CODE)) + 1, 14), v(CODE))
BONN17 ONN17 0 V = overlap(1 - therm(floor(v(CODE)), 14), 1 - therm(floor(v(CODE)) + 1, 14), v(CODE))
BONP18 ONP18 0 V = overlap(therm(floor(v(CODE)), 15), therm(floor(v(CODE)) + 1, 15), v(CODE))
BONN18 ONN18 0 V = overlap(1 - therm(floor(v(CODE)), 15), 1 - therm(floor(v(CODE)) + 1, 15), v(CODE))

* each gate through the on-resistance of the latch driver that holds it, from an operating
* point of XPSP and XNSP at tt_1v20_27c (doc/notes/gate-drive.md)
.param rpullup = 900 rpulldown = 230

BP0 DRIVEP0 0 V = {vdd} * (1 - v(ONP0))
RP0 DRIVEP0 SWP0 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP0))'
BN0 DRIVEN0 0 V = {vdd} * (1 - v(ONN0))
RN0 DRIVEN0 SWN0 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN0))'
BP1 DRIVEP1 0 V = {vdd} * (1 - v(ONP1))
RP1 DRIVEP1 SWP1 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP1))'
BN1 DRIVEN1 0 V = {vdd} * (1 - v(ONN1))
RN1 DRIVEN1 SWN1 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN1))'
BP2 DRIVEP2 0 V = {vdd} * (1 - v(ONP2))
RP2 DRIVEP2 SWP2 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP2))'
BN2 DRIVEN2 0 V = {vdd} * (1 - v(ONN2))
RN2 DRIVEN2 SWN2 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN2))'
BP3 DRIVEP3 0 V = {vdd} * (1 - v(ONP3))
RP3 DRIVEP3 SWP3 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP3))'
BN3 DRIVEN3 0 V = {vdd} * (1 - v(ONN3))
RN3 DRIVEN3 SWN3 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN3))'
BP4 DRIVEP4 0 V = {vdd} * (1 - v(ONP4))
RP4 DRIVEP4 SWP4 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP4))'
BN4 DRIVEN4 0 V = {vdd} * (1 - v(ONN4))
RN4 DRIVEN4 SWN4 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN4))'
BP5 DRIVEP5 0 V = {vdd} * (1 - v(ONP5))
RP5 DRIVEP5 SWP5 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP5))'
BN5 DRIVEN5 0 V = {vdd} * (1 - v(ONN5))
RN5 DRIVEN5 SWN5 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN5))'
BP6 DRIVEP6 0 V = {vdd} * (1 - v(ONP6))
RP6 DRIVEP6 SWP6 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP6))'
BN6 DRIVEN6 0 V = {vdd} * (1 - v(ONN6))
RN6 DRIVEN6 SWN6 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN6))'
BP7 DRIVEP7 0 V = {vdd} * (1 - v(ONP7))
RP7 DRIVEP7 SWP7 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP7))'
BN7 DRIVEN7 0 V = {vdd} * (1 - v(ONN7))
RN7 DRIVEN7 SWN7 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN7))'
BP8 DRIVEP8 0 V = {vdd} * (1 - v(ONP8))
RP8 DRIVEP8 SWP8 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP8))'
BN8 DRIVEN8 0 V = {vdd} * (1 - v(ONN8))
RN8 DRIVEN8 SWN8 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN8))'
BP9 DRIVEP9 0 V = {vdd} * (1 - v(ONP9))
RP9 DRIVEP9 SWP9 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP9))'
BN9 DRIVEN9 0 V = {vdd} * (1 - v(ONN9))
RN9 DRIVEN9 SWN9 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN9))'
BP10 DRIVEP10 0 V = {vdd} * (1 - v(ONP10))
RP10 DRIVEP10 SWP10 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP10))'
BN10 DRIVEN10 0 V = {vdd} * (1 - v(ONN10))
RN10 DRIVEN10 SWN10 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN10))'
BP11 DRIVEP11 0 V = {vdd} * (1 - v(ONP11))
RP11 DRIVEP11 SWP11 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP11))'
BN11 DRIVEN11 0 V = {vdd} * (1 - v(ONN11))
RN11 DRIVEN11 SWN11 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN11))'
BP12 DRIVEP12 0 V = {vdd} * (1 - v(ONP12))
RP12 DRIVEP12 SWP12 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP12))'
BN12 DRIVEN12 0 V = {vdd} * (1 - v(ONN12))
RN12 DRIVEN12 SWN12 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN12))'
BP13 DRIVEP13 0 V = {vdd} * (1 - v(ONP13))
RP13 DRIVEP13 SWP13 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP13))'
BN13 DRIVEN13 0 V = {vdd} * (1 - v(ONN13))
RN13 DRIVEN13 SWN13 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN13))'
BP14 DRIVEP14 0 V = {vdd} * (1 - v(ONP14))
RP14 DRIVEP14 SWP14 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP14))'
BN14 DRIVEN14 0 V = {vdd} * (1 - v(ONN14))
RN14 DRIVEN14 SWN14 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN14))'
BP15 DRIVEP15 0 V = {vdd} * (1 - v(ONP15))
RP15 DRIVEP15 SWP15 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP15))'
BN15 DRIVEN15 0 V = {vdd} * (1 - v(ONN15))
RN15 DRIVEN15 SWN15 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN15))'
BP16 DRIVEP16 0 V = {vdd} * (1 - v(ONP16))
RP16 DRIVEP16 SWP16 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP16))'
BN16 DRIVEN16 0 V = {vdd} * (1 - v(ONN16))
RN16 DRIVEN16 SWN16 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN16))'
BP17 DRIVEP17 0 V = {vdd} * (1 - v(ONP17))
RP17 DRIVEP17 SWP17 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP17))'
BN17 DRIVEN17 0 V = {vdd} * (1 - v(ONN17))
RN17 DRIVEN17 SWN17 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN17))'
BP18 DRIVEP18 0 V = {vdd} * (1 - v(ONP18))
RP18 DRIVEP18 SWP18 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONP18))'
BN18 DRIVEN18 0 V = {vdd} * (1 - v(ONN18))
RN18 DRIVEN18 SWN18 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ONN18))'
