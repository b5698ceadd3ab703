# Common-node dip during a full-scale step

The settle bench at ss_1v14_0c, high range, prints the common node of the MSB cell (C18) while its switches change over. In `signoff run signoff/odisyn.toml` it dipped 88 mV below its held level and rose 6.5 mV above it. The plan's budget is a dip of at most 50 mV. Settling is met all the same (9.0 ns against 15 ns), so no row misses.

Cause: the latch drives the switch gates rail to rail with their crossing near 0.2 V, so for about 100 ps both switches are fully on and share the cell's 24 uA. Each then needs less VSG than one switch alone, and the falling gate also couples charge onto the common node through the turning-on switch's gate-source capacitance.

Not fixed yet. The cures are a crossing nearer the switches' threshold below the common node (about 0.2 V under 0.6 V leaves little overlap to spare at ss), or reduced-swing gate drive. Either changes the latch and is to be judged on the settle bench at every corner. The budget stays open in the design review.

The waveform of the same run, written out once with `wrdata` from a copy of the deck and not kept, shows the dip as a spike of about 100 ps at the gate crossing, followed by a sag of 20 mV that recovers over 3 ns as IOUTP and IOUTN move. It also shows I+ minus I- kicked about 120 uA the wrong way for about 0.3 ns at either step. That is the charge of the switch gates, swinging rail to rail, coupled into the outputs through their gate-drain capacitance (about 0.1 pC into the 1 pF load). Reduced-swing gate drive would shrink both.
