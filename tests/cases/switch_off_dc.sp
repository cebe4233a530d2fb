* Second simulation of the switch leakage study: one off switch swept in drain voltage
.lib {models} {corner}
.temp {temp}
.option gmin=1e-18
Vd d 0 0
XM1 d 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=2
+ ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
.control
dc Vd 0 2.4 0.05
meas dc drain find i(Vd) at=2.3
let current_pa = abs(drain) * 1e12
echo "current_pa = $&current_pa"
.endc
.end
