* Garbled model file: the nfet bins have no lmin, and there is no pfet subcircuit

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l = {l} w = {w} nf = {nf}
.ends sky130_fd_pr__nfet_g5v0d10v5

.model nhv_model.1 nmos
+ level = 54 lmax = 6E-7 wmin = 4.2E-7
+ wmax = 7.5E-7 version = 4.5

.model nhv_model.2 nmos
+ level = 54 lmax = 8E-7 wmin = 4.2E-7
+ wmax = 7.5E-7 version = 4.5
