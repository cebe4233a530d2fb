* Second simulation of the device bench: DC sweep of one kit device
.lib {models} {corner}
.temp {temp}
Vd d 0 0
Vg g 0 {vgs}
Vb b 0 0
XM1 d g 0 b {model} w={w} l={l} nf={nf}
.control
dc Vd 0 {vds_end} {step}
meas dc drain find i(Vd) at={vds}
let current_ua = abs(drain) * 1e6
echo "current_ua = $&current_ua"
.endc
.end
