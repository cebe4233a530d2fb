v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m sanecells.views.schematic from build/sizing/neuron.json. Change the sizing, then rewrite this file.} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 20 0 0 {name=p2 lab=IN}
C {iopin.sym} -200 40 0 0 {name=p3 lab=VMEM}
C {iopin.sym} -200 60 0 0 {name=p4 lab=CBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=8
L=2
nf=2
mult=1
ad=2.58
pd=9.29
as=4.56
ps=18.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l_20_-30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 30 0 1 {name=l_20_30 sig_type=std_logic lab=SIN}
C {lab_pin.sym} 20 0 0 1 {name=l_20_0 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 0 0 0 {name=M2
W=8
L=2
nf=2
mult=1
ad=2.58
pd=9.29
as=4.56
ps=18.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l_220_0 sig_type=std_logic lab=IN}
C {lab_pin.sym} 260 -30 0 1 {name=l_260_-30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 260 30 0 1 {name=l_260_30 sig_type=std_logic lab=SOUT}
C {lab_pin.sym} 260 0 0 1 {name=l_260_0 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 0 0 0 {name=MC1
W=8
L=1
nf=2
mult=1
ad=2.58
pd=9.29
as=4.56
ps=18.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=l_460_0 sig_type=std_logic lab=CBIAS}
C {lab_pin.sym} 500 -30 0 1 {name=l_500_-30 sig_type=std_logic lab=SIN}
C {lab_pin.sym} 500 30 0 1 {name=l_500_30 sig_type=std_logic lab=IN}
C {lab_pin.sym} 500 0 0 1 {name=l_500_0 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=MC2
W=8
L=1
nf=2
mult=1
ad=2.58
pd=9.29
as=4.56
ps=18.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l_700_0 sig_type=std_logic lab=CBIAS}
C {lab_pin.sym} 740 -30 0 1 {name=l_740_-30 sig_type=std_logic lab=SOUT}
C {lab_pin.sym} 740 30 0 1 {name=l_740_30 sig_type=std_logic lab=VMEM}
C {lab_pin.sym} 740 0 0 1 {name=l_740_0 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MB
W=1
L=6
nf=2
mult=1
ad=0.3225
pd=2.29
as=0.57
ps=4.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l_940_0 sig_type=std_logic lab=CBIAS}
C {lab_pin.sym} 980 -30 0 1 {name=l_980_-30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 30 0 1 {name=l_980_30 sig_type=std_logic lab=CBIAS}
C {lab_pin.sym} 980 0 0 1 {name=l_980_0 sig_type=std_logic lab=AVDD}
