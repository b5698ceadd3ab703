* cells for tests/test_gates_spice.py, pins in the order of the kit's netlist

.subckt inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.SUBCKT nand2 Y A B
+ VDD VSS
XN0 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

.subckt dff Q CLK D RESET_B VDD VSS
XN Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

.subckt fill VDD VSS
.ends
