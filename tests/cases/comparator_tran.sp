* Second simulation of the comparator delays: preamplifier, second stage and output stage, VMEM ramped then reset
.lib {models} {process}
.temp {temp}

* supplies and bias
Vavdd AVDD 0 {avdd}
Vvss VSS 0 0
Ibias 0 IBIAS {ibias}
Vvth VTH 0 {vth}

* VMEM ramps from 50 mV below VTH at the slope of the largest input current, holds, then falls
* to VSS in 10 ns as the reset switch pulls it
Vvmem VMEM 0 pwl(0 {start} {ramp_end} {top} {hold_end} {top} {reset_end} 0)
Vtimer TIMER 0 0

{devices}

* wiring that the hand figures allow each node
{wiring}

.control
tran 1n {stop}
meas tran crossing when v(vmem)={vth} rise=1
meas tran fired when v(fire)={half} rise=1
meas tran release when v(vmem)={vth} fall=1
meas tran settled when v(fire)={half} fall=1
let comparator_ns = (fired - crossing) * 1e9
let comparator_return_ns = (settled - release) * 1e9
echo "comparator_ns = $&comparator_ns"
echo "comparator_return_ns = $&comparator_return_ns"
.endc
.end
