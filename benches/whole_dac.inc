* whole DAC with its logic: clock, reset, register and decoder, latches, bias and array;
* the deck drives CODE0 to CODE7

.include $ROOT/spice/odisyn.spice
.include $ROOT/spice/odisyn_logic_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* range, static, through 1 kOhm
VRANGE RANGEIN 0 {range_high * vdd}
RRANGE RANGEIN RANGE 1k

* clock, 50 MHz, rising at 10 ns + k 20 ns, through 100 Ohm
VCLK CLKIN 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK CLKIN CLK 100

* reset released at 45 ns, so the first code is sampled at 50 ns
VRST RSTIN 0 PWL(0 0 45n 0 45.1n {vdd})
RRST RSTIN RST_N 1k

XLOGIC CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 VDD 0 odisyn_logic_cosim
XDUT IOUTP IOUTN IREF RANGE CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 VDD 0 odisyn
