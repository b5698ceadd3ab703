odisyn static linearity, every code in a DC sweep

* The latches are left out. Their regenerative loop and the kit inverters' gain both stop
* the DC sweep at every code, and statically a latch only pulls each switch gate to a rail,
* so the code drives each gate to its rail through the on-resistance of the driver that holds it.

.include $ROOT/spice/odisyn.spice
.include $ROOT/benches/environment.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/static_dac.inc

.control
dc vcode 0 255 0.1
let ip = i(vmp)
let in = i(vmn)
let code = 0
while code < 256
  let plus = ip[code * 10]
  let minus = in[code * 10]
  echo "$&code $&plus $&minus" >> linearity.txt
  let code = code + 1
end
.endc
.end
