odisyn static linearity, every code in a DC sweep

* The latches are left out. Their regenerative loop and the kit inverters' gain both stop
* the DC sweep at every code, and statically a latch only pulls each switch gate to a rail,
* so B sources drive each gate from the code through the on-resistance of the driver that holds it.

.include $ROOT/spice/odisyn.spice
.include $ROOT/benches/environment.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/static_dac.inc

.include $ROOT/benches/code_sweep.inc
.end
