v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m sanecells.views.schematic from build/sizing/neuron.json. Change the sizing, then rewrite this file.} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 40 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -200 60 0 0 {name=p4 lab=FIRE}
C {iopin.sym} -200 80 0 0 {name=p5 lab=O2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MO
W=2
L=0.5
nf=2
mult=1
ad=0.645
pd=3.29
as=1.14
ps=6.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 sig_type=std_logic lab=O2}
C {lab_pin.sym} 20 -30 0 1 {name=l_20_-30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 30 0 1 {name=l_20_30 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 20 0 0 1 {name=l_20_0 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 0 0 0 {name=MOL
W=12
L=2
nf=4
mult=1
ad=3.87
pd=14.58
as=5.355
ps=21.57
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l_220_0 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 260 -30 0 1 {name=l_260_-30 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 260 30 0 1 {name=l_260_30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l_260_0 sig_type=std_logic lab=VSS}
