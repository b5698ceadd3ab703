# Placement and switching order of the core

The 255 units and the spare of odisyn_core fill a 16 by 16 grid. Each unary cell, 4 to 18, is four groups of four units, one group in each quadrant, mirrored about both centre lines. Cell 0 and the spare sit on one diagonal of the centre four and two units of cell 3 on the other. Cell 1 is a pair of units mirrored through the centre, cell 2 is one unit in each quadrant, mirrored about both centre lines, and cell 3 holds the other pair of cell 1's quadrant position and one more mirrored set of four besides its two centre units. Every cell but cell 0 thus has its centroid at the centre of the grid, and cell 0 lies half a pitch off it. No grid row holds units of more than six cells, since a row has six Metal2 tracks.

When each unit's error is taken against the mean of the 255 active units, the INL at a code is twice the summed error of the units on IOUTP, and the DNL of a step is twice the change of that sum. A major carry turns the four binary cells off and one unary cell on, so its DNL is twice the difference between the unary cell's error and the binary cells' summed error. The carries depend on how the units are grouped, not on the switching order, while the INL depends on both.

## Gradient shapes

Each shape moves the unit current by 1% over its reach, with the units at their drawn pitch of 6.0 um by 5.2 um. INL and DNL are taken on I+ minus I- with an endpoint fit.

| Shape | Change of unit current |
|---|---|
| linear along x, along y | 1% from edge to edge |
| bowl | quadratic in the distance from the centre, 1% at the corner units |
| bow along x, along y | quadratic along one axis, 1% at the edge units |
| saddle | x squared minus y squared, +1% at the left and right edges and -1% at the bottom and top |
| xy saddle | x times y, +1% at two opposite corners and -1% at the other two |
| bow at 30, 45 and 60 degrees | the bow along x turned anticlockwise by the angle |
| saddle at 15 and 30 degrees | the saddle turned by the angle |
| linear, bow, saddle, worst direction | the worst of 72 directions, 5 degrees apart, each shape of 1% over its reach in each |
| supply drop | gm/ID times the VDD drop at the unit's source, from the drawn wiring with every unit at 1.5 uA, scaled to 1% from end to end, with the gm/ID of 7.44 /V that the sizing tables give the 2.5u/4.5u unit at 1.5 uA and tt_1v20_27c |

The supply drop of each placement comes from its own drawing. As drawn it is at most 0.148 mV and moves the unit current by 0.038% from end to end, which gives 0.0006 LSB of INL and 0.0005 LSB of DNL on the drawn placement.

## Figures

`python3 layout/gradient.py` (`make gradient`) prints the drawn and the row-by-row placement, and marks the shapes that the search never saw. Every quadratic across the array is a sum of the bows along x and y and the xy saddle, so the turned bows and saddles test the search on mixtures of its own shapes, and the worst direction of each is the highest figure of its rows. Any other placement module is printed in place of the drawn one by `python3 layout/gradient.py FILE`, with the wiring of the present drawing for its supply drop. The placement searched without the xy saddle, which is the drawn placement of commit cca7ef5, comes from `python3 layout/gradient.py tests/cases/placement_without_xy.py`. The earlier placement, commit 1e54a2b, comes from `git show 1e54a2b:layout/placement.py > build/placement_1e54a2b.py` followed by `python3 layout/gradient.py build/placement_1e54a2b.py`. All figures are in LSB.

