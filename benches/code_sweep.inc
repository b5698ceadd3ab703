* every code in a DC sweep, I+ and I- at each code into linearity.txt
.control
set num_threads=1
dc vcode 0 255 1
let ip = i(vmp)
let in = i(vmn)
let code = 0
while code < 256
  let plus = ip[code]
  let minus = in[code]
  echo "$&code $&plus $&minus" >> linearity.txt
  let code = code + 1
end
.endc
