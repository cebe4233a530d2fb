v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m sanecells.views.schematic from build/sizing/neuron.json. Change the sizing, then rewrite this file.} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 40 0 0 {name=p3 lab=VTH}
C {iopin.sym} -200 60 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VMEM}
C {iopin.sym} -200 100 0 0 {name=p6 lab=P1}
C {iopin.sym} -200 120 0 0 {name=p7 lab=P2}
C {iopin.sym} -200 140 0 0 {name=p8 lab=PBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MA1
W=16
L=0.625
nf=4
mult=1
ad=5.16
pd=18.58
as=7.14
ps=27.57
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 sig_type=std_logic lab=VMEM}
C {lab_pin.sym} 20 -30 0 1 {name=l_20_-30 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 30 0 1 {name=l_20_30 sig_type=std_logic lab=T1}
C {lab_pin.sym} 20 0 0 1 {name=l_20_0 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 0 0 0 {name=MA2
W=16
L=0.625
nf=4
mult=1
ad=5.16
pd=18.58
as=7.14
ps=27.57
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l_220_0 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 260 -30 0 1 {name=l_260_-30 sig_type=std_logic lab=P2}
C {lab_pin.sym} 260 30 0 1 {name=l_260_30 sig_type=std_logic lab=T1}
C {lab_pin.sym} 260 0 0 1 {name=l_260_0 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 0 0 0 {name=MAT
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
C {lab_pin.sym} 460 0 0 0 {name=l_460_0 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 500 -30 0 1 {name=l_500_-30 sig_type=std_logic lab=T1}
C {lab_pin.sym} 500 30 0 1 {name=l_500_30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l_500_0 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=MAD1
W=6
L=2
nf=2
mult=1
ad=1.935
pd=7.29
as=3.42
ps=14.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l_700_0 sig_type=std_logic lab=P1}
C {lab_pin.sym} 740 -30 0 1 {name=l_740_-30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 30 0 1 {name=l_740_30 sig_type=std_logic lab=P1}
C {lab_pin.sym} 740 0 0 1 {name=l_740_0 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MAD2
W=6
L=2
nf=2
mult=1
ad=1.935
pd=7.29
as=3.42
ps=14.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l_940_0 sig_type=std_logic lab=P2}
C {lab_pin.sym} 980 -30 0 1 {name=l_980_-30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 30 0 1 {name=l_980_30 sig_type=std_logic lab=P2}
C {lab_pin.sym} 980 0 0 1 {name=l_980_0 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MAS1
W=18
L=2
nf=6
mult=1
ad=5.805
pd=21.87
as=7.29
ps=28.86
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l_1180_0 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 -30 0 1 {name=l_1220_-30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 30 0 1 {name=l_1220_30 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 0 0 1 {name=l_1220_0 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MAS2
W=18
L=2
nf=6
mult=1
ad=5.805
pd=21.87
as=7.29
ps=28.86
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l_-20_200 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 170 0 1 {name=l_20_170 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 230 0 1 {name=l_20_230 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 200 0 1 {name=l_20_200 sig_type=std_logic lab=AVDD}
