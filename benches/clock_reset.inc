* range, clock and reset of the whole DAC

* range, static, through 1 kOhm
VRANGE RANGEIN 0 {range_high * vdd}
RRANGE RANGEIN RANGE 1k

* clock, 50 MHz, rising at 10 ns + k 20 ns, through 100 Ohm
VCLK CLKIN 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK CLKIN CLK 100

* reset released at 45 ns, so the first code is sampled at 50 ns
VRST RSTIN 0 PWL(0 0 45n 0 45.1n {vdd})
RRST RSTIN RST_N 1k
