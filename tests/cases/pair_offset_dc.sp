* Second simulation of the preamplifier offset: one mismatch sample of the pair and its tail
.lib {models} {process}_mm
.temp {temp}
.option seed={seed}

* bias, and VMEM at VTH plus the swept difference
Vvss VSS 0 0
Ibias 0 IBIAS {ibias}
Vvth VTH 0 {vth}
Vdifference DIFFERENCE 0 0
Evmem VMEM VTH DIFFERENCE 0 1

* drains held at the preamplifier outputs at the trip point
Vp1 P1 0 {preamp}
Vp2 P2 0 {preamp}

{devices}

.control
* Sweep 300 mV each way, as the pair bench does, and find where the drain currents balance
dc Vdifference -300m 300m 0.25m
let balance = i(vp1) - i(vp2)
meas dc offset find v(difference) when balance=0
let offset_mv = offset * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
