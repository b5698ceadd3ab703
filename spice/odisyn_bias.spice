* odisyn_bias, written by spice/odisyn_bias.py; edit the generator, not this file

.subckt odisyn_bias IREF RANGE VBP VBC VDD VSS
* junction areas: as, ad left at 0 so the kit's subcircuit estimates them
* groups are drawn one instance a unit and not with m=, because the kit draws the W and L
*   mismatch once an instance, and m= would give a whole group the W and L spread of one unit
* no wiring estimates, the extraction of the drawn bias holds the wiring

* reference, 5 units under a diode cascode; IREF sits two VGS up and is the cascode gate line
* XND 5 x 8u/2u ng=2: weak inversion at 2 uA, VGS near 0.30 V, so the output cascode keeps 0.15 V of VDS under
*   VBP at ss high range
XND0 NG NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XND1 NG NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XND2 NG NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XND3 NG NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XND4 NG NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
* XNDC 5 x 8u/0.5u ng=2: the unit's current density at a quarter of its length
XNDC0 IREF IREF NG VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNDC1 IREF IREF NG VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNDC2 IREF IREF NG VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNDC3 IREF IREF NG VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNDC4 IREF IREF NG VSS sg13_lv_nmos w=8u l=0.5u ng=2

* master feed, 12 units always and 36 more at the high range, each with its cascode;
* the cascode sets every mirror VDS to that of the reference, so the ratio holds at both VBP levels
* XNB 12 x 8u/2u ng=2, as XND
XNB0 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNB1 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNB2 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNB3 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNB4 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNB5 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNB6 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNB7 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNB8 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNB9 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNB10 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNB11 YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
* XNBC 12 x 8u/0.5u ng=2, as XNDC
XNBC0 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNBC1 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNBC2 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNBC3 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNBC4 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNBC5 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNBC6 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNBC7 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNBC8 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNBC9 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNBC10 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNBC11 NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2
* XNX 36 x 8u/2u ng=2, as XND
XNX0 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX1 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX2 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX3 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX4 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX5 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX6 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX7 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX8 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX9 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX10 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX11 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX12 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX13 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX14 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX15 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX16 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX17 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX18 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX19 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX20 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX21 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX22 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX23 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX24 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX25 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX26 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX27 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX28 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX29 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX30 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX31 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX32 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX33 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX34 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNX35 YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
* XNXC 36 x 8u/0.5u ng=2, as XNDC
XNXC0 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC1 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC2 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC3 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC4 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC5 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC6 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC7 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC8 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC9 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC10 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC11 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC12 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC13 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC14 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC15 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC16 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC17 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC18 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC19 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC20 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC21 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC22 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC23 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC24 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC25 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC26 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC27 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC28 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC29 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC30 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC31 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC32 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC33 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC34 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNXC35 NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2

* drain switches, one always on for the 12 units and three on RANGE for the 36
* XSB 4u/0.13u: 4u for every 12 units, so both groups see the same drop
XSB VBP VDD NB VSS sg13_lv_nmos w=4u l=0.13u ng=1
* XSX0 4u/0.13u, as XSB
XSX0 VBP RANGE NX VSS sg13_lv_nmos w=4u l=0.13u ng=1
* XSX1 4u/0.13u, as XSB
XSX1 VBP RANGE NX VSS sg13_lv_nmos w=4u l=0.13u ng=1
* XSX2 4u/0.13u, as XSB
XSX2 VBP RANGE NX VSS sg13_lv_nmos w=4u l=0.13u ng=1

* master, 64 units with their cascode, diode through the cascode so its VSD equals the array's
* XPM 64 x 2.5u/4.5u: the core's unit, so that VBP sets the array's units at the master's density
XPM0 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM1 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM2 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM3 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM4 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM5 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM6 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM7 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM8 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM9 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM10 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM11 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM12 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM13 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM14 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM15 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM16 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM17 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM18 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM19 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM20 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM21 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM22 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM23 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM24 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM25 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM26 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM27 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM28 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM29 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM30 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM31 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM32 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM33 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM34 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM35 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM36 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM37 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM38 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM39 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM40 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM41 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM42 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM43 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM44 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM45 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM46 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM47 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM48 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM49 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM50 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM51 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM52 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM53 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM54 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM55 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM56 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM57 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM58 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM59 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM60 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM61 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM62 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XPM63 SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
* XPC 128u/0.25u ng=32: the core's cascode of 2u a unit at 0.25u for 64 units, fingers of 4u
XPC VBP VBC SM VDD sg13_lv_pmos w=128u l=0.25u ng=32

* cascode bias, 4 units always and 4 more at the high range, 8 uA or 16 uA
* XNC 4 x 8u/2u ng=2, as XND
XNC0 NC NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNC1 NC NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNC2 NC NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNC3 NC NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
* XNE 4 x 8u/2u ng=2, as XND
XNE0 NE NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNE1 NE NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNE2 NE NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNE3 NE NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2
* XSC 1u/0.13u: minimum length in series with a group of 4 units
XSC VBC VDD NC VSS sg13_lv_nmos w=1u l=0.13u ng=1
* XSE 1u/0.13u, as XSC
XSE VBC RANGE NE VSS sg13_lv_nmos w=1u l=0.13u ng=1
* XPB 8u/4u: low W/L, so its VSG is the cascode's VSG plus the unit's VSD; 8u/4u leaves at least 57 mV over
*   VDSAT on both the MSB unit and its cascode at ss 0 C and 85 C, both ranges
XPB VBC VBC VDD VDD sg13_lv_pmos w=8u l=4u ng=1
.ends odisyn_bias
