* Second simulation of the VMEM sink: leak divider, reset switch and mirror output off, VMEM held
.lib {models} {process}
.temp {temp}
.option gmin=1e-18

* supplies and bias
Vavdd AVDD 0 {avdd}
Vvss VSS 0 0
Ibias 0 IBIAS {ibias}

* RESET low and M1, M2 at VSG = 0
Vreset RESET 0 0
Vin IN 0 {avdd}
Vvmem VMEM 0 {vmem}

{devices}

.control
op
let sink_na = -i(vvmem) * 1e9
echo "sink_na = $&sink_na"
.endc
.end
