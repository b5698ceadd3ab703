odisyn supply and output wiring at full scale

* The C-only extraction of the core holds no wiring resistance. Here the core is its schematic
* with every unit source and switch drain on the resistor network that layout/odisyn_core.py
* writes from the shapes it draws, so the drops come from the drawn wiring and the real units.
* XIDEAL is the same schematic with no wiring, on loads of its own, for the drops' share of INL.
.include $ROOT/benches/environment.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/build/layout/odisyn_core_supply.spice

* range, static, through 1 kOhm
VRANGE RANGEIN 0 {range_high * vdd}
RRANGE RANGEIN RANGE 1k

VCODE CODE 0 255
XBIAS IREF RANGE VBP VBC VDD 0 odisyn_bias
XCORE IOUTP IOUTN VBP VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VDD 0 odisyn_core_supply
XIDEAL IDEALP IDEALN VBP VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VDD 0 odisyn_core_ideal
CIP IDEALP 0 1p
RIP IDEALP 0 1k noisy=0
CIN IDEALN 0 1p
RIN IDEALN 0 1k noisy=0

.control
set num_threads=1

* code 255: every cell into IOUTP
op
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127 128 129 130 131 132 133 134 135 136 137 138 139 140 141 142 143 144 145 146 147 148 149 150 151 152 153 154 155 156 157 158 159 160 161 162 163 164 165 166 167 168 169 170 171 172 173 174 175 176 177 178 179 180 181 182 183 184 185 186 187 188 189 190 191 192 193 194 195 196 197 198 199 200 201 202 203 204 205 206 207 208 209 210 211 212 213 214 215 216 217 218 219 220 221 222 223 224 225 226 227 228 229 230 231 232 233 234 235 236 237 238 239 240 241 242 243 244 245 246 247 248 249 250 251 252 253 254
  let drop = v(vdd) - v(xcore.vs{$unit})
  echo "unit $unit $&drop" >> supply.txt
end
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let drop = v(xcore.dp{$cell}) - v(ioutp)
  let wired = v.xcore.vdp{$cell}#branch
  let ideal = v.xideal.vdp{$cell}#branch
  echo "output IOUTP $cell $&drop" >> supply.txt
  echo "wired $cell $&wired" >> supply.txt
  echo "ideal $cell $&ideal" >> supply.txt
end

* code 0: every cell into IOUTN
alter vcode 0
op
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let drop = v(xcore.dn{$cell}) - v(ioutn)
  echo "output IOUTN $cell $&drop" >> supply.txt
end
.endc
.end
