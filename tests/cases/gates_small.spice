* tiny_gates: tiny from gates_small.v in the kit's cells
* instances without devices (fill, tap) left out: 2
.subckt tiny_gates CLK EN A0 A1 Y0 Y1 Y2 VDD VSS
X_1_ n1 A0 A1 VDD VSS nand2
Xq_0___DFF_PN0_ q_0_ CLK n1 EN VDD VSS dff
Xoutput1 Y0 q_0_ VDD VSS inv
Xoutput2 Y2 n1 VDD VSS inv
Xoutput3 Y1 EN VDD VSS inv
.ends tiny_gates
