odisyn reset with the clock held high, from code 255

.include $ROOT/spice/odisyn.spice
.include $ROOT/benches/environment.inc

* range, static, through 1 kOhm
VRANGE RANGEIN 0 {range_high * vdd}
RRANGE RANGEIN RANGE 1k

* latches take 255 while CLK is low, CLK rises at 5 ns and stays high, the lines fall to
* code 0 at 8 ns as the cleared register would drive them, and RST_N falls at 20 ns
VDLINE DLINE 0 PWL(0 {vdd} 8n {vdd} 8.1n 0)
RD0 DLINE D0 1k
RD1 DLINE D1 1k
RD2 DLINE D2 1k
RD3 DLINE D3 1k
RD4 DLINE D4 1k
RD5 DLINE D5 1k
RD6 DLINE D6 1k
RD7 DLINE D7 1k
RD8 DLINE D8 1k
RD9 DLINE D9 1k
RD10 DLINE D10 1k
RD11 DLINE D11 1k
RD12 DLINE D12 1k
RD13 DLINE D13 1k
RD14 DLINE D14 1k
RD15 DLINE D15 1k
RD16 DLINE D16 1k
RD17 DLINE D17 1k
RD18 DLINE D18 1k
VCLK CLKIN 0 PWL(0 0 5n 0 5.1n {vdd})
RCLK CLKIN CLK 100
VRST RSTIN 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
RRST RSTIN RST_N 1k

* output current at the pins, before the loads
VPINP PINP IOUTP 0
VPINN PINN IOUTN 0
XDUT PINP PINN IREF RANGE CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 VDD 0 odisyn

.option method=gear reltol=1e-4
.control
save i(vpinp) i(vpinn) v(rst_n) v(vdd)
tran 10p 40n 0 0.1n
let half = 0.5 * v(vdd)[0]
meas tran held find i(vpinp) at=19n
let lsb = held / 255
meas tran reset_edge when v(rst_n)=$&half fall=1
meas tran cleared when i(vpinp)=$&lsb fall=last
let reset_ns = (cleared - reset_edge) * 1e9
echo "reset_ns = $&reset_ns"

* power-up with RST_N low and CLK high, from zero node voltages
alter vrst pwl = [ 0 0 40n 0 ]
alter vclk pwl = [ 0 0 0.1n 1.2 40n 1.2 ]
alter vdline pwl = [ 0 0 40n 0 ]
tran 10p 10n 0 0.1n uic
meas tran start_plus find i(vpinp) at=2n
meas tran start_minus find i(vpinn) at=2n
let start_lsb = (start_plus + start_minus) / 255
let start_plus_lsb = start_plus / start_lsb
let start_minus_lsb = start_minus / start_lsb
echo "uic_plus_lsb = $&start_plus_lsb"
echo "uic_minus_lsb = $&start_minus_lsb"
.endc
.end
