* Quiescent current of the neuron with no input current

.option gmin=1e-15 chgtol=1e-16 reltol=1e-4

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Vvss VSS 0 0
Ibias 0 bias_feed 100n
Vibias bias_feed IBIAS 0
Vvth VTH 0 1.5
Iin IN 0 0
Xdut AVDD DVDD VSS IN VTH IBIAS SPIKE VMEM neuron

.control
* Settle for 1 ms, then average each supply current over the last 100 us
tran 2u 1m
meas tran avdd_a avg i(vavdd) from=0.9m to=1m
meas tran dvdd_a avg i(vdvdd) from=0.9m to=1m
meas tran ibias_a avg i(vibias) from=0.9m to=1m
let points = length(time)
echo "points = $&points"
.endc
.end
