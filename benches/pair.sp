* Differential pair input offset

* Hold the nfet_diffpair drains at vdd - 1 V, tail to ground
Vdan dan 0 {vdd - 1}
Vdbn dbn 0 {vdd - 1}
Vgbn gbn 0 1.5
Itailn sn 0 1u
Xnpair dan gan dbn gbn sn 0 nfet_diffpair

* Balance the drain currents through gate A
* Gate A moves 1 V per nA of drain current difference. The pair gives about
* 10 uA/V at 1 uA tail, so the loop gain is near 1e4 and its error about 0.01%
* of the offset.
Bgan gan 0 V = 1.5 + 1e9 * (i(Vdan) - i(Vdbn))

* Hold the pfet_diffpair drains at 1 V, body and tail at the supply
Vsup sup 0 {vdd}
Vdap dap 0 1
Vdbp dbp 0 1
Vgbp gbp 0 1.5
Itailp sup sp 1u
Xppair dap gap dbp gbp sp sup pfet_diffpair

* Balance the drain currents through gate A
Bgap gap 0 V = 1.5 + 1e9 * (i(Vdap) - i(Vdbp))

.nodeset v(gan)=1.5 v(gap)=1.5

.control
op

* Print gate A less gate B at balance
let nfet_offset_mv = (v(gan) - v(gbn)) * 1e3
let pfet_offset_mv = (v(gap) - v(gbp)) * 1e3
echo "nfet_offset_mv = $&nfet_offset_mv"
echo "pfet_offset_mv = $&pfet_offset_mv"
.endc
.end
