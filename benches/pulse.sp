* SPIKE high time of the neuron at DVDD/2

.option gmin=1e-15 chgtol=1e-16 reltol=1e-4

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Vvss VSS 0 0
Ibias 0 IBIAS 100n
Vvth VTH 0 1.5
Iin IN 0 2n
Xdut AVDD DVDD VSS IN VTH IBIAS SPIKE VMEM neuron

* Start 20 mV below VTH, so that one spike comes within a few microseconds at either current
.ic v(VMEM)=1.48

.control
* Print the first rising and the first two falling SPIKE edges at the lowest and the
* highest input current (-1 where none came), so that a SPIKE that starts high is still timed
foreach current 2 100
  alter iin dc = {$current}e-9
  tran 10n 20u
  let half = v(dvdd)[0] / 2
  let rise = -1
  let fall1 = -1
  let fall2 = -1
  meas tran rise when v(spike)=$&half rise=1
  meas tran fall1 when v(spike)=$&half fall=1
  meas tran fall2 when v(spike)=$&half fall=2
  echo "rise_{$current}na_s = $&rise"
  echo "fall1_{$current}na_s = $&fall1"
  echo "fall2_{$current}na_s = $&fall2"
  let points = length(time)
  echo "points_{$current}na = $&points"
  destroy all
end
.endc
.end
