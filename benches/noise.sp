odisyn output noise at code 255, an estimate from .noise

* ngspice has no periodic noise analysis, so this is the noise of the DAC held at code 255,
* not of the clocked circuit; it holds the 50 MOhm source resistance of the reference.
* The latches are left out, as in the linearity bench, and B sources drive each switch gate
* from the code through the on-resistance of the latch driver that holds it.

.include $ROOT/spice/odisyn.spice
.include $ROOT/benches/environment.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/static_dac.inc

* a source of its own for .noise, which needs an input; the output is all that is read
VNOISE NOISEIN 0 DC 0 AC 1
RNOISE NOISEIN 0 1k noisy=0

.control
alter vcode dc = 255
noise v(ioutp) vnoise dec 20 1k 10g
setplot noise1

* I+ noise from the voltage on the 1 kOhm and 1 pF load
let impedance = 1k / sqrt(1 + (2 * pi * frequency * 1k * 1p) ^ 2)
let current = onoise_spectrum / impedance
let index = vector(length(frequency))
let density_1mhz = current[vecmax((frequency le 1.001meg) * index)]
let density_10khz = current[vecmax((frequency le 10.01k) * index)]
let power = current * current
let in_band = power * (frequency le 25meg)
let integral = integ(in_band)
let total = sqrt(integral[length(integral) - 1])
let density_pa = density_1mhz * 1e12
let flicker_pa = density_10khz * 1e12
let total_na = total * 1e9
echo "noise_density_1mhz_pa = $&density_pa"
echo "noise_density_10khz_pa = $&flicker_pa"
echo "noise_1khz_25mhz_na = $&total_na"
.endc
.end
