* every code in a DC sweep, I+ and I- at each integer code into linearity.txt
.control
dc vcode 0 255 0.1
let ip = i(vmp)
let in = i(vmn)
let code = 0
while code < 256
  let plus = ip[code * 10]
  let minus = in[code * 10]
  echo "$&code $&plus $&minus" >> linearity.txt
  let code = code + 1
end
.endc
