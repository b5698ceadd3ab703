# Bias transient after a range change

The waveform of the rangestep bench at ss_1v14_0c, written once with `wrdata` from a copy of the deck and not kept, shows the bias nodes after RANGE moves. The row is met (3e-6 LSB at 1 us, 0.016 LSB at 0.6 us), but the transient is larger than the plan expected.

| Change | I+ minus I- at code 255 | VBP | VBC | Mirror gate NG |
|---|---|---|---|---|
| high to low at 1 us | falls to 95 uA in about 0.15 us, no overshoot | rises 0.50 to 0.63 V | overshoots to 0.51 V, settles at 0.43 V | dips 40 mV, back in about 0.2 us |
| low to high at 6 us | overshoots to about 510 uA, 130 uA over its final value, settles in about 0.3 us | undershoots by 40 mV, settles at 0.50 V | dips to 0.15 V, settles at 0.31 V | jumps 65 mV, back in about 0.1 us |

Cause: the drain switches keep the 36 extra NMOS units off the mirror gate's DC path, as planned, but their drains and cascode sources swing by several hundred mV when RANGE moves. That couples charge into NG through the units' gate-drain capacitance and into the cascode gate line at IREF, which only IREF recharges. The overshoot at low to high follows from NG and VBP being pushed the same way at once.

Not fixed, because no row misses. Bypass capacitance on NG or slower RANGE edges would shrink it, and either must be judged on the rangestep bench at every corner.
