* odisyn_bias: cascode bias generator fed from IREF, mirror ratio switched by RANGE

.subckt odisyn_bias IREF RANGE VBP VBC VDD VSS
* junction areas: as, ad left at 0 so the kit's subcircuit estimates them
* NMOS units 8u/2u at 2 uA, weak inversion, so VGS near 0.30 V leaves the output cascode
*   0.15 V of VDS under VBP at ss high range
* NMOS cascode units 8u/0.5u at the same density

* reference, 5 units under a diode cascode; IREF sits two VGS up and is the cascode gate line
XND NG NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=5
XNDC IREF IREF NG VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=5

* master feed, 12 units always and 36 more at the high range, each with its cascode;
* the cascode sets every mirror VDS to that of the reference, so the ratio holds at both VBP levels
XNB YB NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=12
XNBC NB IREF YB VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=12
XNX YX NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=36
XNXC NX IREF YX VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=36
* drain switches 4u/0.13u for every 12 units, so both groups see the same drop
XSB VBP VDD NB VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XSX VBP RANGE NX VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=3

* master, 64 units with their cascode, diode through the cascode so its VSD equals the array's
XPM SM VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1 m=64
XPC VBP VBC SM VDD sg13_lv_pmos w=128u l=0.25u ng=32

* cascode bias, 4 units always and 4 more at the high range, 8 uA or 16 uA
XNC NC NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=4
XNE NE NG VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=4
XSC VBC VDD NC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSE VBC RANGE NE VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* diode of low W/L, so its VSG is the cascode's VSG plus the unit's VSD; 8u/4u leaves at least
* 57 mV over VDSAT on both the MSB unit and its cascode at ss 0 C and 85 C, both ranges
XPB VBC VBC VDD VDD sg13_lv_pmos w=8u l=4u ng=1

* estimated wiring
CWP VBP VDD 200f
CWC VBC VDD 100f
CWG NG VSS 50f
.ends odisyn_bias
