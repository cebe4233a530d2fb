* Differential pair input offset

* Gate A of both pairs sits at 1.5 V + v(id), gate B at 1.5 V
Vcm cm 0 1.5
Vid id 0 0
Egate ga cm id 0 1

* nfet_diffpair: drains held at vdd - 1 V, tail to ground
Vdan dan 0 {vdd - 1}
Vdbn dbn 0 {vdd - 1}
Itailn sn 0 1u
Xnpair dan ga dbn cm sn 0 nfet_diffpair

* pfet_diffpair: drains held at 1 V, body and tail at the supply
Vsup sup 0 {vdd}
Vdap dap 0 1
Vdbp dbp 0 1
Itailp sup sp 1u
Xppair dap ga dbp cm sp sup pfet_diffpair

.control
* Sweep gate A across both pairs and find where the drain currents balance.
* An open-loop sweep is used because a high-gain loop on gate A settled at
* false operating points in some mismatch samples. The sweep spans 300 mV each
* way, so that only a gross fault leaves the balance outside it.
dc vid -300m 300m 0.25m
let nfet_balance = i(vdan) - i(vdbn)
let pfet_balance = i(vdap) - i(vdbp)
meas dc nfet_offset find v(id) when nfet_balance=0
meas dc pfet_offset find v(id) when pfet_balance=0

* Print gate A less gate B at balance
let nfet_offset_mv = nfet_offset * 1e3
let pfet_offset_mv = pfet_offset * 1e3
echo "nfet_offset_mv = $&nfet_offset_mv"
echo "pfet_offset_mv = $&pfet_offset_mv"
.endc
.end
