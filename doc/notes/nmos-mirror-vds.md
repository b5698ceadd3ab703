# NMOS mirror error from unmatched drain voltages

The first bias generator mirrored IREF through plain 2u/2u NMOS units. Its operating point at code 255 gave a full scale of 419 uA at tt_1v20_27c, high range, 9.5% above 382.5 uA, and a high-to-low ratio of 3.93.

Cause: the reference diode sat at VDS = VGS = 0.38 V while the mirror outputs sat at VBP, 0.60 V at the high range and 0.74 V at the low range. With an Early voltage near 2 V for the 2u/2u unit, the absolute error and the range-to-range difference both follow the drain voltage.

Fix: the mirror is cascoded. Each NMOS unit has a cascode of the same current density whose gate is the reference's cascode diode, so every mirror drain sits at the reference's VGS whatever VBP does. The units moved to 8u/2u in weak inversion (VGS near 0.30 V), which leaves the output cascode about 0.15 V of VDS under VBP at ss_1v14_0c, high range. The same operating point then gave 386 uA (+0.9%) and a ratio of 3.99. fsratio later gave 3.994, 3.992 and 3.989 at tt_1v20_27c, ss_1v14_0c and ff_1v26_85c (`signoff sim signoff/odisyn.toml fsratio --corner CORNER`).
