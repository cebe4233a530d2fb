* Second simulation of the FIRE levels: output stage with O2 held low, then at AVDD
.lib {models} {process}
.temp {temp}

* supplies and bias
Vavdd AVDD 0 {avdd}
Vvss VSS 0 0
Ibias 0 IBIAS {ibias}

* O2 at the comparator's low level; TIMER discharged, as while FIRE is high
Vo2 O2 0 {o2_low}
Vtimer TIMER 0 0

{devices}

.control
op
let fire_high_drop_v = v(avdd) - v(fire)
echo "fire_high_drop_v = $&fire_high_drop_v"

alter Vo2 dc={avdd}
op
let fire_low_v = v(fire)
echo "fire_low_v = $&fire_low_v"
.endc
.end
