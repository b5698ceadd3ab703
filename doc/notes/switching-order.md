# Placement and switching order of the core

The 255 units and the spare of odisyn_core fill a 16 by 16 grid. Each unary cell, 4 to 18, is four groups of four units, one group in each quadrant, mirrored about both centre lines. Cell 0 and the spare sit on one diagonal of the centre four and two units of cell 3 on the other. Cell 1 is a pair of units mirrored through the centre, cell 2 is one unit in each quadrant, mirrored about both centre lines, and cell 3 holds the other pair of cell 1's quadrant position and one more mirrored set of four besides its two centre units. Every cell but cell 0 thus has its centroid at the centre of the grid, and cell 0 lies half a pitch off it. No grid row holds units of more than six cells, since a row has six Metal2 tracks.

When each unit's error is taken against the mean of the 255 active units, the INL at a code is twice the summed error of the units on IOUTP, and the DNL of a step is twice the change of that sum. A major carry turns the four binary cells off and one unary cell on, so its DNL is twice the difference between the unary cell's error and the binary cells' summed error. The carries depend on how the units are grouped, not on the switching order, while the INL depends on both.

## Gradient shapes

Each shape moves the unit current by 1% over its reach, with the units at their drawn pitch of 6.0 um by 5.2 um. INL and DNL are taken on I+ minus I- with an endpoint fit.

| Shape | Change of unit current |
|---|---|
| linear along x, along y | 1% from edge to edge |
| linear, worst direction | the worst of 72 directions, 5 degrees apart, 1% from edge to edge in each |
| bowl | quadratic in the distance from the centre, 1% at the corner units |
| bow along x, along y | quadratic along one axis, 1% at the edge units |
| saddle | x squared minus y squared, +1% at the left and right edges and -1% at the bottom and top |
| supply drop | gm/ID times the VDD drop at the unit's source, from the drawn wiring with every unit at 1.5 uA, scaled to 1% from end to end, with the gm/ID of 7.44 /V that the sizing tables give the 2.5u/4.5u unit at 1.5 uA and tt_1v20_27c |

The supply drop of each placement comes from its own drawing. As drawn it is at most 0.148 mV and moves the unit current by 0.038% from end to end, which gives 0.0005 LSB of INL and DNL on the drawn placement.

## Figures

`python3 layout/gradient.py` prints the drawn and the row-by-row placement. The earlier placement, commit 1e54a2b, is printed by `git show 1e54a2b:layout/placement.py > build/placement_1e54a2b.py` followed by `python3 layout/gradient.py build/placement_1e54a2b.py`, with the wiring of the present drawing for its supply drop. All figures are in LSB.

| Shape | Earlier INL | Earlier DNL | Drawn INL | Drawn DNL | Row by row INL | Row by row DNL |
|---|---|---|---|---|---|---|
| linear along x | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.0417 | 0.0740 |
| linear along y | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.6770 | 0.3087 |
| linear, worst direction | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.6770 | 0.3087 |
| bowl | 0.1610 | 0.2427 | 0.0288 | 0.0286 | 0.2283 | 0.1237 |
| bow along x | 0.3599 | 0.1966 | 0.0281 | 0.0237 | 0.0348 | 0.0386 |
| bow along y | 0.3585 | 0.3042 | 0.0328 | 0.0350 | 0.5447 | 0.3049 |
| saddle | 0.6144 | 0.2901 | 0.0242 | 0.0313 | 0.5561 | 0.3186 |
| supply drop | 0.0806 | 0.1042 | 0.0147 | 0.0146 | 0.5584 | 0.2459 |
| worst | 0.6144 | 0.3042 | 0.0328 | 0.0350 | 0.6770 | 0.3186 |

The earlier placement kept cells 0 to 3 and the spare together in the centre 4 by 4 and made all but one of the unary groups a row of four units. Under the bowl the binary cells all sat at its bottom, so each major carry stepped by 0.16 to 0.24 LSB, more than the row-by-row placement's 0.12 LSB. A group along one row does not average a bow along y, so the one-axis bows and the saddle gave up to 0.61 LSB of INL. The earlier and the drawn placement both cancel every linear gradient, and the 0.0007 LSB left comes from cell 0, half a pitch off the centre.

## Search

`layout/placement.py` searches the placement on every build, in about 3 s, under the six geometric shapes. It is deterministic, with the annealing's seed fixed.

1. The binary cells are tried at every choice of cell 1's quadrant position and pair, cell 3's whole quadrant position and cell 2's quadrant position. The choice kept has the lowest INL and DNL that the binary cells would cause with exact unary cells. Cell 3 takes the two centre units, which lie furthest below the mean under the bowl and the bows, and makes up for them with units further out.
2. The other 60 quadrant positions are grouped in fours by 10,000 random swaps under the Metropolis rule. The cost is the summed square of each group's error less the binary cells' summed error, with a heavy penalty on each cell over six in a row.
3. The order is built step by step, each step taking the group that keeps the INL lowest.
4. Swaps of two quadrant positions' cells, binary ones included, of two steps of the order, and of cell 1's pair for the other pair of its position are then kept while they lower the list of every INL and DNL level, sorted largest first, and leave every row within six cells.

The supply drop is not part of the search, because its drops are solved on the drawing, which needs the placement first. It is checked by the table, where it stays under the geometric shapes.

## Limit

The worst figure, 0.035 LSB of DNL under the bow along y, is set by the six tracks of a row. The eight units of a quadrant's outermost row can belong to at most six cells, so two unary cells take two of them each. Such a cell's four quadrant positions hold at least 2 x 7.5^2 + 2 x 0.5^2 = 113 row pitches squared of y squared, against 85 for an average cell, which puts its error 0.020 of a unit current above the mean under the bow along y. Its carry steps by twice that, less the binary cells' summed error.
