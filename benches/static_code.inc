* switch gates from the code on node CODE, as the latches drive them: cells 0 to 3 binary,
* 4 to 18 unary thermometer of the upper nibble. SWP is low when the cell steers to IOUTP.
* Between integer codes each gate moves linearly to its next level, so a DC sweep in
* tenths of a code never jumps.

.func bit(n, weight) = floor(n / weight) - 2 * floor(n / (2 * weight))
.func therm(n, k) = u(floor(n / 16) - k + 0.5)
.func blend(low, high, x) = low + (high - low) * (x - floor(x))

BON0 ON0 0 V = blend(bit(floor(v(CODE)), 1), bit(floor(v(CODE)) + 1, 1), v(CODE))
BON1 ON1 0 V = blend(bit(floor(v(CODE)), 2), bit(floor(v(CODE)) + 1, 2), v(CODE))
BON2 ON2 0 V = blend(bit(floor(v(CODE)), 4), bit(floor(v(CODE)) + 1, 4), v(CODE))
BON3 ON3 0 V = blend(bit(floor(v(CODE)), 8), bit(floor(v(CODE)) + 1, 8), v(CODE))
BON4 ON4 0 V = blend(therm(floor(v(CODE)), 1), therm(floor(v(CODE)) + 1, 1), v(CODE))
BON5 ON5 0 V = blend(therm(floor(v(CODE)), 2), therm(floor(v(CODE)) + 1, 2), v(CODE))
BON6 ON6 0 V = blend(therm(floor(v(CODE)), 3), therm(floor(v(CODE)) + 1, 3), v(CODE))
BON7 ON7 0 V = blend(therm(floor(v(CODE)), 4), therm(floor(v(CODE)) + 1, 4), v(CODE))
BON8 ON8 0 V = blend(therm(floor(v(CODE)), 5), therm(floor(v(CODE)) + 1, 5), v(CODE))
BON9 ON9 0 V = blend(therm(floor(v(CODE)), 6), therm(floor(v(CODE)) + 1, 6), v(CODE))
BON10 ON10 0 V = blend(therm(floor(v(CODE)), 7), therm(floor(v(CODE)) + 1, 7), v(CODE))
BON11 ON11 0 V = blend(therm(floor(v(CODE)), 8), therm(floor(v(CODE)) + 1, 8), v(CODE))
BON12 ON12 0 V = blend(therm(floor(v(CODE)), 9), therm(floor(v(CODE)) + 1, 9), v(CODE))
BON13 ON13 0 V = blend(therm(floor(v(CODE)), 10), therm(floor(v(CODE)) + 1, 10), v(CODE))
BON14 ON14 0 V = blend(therm(floor(v(CODE)), 11), therm(floor(v(CODE)) + 1, 11), v(CODE))
BON15 ON15 0 V = blend(therm(floor(v(CODE)), 12), therm(floor(v(CODE)) + 1, 12), v(CODE))
BON16 ON16 0 V = blend(therm(floor(v(CODE)), 13), therm(floor(v(CODE)) + 1, 13), v(CODE))
BON17 ON17 0 V = blend(therm(floor(v(CODE)), 14), therm(floor(v(CODE)) + 1, 14), v(CODE))
BON18 ON18 0 V = blend(therm(floor(v(CODE)), 15), therm(floor(v(CODE)) + 1, 15), v(CODE))

* each gate through the on-resistance of the latch driver that holds it, from an operating
* point of XPSP and XNSP at tt_1v20_27c (doc/notes/gate-drive.md)
.param rpullup = 900 rpulldown = 230

