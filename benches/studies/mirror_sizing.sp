Sizing of the wide-swing cascode mirrors

* The run script fills PDK_ROOT, CORNER and TEMP before ngspice reads the deck,
* because ngspice does not expand environment variables in a .lib line.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER
.temp $TEMP

* Keep gmin well under the 10 pA that is 0.1% of the lowest input current
.option gmin=1e-15

* Cascode bias currents
.param nfet_bias_current = 25n
.param pfet_bias_current = 40n

* Sizes are written as plain numbers, as the cell netlists write them. The 1 um and 2 um
* lengths sit on model bin edges, and the bin that ngspice picks there changed when nf
* was written as an expression.
.subckt nfet_mirror IN OUT BIAS RAIL B
XM1 SIN IN RAIL B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2
XM2 SOUT IN RAIL B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2
XMC1 IN BIAS SIN B sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1 nf=8
XMC2 OUT BIAS SOUT B sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1 nf=8
XMB BIAS BIAS RAIL B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 nf=2
.ends

.subckt pfet_mirror IN OUT BIAS RAIL B
XM1 SIN IN RAIL B sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 nf=2
XM2 SOUT IN RAIL B sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 nf=2
XMC1 IN BIAS SIN B sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 nf=8
XMC2 OUT BIAS SOUT B sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 nf=8
XMB BIAS BIAS RAIL B sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 nf=2
.ends

* One operating point of each cell
.subckt nfet_point input=100n output=1.65 bias=25n
Vsupply supply 0 3.3
Iin supply in {input}
Ibias supply cascode {bias}
Vout out 0 {output}
Xmirror in out cascode 0 0 nfet_mirror
.ends

.subckt pfet_point input=100n output=1.65 bias=40n
Vsupply supply 0 3.3
Iin in 0 {input}
Ibias cascode 0 {bias}
Vout out 0 {output}
Xmirror in out cascode supply supply pfet_mirror
.ends

* Place every point: 10 nA and 100 nA in, OUT at 0.5 V, 1.65 V and 2.8 V
Xnfet_10n_lo nfet_point input=10n output=0.5 bias={nfet_bias_current}
Xnfet_10n_mid nfet_point input=10n output=1.65 bias={nfet_bias_current}
Xnfet_10n_hi nfet_point input=10n output=2.8 bias={nfet_bias_current}
Xnfet_100n_lo nfet_point input=100n output=0.5 bias={nfet_bias_current}
Xnfet_100n_mid nfet_point input=100n output=1.65 bias={nfet_bias_current}
Xnfet_100n_hi nfet_point input=100n output=2.8 bias={nfet_bias_current}

Xpfet_10n_lo pfet_point input=10n output=0.5 bias={pfet_bias_current}
Xpfet_10n_mid pfet_point input=10n output=1.65 bias={pfet_bias_current}
Xpfet_10n_hi pfet_point input=10n output=2.8 bias={pfet_bias_current}
Xpfet_100n_lo pfet_point input=100n output=0.5 bias={pfet_bias_current}
Xpfet_100n_mid pfet_point input=100n output=1.65 bias={pfet_bias_current}
Xpfet_100n_hi pfet_point input=100n output=2.8 bias={pfet_bias_current}

* The same pfet mirror at the neuron's 25 nA bias, for the record
Xpfet25_10n_lo pfet_point input=10n output=0.5 bias=25n
Xpfet25_10n_mid pfet_point input=10n output=1.65 bias=25n
Xpfet25_10n_hi pfet_point input=10n output=2.8 bias=25n
Xpfet25_100n_lo pfet_point input=100n output=0.5 bias=25n
Xpfet25_100n_mid pfet_point input=100n output=1.65 bias=25n
Xpfet25_100n_hi pfet_point input=100n output=2.8 bias=25n

.control
op

* Name figures after the sign-off corner, because a minus sign cannot stand in a figure name
set place = $CORNER
if $TEMP < 0
  set place = ${CORNER}_cold
end
if $TEMP > 100
  set place = ${CORNER}_hot
end

* Thermal voltage at this temperature
let thermal = 1.380649e-23 * ($TEMP + 273.15) / 1.602176634e-19

* Current sign and rail of each kind
let sign_nfet = -1
let sign_pfet = 1
let sign_pfet25 = 1
let rail_nfet = 0
let rail_pfet = 3.3
let rail_pfet25 = 3.3

* Print error with sign, and VDS of M1 and M2 in volts and in thermal voltages
foreach kind nfet pfet pfet25
  let worst = 0
  foreach input 10n 100n
    foreach level lo mid hi
      let output = sign_{$kind} * i(v.x{$kind}_{$input}_{$level}.vout)
      let vds_in = abs(v(x{$kind}_{$input}_{$level}.xmirror.sin) - rail_{$kind})
      let vds_out = abs(v(x{$kind}_{$input}_{$level}.xmirror.sout) - rail_{$kind})
      let vds_in_ut = vds_in / thermal
      let error = (output / {$input} - 1) * 100
      let worst = (worst + abs(error) + abs(worst - abs(error))) / 2
      echo "{$place}_{$kind}_{$input}_{$level}_error_pct = $&error"
      echo "{$place}_{$kind}_{$input}_{$level}_vds_m1_v = $&vds_in"
      echo "{$place}_{$kind}_{$input}_{$level}_vds_m2_v = $&vds_out"
      echo "{$place}_{$kind}_{$input}_{$level}_vds_m1_ut = $&vds_in_ut"
    end
  end
  echo "{$place}_{$kind}_worst_error_pct = $&worst"
end
.endc
.end
