odisyn bias alone, a core cell's replica current at both ranges

* IREF through its source impedance as in every bench; the column loads there stay unused
.include $ROOT/benches/environment.inc

* range from SELECT, static, through 1 kOhm
VSELECT SELECT 0 0
BRANGE RANGEIN 0 V = {vdd} * v(SELECT)
RRANGE RANGEIN RANGE 1k

XBIAS IREF RANGE VBP VBC VDD 0 odisyn_bias

* replica of one unary cell of the core on VBP and VBC, its drain held at 0.2 V, inside the output's compliance
* units 2.5u/4.5u, the core's unit, one instance each
XR0 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR1 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR2 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR3 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR4 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR5 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR6 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR7 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR8 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR9 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR10 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR11 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR12 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR13 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR14 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
XR15 RS VBP VDD VDD sg13_lv_pmos w=2.5u l=4.5u ng=1
* cascode 32u/0.25u ng=16, the core's 2u a unit in fingers of 2u
XRC RD VBC RS VDD sg13_lv_pmos w=32u l=0.25u ng=16
VOUT RD 0 0.2

.control
set num_threads=1
dc vselect 0 1 1
let cell = i(vout)
let low_ua = cell[0] * 1e6
let high_ua = cell[1] * 1e6
let ratio = cell[1] / cell[0]
let vbp_low = v(vbp)[0]
let vbp_high = v(vbp)[1]
echo "replica_low_ua = $&low_ua"
echo "replica_high_ua = $&high_ua"
echo "vbp_low_v = $&vbp_low"
echo "vbp_high_v = $&vbp_high"
echo "ratio = $&ratio"
.endc
.end
