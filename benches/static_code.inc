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

BP0 SWP0 0 V = {vdd} * (1 - v(ON0))
BN0 SWN0 0 V = {vdd} * v(ON0)
BP1 SWP1 0 V = {vdd} * (1 - v(ON1))
BN1 SWN1 0 V = {vdd} * v(ON1)
BP2 SWP2 0 V = {vdd} * (1 - v(ON2))
BN2 SWN2 0 V = {vdd} * v(ON2)
BP3 SWP3 0 V = {vdd} * (1 - v(ON3))
BN3 SWN3 0 V = {vdd} * v(ON3)
BP4 SWP4 0 V = {vdd} * (1 - v(ON4))
BN4 SWN4 0 V = {vdd} * v(ON4)
BP5 SWP5 0 V = {vdd} * (1 - v(ON5))
BN5 SWN5 0 V = {vdd} * v(ON5)
BP6 SWP6 0 V = {vdd} * (1 - v(ON6))
BN6 SWN6 0 V = {vdd} * v(ON6)
BP7 SWP7 0 V = {vdd} * (1 - v(ON7))
BN7 SWN7 0 V = {vdd} * v(ON7)
BP8 SWP8 0 V = {vdd} * (1 - v(ON8))
BN8 SWN8 0 V = {vdd} * v(ON8)
BP9 SWP9 0 V = {vdd} * (1 - v(ON9))
BN9 SWN9 0 V = {vdd} * v(ON9)
BP10 SWP10 0 V = {vdd} * (1 - v(ON10))
BN10 SWN10 0 V = {vdd} * v(ON10)
BP11 SWP11 0 V = {vdd} * (1 - v(ON11))
BN11 SWN11 0 V = {vdd} * v(ON11)
BP12 SWP12 0 V = {vdd} * (1 - v(ON12))
BN12 SWN12 0 V = {vdd} * v(ON12)
BP13 SWP13 0 V = {vdd} * (1 - v(ON13))
BN13 SWN13 0 V = {vdd} * v(ON13)
BP14 SWP14 0 V = {vdd} * (1 - v(ON14))
BN14 SWN14 0 V = {vdd} * v(ON14)
BP15 SWP15 0 V = {vdd} * (1 - v(ON15))
BN15 SWN15 0 V = {vdd} * v(ON15)
BP16 SWP16 0 V = {vdd} * (1 - v(ON16))
BN16 SWN16 0 V = {vdd} * v(ON16)
BP17 SWP17 0 V = {vdd} * (1 - v(ON17))
BN17 SWN17 0 V = {vdd} * v(ON17)
BP18 SWP18 0 V = {vdd} * (1 - v(ON18))
BN18 SWN18 0 V = {vdd} * v(ON18)
