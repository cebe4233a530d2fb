Code-0 current of a synapse branch array

* The run script fills PDK_ROOT, CORNER and TEMP before ngspice reads the deck,
* because ngspice does not expand environment variables in a .lib line.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER
.temp $TEMP

* Keep gmin far below its default, so that junction gmin does not read as leakage
.option gmin=1e-18

* Hold the cascode gate at 1.0 V from an ideal source. The synapse has no
* cascode bias yet, and 1.0 V keeps the shared node near 0.5 V at full code.
.param cascode_gate = 1.0

* Unit reference, two 12 um fingers at 2 um
Iref 0 reference 6.25n
XMreference reference reference 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 nf=2
Vcascode cascode 0 {cascode_gate}
Vbit bit 0 0

* Weight branch with one switch
.subckt single_branch common gate bit units=1
XMswitch common bit tail 0 sky130_fd_pr__nfet_g5v0d10v5 w={units*0.84} l=0.5 nf={units*2}
XMunit tail gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={units*24} l=2 nf={units*2}
.ends

* Weight branch with two switches in series
.subckt stacked_branch common gate bit units=1
XMupper common bit middle 0 sky130_fd_pr__nfet_g5v0d10v5 w={units*0.84} l=0.5 nf={units*2}
XMlower middle bit tail 0 sky130_fd_pr__nfet_g5v0d10v5 w={units*0.84} l=0.5 nf={units*2}
XMunit tail gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={units*24} l=2 nf={units*2}
.ends

* Four binary-weighted branches under one cascode, every bit driven by node bit
.subckt single_array out cascode gate bit
XMcascode out cascode common 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=2
X0 common gate bit single_branch units=1
X1 common gate bit single_branch units=2
X2 common gate bit single_branch units=4
X3 common gate bit single_branch units=8
.ends

.subckt stacked_array out cascode gate bit
XMcascode out cascode common 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=2
X0 common gate bit stacked_branch units=1
X1 common gate bit stacked_branch units=2
X2 common gate bit stacked_branch units=4
X3 common gate bit stacked_branch units=8
.ends

* Both arrays at three output voltages
Vsingle0p5 single0p5 0 0.5
Vsingle2p3 single2p3 0 2.3
Vsingle2p8 single2p8 0 2.8
Xsingle0p5 single0p5 cascode reference bit single_array
Xsingle2p3 single2p3 cascode reference bit single_array
Xsingle2p8 single2p8 cascode reference bit single_array

Vstacked0p5 stacked0p5 0 0.5
Vstacked2p3 stacked2p3 0 2.3
Vstacked2p8 stacked2p8 0 2.8
Xstacked0p5 stacked0p5 cascode reference bit stacked_array
Xstacked2p3 stacked2p3 cascode reference bit stacked_array
Xstacked2p8 stacked2p8 cascode reference bit stacked_array

.control

* Print code 0 and code 15 output currents in pA
foreach code 0 15
  if $code = 0
    alter vbit dc=0
  else
    alter vbit dc=1.8
  end
  op
  foreach arrangement single stacked
    foreach out 0p5 2p3 2p8
      let value = -i(v{$arrangement}{$out})*1e12
      echo "${CORNER}_${TEMP}c_{$arrangement}_code{$code}_{$out}v_pa = $&value"
    end
  end
  let common_v = v(xsingle2p3.common)
  echo "${CORNER}_${TEMP}c_single_code{$code}_2p3v_common_v = $&common_v"
end
.endc
.end
