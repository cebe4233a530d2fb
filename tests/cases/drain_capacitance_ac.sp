* Drain capacitance of a g5v0d10v5 device in saturation, per um of width, by an AC current
.lib {models} tt
.temp 27

* gate in weak inversion, so that the channel conductance is far below the drain capacitance at 1 MHz;
* drain at 1 V of AC across a DC bias
Vsupply S 0 {supply}
Vgate G 0 {gate}
Vdrain D 0 dc {drain} ac 1
XM D G S S {model} w={width} l={length} nf=2

.control
ac lin 1 1meg 1meg
let drain_ff_per_um = mag(i(vdrain)) / (2 * pi * 1e6) * 1e15 / {width}
echo "drain_ff_per_um = $&drain_ff_per_um"
.endc
.end
