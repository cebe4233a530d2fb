* Second computation of the leak sigma: mismatch samples of the leak divider, one copy a sample
.lib {models} {process}_mm
.temp {temp}
.option seed={seed}

* gmin far below the leak, as in the sizing's divider deck
.option gmin=1e-18

* the bias stack and the divider, fed from their own IBIAS, with VMEM held from outside
.subckt divider VMEM AVDD VSS
Ibias 0 IBIAS {ibias}
{devices}
.ends

Vavdd AVDD 0 {avdd}
Vvss VSS 0 0
{copies}

.control
op
{prints}
.endc
.end
