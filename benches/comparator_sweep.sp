* FIRE of the neuron with VMEM swept across VTH

.option gmin=1e-15

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Vvss VSS 0 0
Ibias 0 IBIAS 100n
Vvth VTH 0 1.5
Iin IN 0 10n
Vvmem VMEM 0 0
Xdut AVDD DVDD VSS IN VTH IBIAS SPIKE VMEM neuron

.control
* Sweep VMEM from VSS to 0.5 V above VTH, in 1 mV steps within 50 mV of VTH and 10 mV
* steps outside, and write FIRE for the rail figures into one table, header first
set wr_singlescale
set wr_vecnames
dc vvmem 0 1.45 10m
wrdata comparator_sweep.txt v(vmem) v(xdut.fire) v(avdd) v(vth)
let points = length(v(vmem))
echo "points_below = $&points"
unset wr_vecnames
set appendwrite
dc vvmem 1.45 1.55 1m
wrdata comparator_sweep.txt v(vmem) v(xdut.fire) v(avdd) v(vth)
let points = length(v(vmem))
echo "points_across = $&points"
dc vvmem 1.55 2.0 10m
wrdata comparator_sweep.txt v(vmem) v(xdut.fire) v(avdd) v(vth)
let points = length(v(vmem))
echo "points_above = $&points"
.endc
.end
