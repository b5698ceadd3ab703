# Static linearity sweep did not converge

The first linearity bench stepped the code through the latches, held transparent, in a DC sweep of one code a point. Every point fell back to gmin stepping and took 2 to 5 s, so the 256 points ran past the bench's time limit (`signoff sim signoff/odisyn.toml linearity --corner tt_1v20_27c` stopped after 3 minutes on every sample). Kit inverters in place of the latches, and a sweep in tenths of a code, did not help.

Cause: each code change moves a switch gate by the whole supply in one step, and the latches' cross-coupled stages (and the gain of a kit inverter) fold the DC solution. The kit's MOS model has no voltage limiting, so Newton's method does not reach the new state from the old one.

Fix: the linearity and fsratio benches drive the switch gates straight from the code, and each gate moves linearly to its next rail between integer codes, so a sweep in tenths of a code has no jump. Statically a latch only pulls each gate to a rail, so the figure is the same. The sweep takes about 20 s for 2,560 points. The latches are exercised by the ramp, settle, power, rangestep and resetlatch benches.