BP0 DRIVEP0 0 V = {vdd} * (1 - v(ON0))
RP0 DRIVEP0 SWP0 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON0))'
BN0 DRIVEN0 0 V = {vdd} * v(ON0)
RN0 DRIVEN0 SWN0 R = 'rpulldown + (rpullup - rpulldown) * v(ON0)'
BP1 DRIVEP1 0 V = {vdd} * (1 - v(ON1))
RP1 DRIVEP1 SWP1 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON1))'
BN1 DRIVEN1 0 V = {vdd} * v(ON1)
RN1 DRIVEN1 SWN1 R = 'rpulldown + (rpullup - rpulldown) * v(ON1)'
BP2 DRIVEP2 0 V = {vdd} * (1 - v(ON2))
RP2 DRIVEP2 SWP2 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON2))'
BN2 DRIVEN2 0 V = {vdd} * v(ON2)
RN2 DRIVEN2 SWN2 R = 'rpulldown + (rpullup - rpulldown) * v(ON2)'
BP3 DRIVEP3 0 V = {vdd} * (1 - v(ON3))
RP3 DRIVEP3 SWP3 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON3))'
BN3 DRIVEN3 0 V = {vdd} * v(ON3)
RN3 DRIVEN3 SWN3 R = 'rpulldown + (rpullup - rpulldown) * v(ON3)'
BP4 DRIVEP4 0 V = {vdd} * (1 - v(ON4))
RP4 DRIVEP4 SWP4 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON4))'
BN4 DRIVEN4 0 V = {vdd} * v(ON4)
RN4 DRIVEN4 SWN4 R = 'rpulldown + (rpullup - rpulldown) * v(ON4)'
BP5 DRIVEP5 0 V = {vdd} * (1 - v(ON5))
RP5 DRIVEP5 SWP5 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON5))'
BN5 DRIVEN5 0 V = {vdd} * v(ON5)
RN5 DRIVEN5 SWN5 R = 'rpulldown + (rpullup - rpulldown) * v(ON5)'
BP6 DRIVEP6 0 V = {vdd} * (1 - v(ON6))
RP6 DRIVEP6 SWP6 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON6))'
BN6 DRIVEN6 0 V = {vdd} * v(ON6)
RN6 DRIVEN6 SWN6 R = 'rpulldown + (rpullup - rpulldown) * v(ON6)'
BP7 DRIVEP7 0 V = {vdd} * (1 - v(ON7))
RP7 DRIVEP7 SWP7 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON7))'
BN7 DRIVEN7 0 V = {vdd} * v(ON7)
RN7 DRIVEN7 SWN7 R = 'rpulldown + (rpullup - rpulldown) * v(ON7)'
BP8 DRIVEP8 0 V = {vdd} * (1 - v(ON8))
RP8 DRIVEP8 SWP8 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON8))'
BN8 DRIVEN8 0 V = {vdd} * v(ON8)
RN8 DRIVEN8 SWN8 R = 'rpulldown + (rpullup - rpulldown) * v(ON8)'
BP9 DRIVEP9 0 V = {vdd} * (1 - v(ON9))
RP9 DRIVEP9 SWP9 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON9))'
BN9 DRIVEN9 0 V = {vdd} * v(ON9)
RN9 DRIVEN9 SWN9 R = 'rpulldown + (rpullup - rpulldown) * v(ON9)'
BP10 DRIVEP10 0 V = {vdd} * (1 - v(ON10))
RP10 DRIVEP10 SWP10 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON10))'
BN10 DRIVEN10 0 V = {vdd} * v(ON10)
RN10 DRIVEN10 SWN10 R = 'rpulldown + (rpullup - rpulldown) * v(ON10)'
BP11 DRIVEP11 0 V = {vdd} * (1 - v(ON11))
RP11 DRIVEP11 SWP11 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON11))'
BN11 DRIVEN11 0 V = {vdd} * v(ON11)
RN11 DRIVEN11 SWN11 R = 'rpulldown + (rpullup - rpulldown) * v(ON11)'
BP12 DRIVEP12 0 V = {vdd} * (1 - v(ON12))
RP12 DRIVEP12 SWP12 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON12))'
BN12 DRIVEN12 0 V = {vdd} * v(ON12)
RN12 DRIVEN12 SWN12 R = 'rpulldown + (rpullup - rpulldown) * v(ON12)'
BP13 DRIVEP13 0 V = {vdd} * (1 - v(ON13))
RP13 DRIVEP13 SWP13 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON13))'
BN13 DRIVEN13 0 V = {vdd} * v(ON13)
RN13 DRIVEN13 SWN13 R = 'rpulldown + (rpullup - rpulldown) * v(ON13)'
BP14 DRIVEP14 0 V = {vdd} * (1 - v(ON14))
RP14 DRIVEP14 SWP14 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON14))'
BN14 DRIVEN14 0 V = {vdd} * v(ON14)
RN14 DRIVEN14 SWN14 R = 'rpulldown + (rpullup - rpulldown) * v(ON14)'
BP15 DRIVEP15 0 V = {vdd} * (1 - v(ON15))
RP15 DRIVEP15 SWP15 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON15))'
BN15 DRIVEN15 0 V = {vdd} * v(ON15)
RN15 DRIVEN15 SWN15 R = 'rpulldown + (rpullup - rpulldown) * v(ON15)'
BP16 DRIVEP16 0 V = {vdd} * (1 - v(ON16))
RP16 DRIVEP16 SWP16 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON16))'
BN16 DRIVEN16 0 V = {vdd} * v(ON16)
RN16 DRIVEN16 SWN16 R = 'rpulldown + (rpullup - rpulldown) * v(ON16)'
BP17 DRIVEP17 0 V = {vdd} * (1 - v(ON17))
RP17 DRIVEP17 SWP17 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON17))'
BN17 DRIVEN17 0 V = {vdd} * v(ON17)
RN17 DRIVEN17 SWN17 R = 'rpulldown + (rpullup - rpulldown) * v(ON17)'
BP18 DRIVEP18 0 V = {vdd} * (1 - v(ON18))
RP18 DRIVEP18 SWP18 R = 'rpulldown + (rpullup - rpulldown) * (1 - v(ON18))'
BN18 DRIVEN18 0 V = {vdd} * v(ON18)
RN18 DRIVEN18 SWN18 R = 'rpulldown + (rpullup - rpulldown) * v(ON18)'
