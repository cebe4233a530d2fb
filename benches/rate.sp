* Firing rate of the neuron at the nine bench currents

* Keep gmin far under the 0.3 nA leak on VMEM. The default charge tolerance of 10 fC
* is 15 mV on the membrane, and lets the reset edges run with steps that lose charge.
.option gmin=1e-15 chgtol=1e-16 reltol=1e-4

* Supplies, threshold and bias from ideal sources that do not move with AVDD
Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Vvss VSS 0 0
Ibias 0 IBIAS 100n
Vvth VTH 0 1.5

* Input current drawn out of IN
Iin IN 0 2n
Xdut AVDD DVDD VSS IN VTH IBIAS SPIKE VMEM neuron

* Start every current 50 mV below VTH, so that the first spike comes early
.ic v(VMEM)=1.45

.control
let charge = 0.67e-12 * 1.5

* Run each current for 1.25 periods of the hand formula with 0.6 nA of leak, plus the
* first 50 mV and 5 us, and print the first two SPIKE rising edges (-1 where none came)
foreach current 2 3 5 10 20 30 50 70 100
  alter iin dc = {$current}e-9
  let input = {$current}e-9
  let period = charge / (input - 0.6e-9)
  let stop = 1.25 * period + period / 30 + 5e-6
  let step = stop / 500
  tran $&step $&stop
  let half = v(dvdd)[0] / 2
  let first = -1
  let second = -1
  meas tran first when v(spike)=$&half rise=1
  meas tran second when v(spike)=$&half rise=2
  echo "first_{$current}na_s = $&first"
  echo "second_{$current}na_s = $&second"
  let points = length(time)
  echo "points_{$current}na = $&points"
  destroy all
end
.endc
.end
