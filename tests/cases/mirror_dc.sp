* Second simulation of the mirror bench: one kit mirror with OUT swept
.lib {models} {corner}
.temp {temp}
.option gmin=1e-15
Vsupply supply 0 {supply}
Iin supply in {input}
Ibias supply bias {bias}
Vout out 0 {output}
XM1 sin in {rail} {rail} {model} w={m1_w} l={m1_l} nf={m1_nf}
XM2 sout in {rail} {rail} {model} w={m2_w} l={m2_l} nf={m2_nf}
XMC1 in bias sin {rail} {model} w={mc1_w} l={mc1_l} nf={mc1_nf}
XMC2 out bias sout {rail} {model} w={mc2_w} l={mc2_l} nf={mc2_nf}
XMB bias bias {rail} {rail} {model} w={mb_w} l={mb_l} nf={mb_nf}
.control
dc Vout {start} {stop} 0.05
meas dc output find i(Vout) at={output}
let error_pct = ({sign} * output / {magnitude} - 1) * 100
echo "error_pct = $&error_pct"
.endc
.end