| Shape | Searched | Earlier INL | Earlier DNL | Without xy INL | Without xy DNL | Drawn INL | Drawn DNL | Row by row INL | Row by row DNL |
|---|---|---|---|---|---|---|---|---|---|
| linear along x | yes | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.0417 | 0.0740 |
| linear along y | yes | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.6770 | 0.3087 |
| bowl | yes | 0.1610 | 0.2427 | 0.0288 | 0.0286 | 0.0289 | 0.0269 | 0.2283 | 0.1237 |
| bow along x | yes | 0.3599 | 0.1966 | 0.0281 | 0.0237 | 0.0276 | 0.0308 | 0.0348 | 0.0386 |
| bow along y | yes | 0.3585 | 0.3042 | 0.0328 | 0.0350 | 0.0328 | 0.0350 | 0.5447 | 0.3049 |
| saddle | yes | 0.6144 | 0.2901 | 0.0242 | 0.0313 | 0.0284 | 0.0242 | 0.5561 | 0.3186 |
| xy saddle | yes | 0.0002 | 0.0003 | 0.0210 | 0.0419 | 0.0080 | 0.0157 | 0.0846 | 0.1479 |
| linear, worst direction | no | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.6770 | 0.3087 |
| bow at 30 degrees | no | 0.1320 | 0.1213 | 0.0237 | 0.0199 | 0.0190 | 0.0180 | 0.0897 | 0.0764 |
| bow at 45 degrees | no | 0.0810 | 0.1222 | 0.0223 | 0.0181 | 0.0184 | 0.0157 | 0.1389 | 0.0786 |
| bow at 60 degrees | no | 0.1010 | 0.1412 | 0.0210 | 0.0165 | 0.0194 | 0.0176 | 0.2032 | 0.1189 |
| saddle at 15 degrees | no | 0.3564 | 0.1582 | 0.0273 | 0.0455 | 0.0158 | 0.0202 | 0.3222 | 0.1602 |
| saddle at 30 degrees | no | 0.1657 | 0.0718 | 0.0254 | 0.0468 | 0.0122 | 0.0144 | 0.1817 | 0.1476 |
| bow, worst direction | no | 0.3599 | 0.3042 | 0.0328 | 0.0350 | 0.0328 | 0.0350 | 0.5447 | 0.3049 |
| saddle, worst direction | no | 0.6144 | 0.2901 | 0.0273 | 0.0472 | 0.0284 | 0.0242 | 0.5561 | 0.3186 |
| supply drop | no | 0.0806 | 0.1042 | 0.0147 | 0.0146 | 0.0153 | 0.0143 | 0.5584 | 0.2459 |
| worst of the searched shapes | | 0.6144 | 0.3042 | 0.0328 | 0.0419 | 0.0328 | 0.0350 | 0.6770 | 0.3186 |
| worst of all shapes | | 0.6144 | 0.3042 | 0.0328 | 0.0472 | 0.0328 | 0.0350 | 0.6770 | 0.3186 |

The "Searched" column holds for the drawn placement. The earlier placement was searched under none of these shapes, and the placement without xy under all but the xy saddle.

The earlier placement kept cells 0 to 3 and the spare together in the centre 4 by 4 and made all but one of the unary groups a row of four units. Under the bowl the binary cells all sat at its bottom, so each major carry stepped by 0.16 to 0.24 LSB, more than the row-by-row placement's 0.12 LSB. A group along one row does not average a bow along y, so the one-axis bows and the saddle gave up to 0.61 LSB of INL. The earlier and the drawn placement both cancel every linear gradient, and the 0.0007 LSB left comes from cell 0, half a pitch off the centre.

A unary cell's four mirrored groups cancel the xy saddle, and so does cell 2's. Cells 1 and 3 do not, since cell 1 holds one diagonal pair of a quadrant position and cell 3 the other pair, which take the xy saddle with opposite signs. Searched without it, cell 1 took a pair of the quadrant position (1, 3), 6.5 pitches across and 4.5 pitches up from the centre, which put its current 1.04% of a unit current off under an xy saddle of 1% and cell 3's 1.05% off the other way. The step from code 7 to code 8, and every major carry, then moved by 0.042 LSB. With the xy saddle searched, cell 1 takes a pair of position (5, 3), 2.5 pitches across, and its error falls to 0.40%. The bowl, the bows and the saddle changed by at most 0.007 LSB, and the worst of all shapes is still the bow along y.

## Search

`layout/placement.py` searches the placement on every build, in about 2 s, under the seven searched shapes of the table, which it defines along with the drawn unit pitch. It is deterministic, with the annealing's seed fixed.

1. The binary cells are tried at every choice of cell 1's quadrant position and pair, cell 3's whole quadrant position and cell 2's quadrant position. The choice kept has the lowest INL and DNL that the binary cells would cause with exact unary cells. Cell 3 takes the two centre units, which lie furthest below the mean under the bowl and the bows, and makes up for them with units further out.
2. The other 60 quadrant positions are grouped in fours by 10,000 random swaps under the Metropolis rule. The cost is the summed square of each group's error less the binary cells' summed error, with a heavy penalty on each cell over six in a row.
3. The order is built step by step, each step taking the group that keeps the INL lowest.
4. Swaps of two quadrant positions' cells, binary ones included, of two steps of the order, and of cell 1's pair for the other pair of its position are then kept while they lower the list of every INL and DNL level, sorted largest first, and leave every row within six cells.

The supply drop is not part of the search, because its drops are solved on the drawing, which needs the placement first. It is checked by the table, where it stays under the geometric shapes.

## Limit

The worst figure, 0.035 LSB of DNL under the bow along y, is set by the six tracks of a row. The eight units of a quadrant's outermost row can belong to at most six cells, so two unary cells take two of them each. Such a cell's four quadrant positions hold at least 2 x 7.5^2 + 2 x 0.5^2 = 113 row pitches squared of y squared, against 85 for an average cell, which puts its error 0.020 of a unit current above the mean under the bow along y. Its carry steps by twice that, less the binary cells' summed error.
