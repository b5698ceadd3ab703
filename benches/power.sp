odisyn supply power, codes 0 and 255 alternating at 50 MS/s

* whole DAC: the register and decoder are the flow's routed gates in the kit's transistor cells
* (make flow), with the latches, switch drivers, bias and array

.include $ROOT/spice/odisyn.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/flow/odisyn_logic_gates.spice
.include $ROOT/benches/environment.inc
.include $ROOT/benches/clock_reset.inc

* 0 and 255 in turn from 60 ns, averaged over four periods from 140 ns
VCODE CODEALL 0 PULSE(0 {vdd} 60n 100p 100p 19.9n 40n)
RC0 CODEALL CODE0 1k
RC1 CODEALL CODE1 1k
RC2 CODEALL CODE2 1k
RC3 CODEALL CODE3 1k
RC4 CODEALL CODE4 1k
RC5 CODEALL CODE5 1k
RC6 CODEALL CODE6 1k
RC7 CODEALL CODE7 1k

* the logic's own supply, so that its share can be read
VDDLOGIC VDDLOGIC 0 {vdd}
XLOGIC CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 VDDLOGIC 0 odisyn_logic_gates
XDUT IOUTP IOUTN IREF RANGE CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 VDD 0 odisyn

* trtol 14, twice the default, reads power_mw 0.07% higher than 7 and saves a sixth of the run (doc/notes/logic-flow.md)
.option method=gear reltol=1e-3 klu trtol=14
.control
save i(vdd) v(vdd) i(vddlogic) i(vmp) i(vmn)

* four periods of the pattern read the same power as fifty within 0.0003 mW (doc/notes/bench-cpu.md)
tran 50p 300n 0 1n
let supply_current = i(vdd) + i(vddlogic)
meas tran supply_avg avg supply_current from=140n to=300n
meas tran logic_avg avg i(vddlogic) from=140n to=300n
let array_current = i(vmp) + i(vmn)
meas tran array_avg avg array_current from=140n to=300n
let power = -supply_avg * v(vdd)[0] * 1e3
let logic = -logic_avg * v(vdd)[0] * 1e3
let array = array_avg * v(vdd)[0] * 1e3
let rest = power - logic - array
echo "power_mw = $&power"

* by block: register and decoder, the array's output current, and the bias, latches and drivers
echo "logic_mw = $&logic"
echo "array_mw = $&array"
echo "bias_latches_mw = $&rest"
.endc
.end
