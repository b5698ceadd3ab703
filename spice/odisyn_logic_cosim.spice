.subckt odisyn_logic_cosim CLK DEM RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 VDD VSS

* input bridges
a_inputs
+ [%vd(DEM VSS) %vd(RST_N VSS) %vd(CLK VSS)
+ %vd(CODE7 VSS) %vd(CODE6 VSS) %vd(CODE5 VSS) %vd(CODE4 VSS)
+ %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS)]
+ [logic_dem logic_rst_n logic_clk
+ logic_code7 logic_code6 logic_code5 logic_code4
+ logic_code3 logic_code2 logic_code1 logic_code0]
+ odisyn_logic_inputs
.model odisyn_logic_inputs adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
+ rise_delay=1p fall_delay=1p

* register and decoder
* CLK reaches the register 1 ps after the first time point past in_high, and
* d_cosim starts every D line moving at its bridge 200 ps later, the minimum
* CLK-to-D that the logic flow holds. A retiming latch closes at most 100 ps
* after CLK rises, so it never takes the new code. The 100 ps bridge edge and
* the inverter pair add their own delay before D crosses half of VDD. Keep the
* time step near 20 ps on the clock edge, because a longer step delays the
* register clock by up to one step.
* ngspice lowers the case of string parameters, so the library path is written
* out on the model line with $ROOT, which signoff replaces with the project
* root. Use one instance a deck, because the library keeps its output state in
* static storage that every instance shares.
a_logic
+ [logic_dem logic_rst_n logic_clk
+ logic_code7 logic_code6 logic_code5 logic_code4
+ logic_code3 logic_code2 logic_code1 logic_code0]
+ [logic_d18 logic_d17 logic_d16 logic_d15 logic_d14 logic_d13 logic_d12
+ logic_d11 logic_d10 logic_d9 logic_d8 logic_d7 logic_d6 logic_d5 logic_d4
+ logic_d3 logic_d2 logic_d1 logic_d0]
+ odisyn_logic_core
.model odisyn_logic_core d_cosim delay=200p
+ simulation="$ROOT/build/logic/odisyn_logic_cosim.so"

* output bridges
a_outputs
+ [logic_d0 logic_d1 logic_d2 logic_d3 logic_d4 logic_d5 logic_d6 logic_d7
+ logic_d8 logic_d9 logic_d10 logic_d11 logic_d12 logic_d13 logic_d14
+ logic_d15 logic_d16 logic_d17 logic_d18]
+ [%vd(bridge_d0 VSS) %vd(bridge_d1 VSS) %vd(bridge_d2 VSS) %vd(bridge_d3 VSS)
+ %vd(bridge_d4 VSS) %vd(bridge_d5 VSS) %vd(bridge_d6 VSS) %vd(bridge_d7 VSS)
+ %vd(bridge_d8 VSS) %vd(bridge_d9 VSS) %vd(bridge_d10 VSS) %vd(bridge_d11 VSS)
+ %vd(bridge_d12 VSS) %vd(bridge_d13 VSS) %vd(bridge_d14 VSS) %vd(bridge_d15 VSS)
+ %vd(bridge_d16 VSS) %vd(bridge_d17 VSS) %vd(bridge_d18 VSS)]
+ odisyn_logic_outputs
.model odisyn_logic_outputs dac_bridge out_low=0 out_high={vdd}
+ t_rise=100p t_fall=100p

* kit drivers
x_d0_first inverted_d0 bridge_d0 VDD VSS sg13g2_inv_1
x_d0_second D0 inverted_d0 VDD VSS sg13g2_inv_1
x_d1_first inverted_d1 bridge_d1 VDD VSS sg13g2_inv_1
x_d1_second D1 inverted_d1 VDD VSS sg13g2_inv_1
x_d2_first inverted_d2 bridge_d2 VDD VSS sg13g2_inv_1
x_d2_second D2 inverted_d2 VDD VSS sg13g2_inv_1
x_d3_first inverted_d3 bridge_d3 VDD VSS sg13g2_inv_1
x_d3_second D3 inverted_d3 VDD VSS sg13g2_inv_1
x_d4_first inverted_d4 bridge_d4 VDD VSS sg13g2_inv_1
x_d4_second D4 inverted_d4 VDD VSS sg13g2_inv_1
x_d5_first inverted_d5 bridge_d5 VDD VSS sg13g2_inv_1
x_d5_second D5 inverted_d5 VDD VSS sg13g2_inv_1
x_d6_first inverted_d6 bridge_d6 VDD VSS sg13g2_inv_1
x_d6_second D6 inverted_d6 VDD VSS sg13g2_inv_1
x_d7_first inverted_d7 bridge_d7 VDD VSS sg13g2_inv_1
x_d7_second D7 inverted_d7 VDD VSS sg13g2_inv_1
x_d8_first inverted_d8 bridge_d8 VDD VSS sg13g2_inv_1
x_d8_second D8 inverted_d8 VDD VSS sg13g2_inv_1
x_d9_first inverted_d9 bridge_d9 VDD VSS sg13g2_inv_1
x_d9_second D9 inverted_d9 VDD VSS sg13g2_inv_1
x_d10_first inverted_d10 bridge_d10 VDD VSS sg13g2_inv_1
x_d10_second D10 inverted_d10 VDD VSS sg13g2_inv_1
x_d11_first inverted_d11 bridge_d11 VDD VSS sg13g2_inv_1
x_d11_second D11 inverted_d11 VDD VSS sg13g2_inv_1
x_d12_first inverted_d12 bridge_d12 VDD VSS sg13g2_inv_1
x_d12_second D12 inverted_d12 VDD VSS sg13g2_inv_1
x_d13_first inverted_d13 bridge_d13 VDD VSS sg13g2_inv_1
x_d13_second D13 inverted_d13 VDD VSS sg13g2_inv_1
x_d14_first inverted_d14 bridge_d14 VDD VSS sg13g2_inv_1
x_d14_second D14 inverted_d14 VDD VSS sg13g2_inv_1
x_d15_first inverted_d15 bridge_d15 VDD VSS sg13g2_inv_1
x_d15_second D15 inverted_d15 VDD VSS sg13g2_inv_1
x_d16_first inverted_d16 bridge_d16 VDD VSS sg13g2_inv_1
x_d16_second D16 inverted_d16 VDD VSS sg13g2_inv_1
x_d17_first inverted_d17 bridge_d17 VDD VSS sg13g2_inv_1
x_d17_second D17 inverted_d17 VDD VSS sg13g2_inv_1
x_d18_first inverted_d18 bridge_d18 VDD VSS sg13g2_inv_1
x_d18_second D18 inverted_d18 VDD VSS sg13g2_inv_1

.ends odisyn_logic_cosim
