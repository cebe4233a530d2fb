* Device on-current: extracted cells against the kit device
* Each cell and its kit twin sit at |VGS| = |VDS| = {vdd}, with their own
* drain sources so that the two currents are read apart.

* nfet_device and its twin
Vdn dn 0 {vdd}
Vgn gn 0 {vdd}
Xnfet dn gn 0 0 nfet_device
Vdnk dnk 0 {vdd}
XMnk dnk gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2

* pfet_device and its twin, sources at the supply
Vsup sup 0 {vdd}
Vdp dp 0 0
Xpfet dp 0 sup sup pfet_device
Vdpk dpk 0 0
XMpk dpk 0 sup sup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2

.control
op
let nfet_ua = -i(Vdn) * 1e6
let nfet_kit_ua = -i(Vdnk) * 1e6
let pfet_ua = i(Vdp) * 1e6
let pfet_kit_ua = i(Vdpk) * 1e6
let nfet_ratio = nfet_ua / nfet_kit_ua
let pfet_ratio = pfet_ua / pfet_kit_ua
echo "nfet_on_current_ua = $&nfet_ua"
echo "pfet_on_current_ua = $&pfet_ua"
echo "nfet_kit_on_current_ua = $&nfet_kit_ua"
echo "pfet_kit_on_current_ua = $&pfet_kit_ua"
echo "on_current_ratio = $&nfet_ratio"
echo "on_current_ratio = $&pfet_ratio"
.endc
.end
