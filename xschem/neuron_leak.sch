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
C {iopin.sym} -200 60 0 0 {name=p4 lab=VMEM}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNK1
W=4
L=2
nf=2
mult=1
ad=1.29
pd=5.29
as=2.28
ps=10.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l_20_-30 sig_type=std_logic lab=KR}
C {lab_pin.sym} 20 30 0 1 {name=l_20_30 sig_type=std_logic lab=KN1}
C {lab_pin.sym} 20 0 0 1 {name=l_20_0 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 0 0 0 {name=MNK2
W=4
L=2
nf=2
mult=1
ad=1.29
pd=5.29
as=2.28
ps=10.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l_220_0 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 260 -30 0 1 {name=l_260_-30 sig_type=std_logic lab=KN1}
C {lab_pin.sym} 260 30 0 1 {name=l_260_30 sig_type=std_logic lab=KN2}
C {lab_pin.sym} 260 0 0 1 {name=l_260_0 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 0 0 0 {name=MNK3
W=4
L=2
nf=2
mult=1
ad=1.29
pd=5.29
as=2.28
ps=10.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=l_460_0 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 500 -30 0 1 {name=l_500_-30 sig_type=std_logic lab=KN2}
C {lab_pin.sym} 500 30 0 1 {name=l_500_30 sig_type=std_logic lab=KN3}
C {lab_pin.sym} 500 0 0 1 {name=l_500_0 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=MNK4
W=4
L=2
nf=2
mult=1
ad=1.29
pd=5.29
as=2.28
ps=10.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l_700_0 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 740 -30 0 1 {name=l_740_-30 sig_type=std_logic lab=KN3}
C {lab_pin.sym} 740 30 0 1 {name=l_740_30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l_740_0 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MKR
W=4
L=6
nf=2
mult=1
ad=1.29
pd=5.29
as=2.28
ps=10.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l_940_0 sig_type=std_logic lab=KR}
C {lab_pin.sym} 980 -30 0 1 {name=l_980_-30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 30 0 1 {name=l_980_30 sig_type=std_logic lab=KR}
C {lab_pin.sym} 980 0 0 1 {name=l_980_0 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MKP1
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
C {lab_pin.sym} 1180 0 0 0 {name=l_1180_0 sig_type=std_logic lab=KR}
C {lab_pin.sym} 1220 -30 0 1 {name=l_1220_-30 sig_type=std_logic lab=KP1}
C {lab_pin.sym} 1220 30 0 1 {name=l_1220_30 sig_type=std_logic lab=LK}
C {lab_pin.sym} 1220 0 0 1 {name=l_1220_0 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MKP2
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
C {lab_pin.sym} -20 200 0 0 {name=l_-20_200 sig_type=std_logic lab=KR}
C {lab_pin.sym} 20 170 0 1 {name=l_20_170 sig_type=std_logic lab=KP2}
C {lab_pin.sym} 20 230 0 1 {name=l_20_230 sig_type=std_logic lab=KP1}
C {lab_pin.sym} 20 200 0 1 {name=l_20_200 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 200 0 0 {name=MKP3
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
C {lab_pin.sym} 220 200 0 0 {name=l_220_200 sig_type=std_logic lab=KR}
C {lab_pin.sym} 260 170 0 1 {name=l_260_170 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 260 230 0 1 {name=l_260_230 sig_type=std_logic lab=KP2}
C {lab_pin.sym} 260 200 0 1 {name=l_260_200 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 200 0 0 {name=MKD
W=24
L=2
nf=6
mult=1
ad=7.74
pd=27.87
as=9.72
ps=36.86
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 460 200 0 0 {name=l_460_200 sig_type=std_logic lab=LK}
C {lab_pin.sym} 500 170 0 1 {name=l_500_170 sig_type=std_logic lab=LK}
C {lab_pin.sym} 500 230 0 1 {name=l_500_230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 200 0 1 {name=l_500_200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 200 0 0 {name=MKS1
W=4
L=2
nf=2
mult=1
ad=1.29
pd=5.29
as=2.28
ps=10.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l_700_200 sig_type=std_logic lab=LK}
C {lab_pin.sym} 740 170 0 1 {name=l_740_170 sig_type=std_logic lab=VMEM}
C {lab_pin.sym} 740 230 0 1 {name=l_740_230 sig_type=std_logic lab=L1}
C {lab_pin.sym} 740 200 0 1 {name=l_740_200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 200 0 0 {name=MKS2
W=4
L=2
nf=2
mult=1
ad=1.29
pd=5.29
as=2.28
ps=10.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 940 200 0 0 {name=l_940_200 sig_type=std_logic lab=LK}
C {lab_pin.sym} 980 170 0 1 {name=l_980_170 sig_type=std_logic lab=L1}
C {lab_pin.sym} 980 230 0 1 {name=l_980_230 sig_type=std_logic lab=L2}
C {lab_pin.sym} 980 200 0 1 {name=l_980_200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MKS3
W=4
L=2
nf=2
mult=1
ad=1.29
pd=5.29
as=2.28
ps=10.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l_1180_200 sig_type=std_logic lab=LK}
C {lab_pin.sym} 1220 170 0 1 {name=l_1220_170 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1220 230 0 1 {name=l_1220_230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l_1220_200 sig_type=std_logic lab=VSS}
