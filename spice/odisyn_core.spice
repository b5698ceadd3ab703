* odisyn_core, written by spice/odisyn_core.py; edit the generator, not this file

.subckt odisyn_core IOUTP IOUTN VBP VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VDD VSS
* junction areas: as, ad left at 0 so the kit's subcircuit estimates them
* XU 2.5/4.5: sigma(I)/I 0.90 % tt and 0.95 % ss at the low range, VDSAT 0.22 V ss high range,
*   the smallest unit that meets the bound (sizing/unit.py on sizing/tables)
* XC 2u/0.25u per LSB: VDSAT 0.12 V at 1.5 uA, ss, under the cascode's 0.15 V (pmos_short table)
* XP, XN 1u/0.13u per LSB: VSG 0.55 V at 1.5 uA, ss, so the common node sits near 0.55 V
*   and the switch keeps 0.17 V of VSD with 0.38 V out
* fingers of 2 um as drawn; no wiring estimates, the extraction of the drawn core holds the wiring
* VSS reaches only the substrate ring round the well

* cell 0, 1 LSB
XU0 S0 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC0 C0 VBC S0 VDD sg13_lv_pmos w=2u l=0.25u ng=1
XP0 IOUTP SWP0 C0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN0 IOUTN SWN0 C0 VDD sg13_lv_pmos w=1u l=0.13u ng=1

* cell 1, 2 LSB
XU1 S1 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU2 S1 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC1 C1 VBC S1 VDD sg13_lv_pmos w=4u l=0.25u ng=2
XP1 IOUTP SWP1 C1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XN1 IOUTN SWN1 C1 VDD sg13_lv_pmos w=2u l=0.13u ng=1

* cell 2, 4 LSB
XU3 S2 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU4 S2 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU5 S2 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU6 S2 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC2 C2 VBC S2 VDD sg13_lv_pmos w=8u l=0.25u ng=4
XP2 IOUTP SWP2 C2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XN2 IOUTN SWN2 C2 VDD sg13_lv_pmos w=4u l=0.13u ng=2

* cell 3, 8 LSB
XU7 S3 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU8 S3 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU9 S3 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU10 S3 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU11 S3 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU12 S3 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU13 S3 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU14 S3 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC3 C3 VBC S3 VDD sg13_lv_pmos w=16u l=0.25u ng=8
XP3 IOUTP SWP3 C3 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XN3 IOUTN SWN3 C3 VDD sg13_lv_pmos w=8u l=0.13u ng=4

* cell 4, 16 LSB
XU15 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU16 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU17 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU18 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU19 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU20 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU21 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU22 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU23 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU24 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU25 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU26 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU27 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU28 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU29 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU30 S4 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC4 C4 VBC S4 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP4 IOUTP SWP4 C4 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN4 IOUTN SWN4 C4 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 5, 16 LSB
XU31 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU32 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU33 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU34 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU35 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU36 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU37 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU38 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU39 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU40 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU41 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU42 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU43 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU44 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU45 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU46 S5 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC5 C5 VBC S5 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP5 IOUTP SWP5 C5 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN5 IOUTN SWN5 C5 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 6, 16 LSB
XU47 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU48 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU49 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU50 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU51 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU52 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU53 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU54 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU55 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU56 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU57 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU58 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU59 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU60 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU61 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU62 S6 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC6 C6 VBC S6 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP6 IOUTP SWP6 C6 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN6 IOUTN SWN6 C6 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 7, 16 LSB
XU63 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU64 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU65 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU66 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU67 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU68 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU69 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU70 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU71 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU72 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU73 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU74 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU75 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU76 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU77 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU78 S7 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC7 C7 VBC S7 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP7 IOUTP SWP7 C7 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN7 IOUTN SWN7 C7 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 8, 16 LSB
XU79 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU80 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU81 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU82 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU83 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU84 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU85 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU86 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU87 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU88 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU89 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU90 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU91 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU92 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU93 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU94 S8 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC8 C8 VBC S8 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP8 IOUTP SWP8 C8 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN8 IOUTN SWN8 C8 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 9, 16 LSB
XU95 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU96 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU97 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU98 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU99 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU100 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU101 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU102 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU103 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU104 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU105 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU106 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU107 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU108 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU109 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU110 S9 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC9 C9 VBC S9 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP9 IOUTP SWP9 C9 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN9 IOUTN SWN9 C9 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 10, 16 LSB
XU111 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU112 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU113 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU114 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU115 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU116 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU117 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU118 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU119 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU120 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU121 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU122 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU123 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU124 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU125 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU126 S10 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC10 C10 VBC S10 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP10 IOUTP SWP10 C10 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN10 IOUTN SWN10 C10 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 11, 16 LSB
XU127 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU128 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU129 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU130 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU131 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU132 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU133 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU134 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU135 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU136 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU137 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU138 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU139 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU140 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU141 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU142 S11 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC11 C11 VBC S11 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP11 IOUTP SWP11 C11 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN11 IOUTN SWN11 C11 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 12, 16 LSB
XU143 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU144 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU145 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU146 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU147 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU148 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU149 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU150 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU151 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU152 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU153 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU154 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU155 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU156 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU157 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU158 S12 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC12 C12 VBC S12 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP12 IOUTP SWP12 C12 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN12 IOUTN SWN12 C12 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 13, 16 LSB
XU159 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU160 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU161 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU162 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU163 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU164 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU165 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU166 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU167 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU168 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU169 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU170 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU171 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU172 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU173 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU174 S13 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC13 C13 VBC S13 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP13 IOUTP SWP13 C13 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN13 IOUTN SWN13 C13 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 14, 16 LSB
XU175 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU176 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU177 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU178 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU179 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU180 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU181 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU182 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU183 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU184 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU185 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU186 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU187 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU188 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU189 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU190 S14 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC14 C14 VBC S14 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP14 IOUTP SWP14 C14 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN14 IOUTN SWN14 C14 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 15, 16 LSB
XU191 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU192 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU193 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU194 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU195 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU196 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU197 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU198 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU199 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU200 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU201 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU202 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU203 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU204 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU205 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU206 S15 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC15 C15 VBC S15 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP15 IOUTP SWP15 C15 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN15 IOUTN SWN15 C15 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 16, 16 LSB
XU207 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU208 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU209 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU210 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU211 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU212 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU213 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU214 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU215 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU216 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU217 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU218 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU219 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU220 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU221 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU222 S16 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC16 C16 VBC S16 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP16 IOUTP SWP16 C16 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN16 IOUTN SWN16 C16 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 17, 16 LSB
XU223 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU224 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU225 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU226 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU227 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU228 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU229 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU230 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU231 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU232 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU233 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU234 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU235 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU236 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU237 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU238 S17 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC17 C17 VBC S17 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP17 IOUTP SWP17 C17 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN17 IOUTN SWN17 C17 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* cell 18, 16 LSB
XU239 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU240 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU241 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU242 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU243 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU244 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU245 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU246 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU247 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU248 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU249 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU250 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU251 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU252 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU253 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XU254 S18 VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XC18 C18 VBC S18 VDD sg13_lv_pmos w=32u l=0.25u ng=16
XP18 IOUTP SWP18 C18 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN18 IOUTN SWN18 C18 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* spare unit, drawn in the array with its gate on VBP
XSPARE VDD VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
.ends odisyn_core
