* Spikes of the neuron in 2 ms with no input current

.option gmin=1e-15 chgtol=1e-16 reltol=1e-4

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Vvss VSS 0 0
Ibias 0 IBIAS 100n
Vvth VTH 0 1.5
Iin IN 0 0
Xdut AVDD DVDD VSS IN VTH IBIAS SPIKE VMEM neuron

* Start 50 mV below VTH, so that a net charging current on VMEM shows within the window
.ic v(VMEM)=1.45

.control
tran 4u 2m
* Write SPIKE, VMEM and DVDD for the interval count
set wr_singlescale
set wr_vecnames
wrdata zero_input.txt v(spike) v(vmem) v(dvdd)
let points = length(time)
echo "points = $&points"
.endc
.end
