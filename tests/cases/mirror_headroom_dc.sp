* Second simulation of the membrane mirror headroom: bias and mirror with VMEM swept
.lib {models} {process}
.temp {temp}

* supplies, bias and the input drawn out of IN
Vavdd AVDD 0 {avdd}
Vvss VSS 0 0
Ibias 0 IBIAS {ibias}
Iin IN VSS {input}
Vvmem VMEM 0 {vth}

{devices}

.control
dc Vvmem 0 {avdd} {step}
let vsd = v(avdd) - v(sin)
meas dc vsd_at_vth find vsd at={vth}
meas dc output_at_vth find i(vvmem) at={vth}

* The top is where the output current first leaves 1% of its value at VTH, going up from VTH
let error = abs(i(vvmem) / output_at_vth - 1)
meas dc top when error=0.01 rise=1 from={vth}

let m1_vsd_v = vsd_at_vth
let vmem_top_v = top
echo "m1_vsd_v = $&m1_vsd_v"
echo "vmem_top_v = $&vmem_top_v"
.endc
.end
