* Second simulation of the refractory time: timer, detector and inverters with FIRE pulsed
.lib {models} {process}
.temp {temp}

* supplies and bias
Vavdd AVDD 0 {avdd}
Vvss VSS 0 0
Ibias 0 IBIAS {ibias}

* FIRE high long enough for RESET to rise, then falling
Vfire FIRE 0 pulse(0 {avdd} 100n 1n 1n 1u 10u)

* VMEM held low under the reset switch
Vvmem VMEM 0 0

{devices}
{capacitors}

.control
tran 0.1n 3u
meas tran refractory trig v(fire) val={half} fall=1 targ v(reset) val={half} fall=1
let refractory_ns = refractory * 1e9
echo "refractory_ns = $&refractory_ns"
.endc
.end
