v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m sanecells.views.schematic from build/sizing/neuron.json. Change the sizing, then rewrite this file.} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=DVDD}
C {iopin.sym} -400 40 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p4 lab=IN}
C {ipin.sym} -400 80 0 0 {name=p5 lab=VTH}
C {ipin.sym} -400 100 0 0 {name=p6 lab=IBIAS}
C {opin.sym} -400 120 0 0 {name=p7 lab=SPIKE}
C {opin.sym} -400 140 0 0 {name=p8 lab=VMEM}
C {lab_pin.sym} 80 0 0 0 {name=l_80_0 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 20 0 0 {name=l_80_20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 40 0 0 {name=l_80_40 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 60 0 0 {name=l_80_60 sig_type=std_logic lab=CBIAS}
C {lab_pin.sym} 80 80 0 0 {name=l_80_80 sig_type=std_logic lab=PBIAS}
C {neuron_bias.sym} 200 0 0 0 {name=xbias}
C {lab_pin.sym} 580 0 0 0 {name=l_580_0 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 580 20 0 0 {name=l_580_20 sig_type=std_logic lab=IN}
C {lab_pin.sym} 580 40 0 0 {name=l_580_40 sig_type=std_logic lab=VMEM}
C {lab_pin.sym} 580 60 0 0 {name=l_580_60 sig_type=std_logic lab=CBIAS}
C {neuron_mirror.sym} 700 0 0 0 {name=xmirror}
C {lab_pin.sym} 80 200 0 0 {name=l_80_200 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 220 0 0 {name=l_80_220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 240 0 0 {name=l_80_240 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 260 0 0 {name=l_80_260 sig_type=std_logic lab=VMEM}
C {neuron_leak.sym} 200 200 0 0 {name=xleak}
C {lab_pin.sym} 580 200 0 0 {name=l_580_200 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 580 220 0 0 {name=l_580_220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 240 0 0 {name=l_580_240 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 580 260 0 0 {name=l_580_260 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 280 0 0 {name=l_580_280 sig_type=std_logic lab=VMEM}
C {lab_pin.sym} 580 300 0 0 {name=l_580_300 sig_type=std_logic lab=P1}
C {lab_pin.sym} 580 320 0 0 {name=l_580_320 sig_type=std_logic lab=P2}
C {lab_pin.sym} 580 340 0 0 {name=l_580_340 sig_type=std_logic lab=PBIAS}
C {neuron_preamp.sym} 700 200 0 0 {name=xpreamp}
C {lab_pin.sym} 80 460 0 0 {name=l_80_460 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 480 0 0 {name=l_80_480 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 500 0 0 {name=l_80_500 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 520 0 0 {name=l_80_520 sig_type=std_logic lab=O2}
C {lab_pin.sym} 80 540 0 0 {name=l_80_540 sig_type=std_logic lab=P1}
C {lab_pin.sym} 80 560 0 0 {name=l_80_560 sig_type=std_logic lab=P2}
C {neuron_stage.sym} 200 460 0 0 {name=xstage}
C {lab_pin.sym} 580 460 0 0 {name=l_580_460 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 580 480 0 0 {name=l_580_480 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l_580_500 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 520 0 0 {name=l_580_520 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 580 540 0 0 {name=l_580_540 sig_type=std_logic lab=O2}
C {neuron_output.sym} 700 460 0 0 {name=xoutput}
C {lab_pin.sym} 80 680 0 0 {name=l_80_680 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 700 0 0 {name=l_80_700 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 720 0 0 {name=l_80_720 sig_type=std_logic lab=VMEM}
C {lab_pin.sym} 80 740 0 0 {name=l_80_740 sig_type=std_logic lab=CBIAS}
C {lab_pin.sym} 80 760 0 0 {name=l_80_760 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 80 780 0 0 {name=l_80_780 sig_type=std_logic lab=RESET}
C {neuron_refractory.sym} 200 680 0 0 {name=xrefractory}
C {lab_pin.sym} 580 680 0 0 {name=l_580_680 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 580 700 0 0 {name=l_580_700 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 580 720 0 0 {name=l_580_720 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 740 0 0 {name=l_580_740 sig_type=std_logic lab=SPIKE}
C {lab_pin.sym} 580 760 0 0 {name=l_580_760 sig_type=std_logic lab=RESET}
C {neuron_shifter.sym} 700 680 0 0 {name=xshifter}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CM model=cap_mim_m3_1 W=9 L=9 MF=4 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l_1100_-30 sig_type=std_logic lab=VMEM}
C {lab_pin.sym} 1100 30 0 1 {name=l_1100_30 sig_type=std_logic lab=VSS}
