* Mirror ratio error of nfet_mirror and pfet_mirror

* Keep gmin far under the 10 pA that is 0.1% of the lowest input current
.option gmin=1e-15

* Cascode bias currents. The pfet mirror takes 40 nA, because at 25 nA its M1 and M2
* keep only about three thermal voltages of VDS at -40 C, and the sizing study gives
* 0.70% at ss, -40 C, too close to the 1% row for an extracted layout.
.param nfet_bias = 25n
.param pfet_bias = 40n

* One nfet_mirror point. Input and output currents are read from the zero-volt
* source on IN and the source that holds OUT.
.subckt nfet_point supply input=100n output=1.65 bias=25n
Iin supply feed {input}
Vin feed in 0
Ibias supply cascode {bias}
Vout out 0 {output}
Xmirror in out cascode 0 0 nfet_mirror
.ends

* One pfet_mirror point, RAIL and B at the supply
.subckt pfet_point supply input=100n output=1.65 bias=40n
Iin feed 0 {input}
Vin in feed 0
Ibias cascode 0 {bias}
Vout out 0 {output}
Xmirror in out cascode supply supply pfet_mirror
.ends

Vsupply supply 0 {vdd}

* Place every point: 10 nA and 100 nA, OUT 0.5 V inside either rail and at mid-supply
Xnfet_10n_lo supply nfet_point input=10n output=0.5 bias={nfet_bias}
Xnfet_10n_mid supply nfet_point input=10n output={vdd/2} bias={nfet_bias}
Xnfet_10n_hi supply nfet_point input=10n output={vdd-0.5} bias={nfet_bias}
Xnfet_100n_lo supply nfet_point input=100n output=0.5 bias={nfet_bias}
Xnfet_100n_mid supply nfet_point input=100n output={vdd/2} bias={nfet_bias}
Xnfet_100n_hi supply nfet_point input=100n output={vdd-0.5} bias={nfet_bias}

Xpfet_10n_lo supply pfet_point input=10n output=0.5 bias={pfet_bias}
Xpfet_10n_mid supply pfet_point input=10n output={vdd/2} bias={pfet_bias}
Xpfet_10n_hi supply pfet_point input=10n output={vdd-0.5} bias={pfet_bias}
Xpfet_100n_lo supply pfet_point input=100n output=0.5 bias={pfet_bias}
Xpfet_100n_mid supply pfet_point input=100n output={vdd/2} bias={pfet_bias}
Xpfet_100n_hi supply pfet_point input=100n output={vdd-0.5} bias={pfet_bias}

.control
op

* Set the output current sign of each cell
let sign_nfet = -1
let sign_pfet = 1

* Print each error as a magnitude for the row and with its sign for reading
foreach kind nfet pfet
  foreach input 10n 100n
    foreach level lo mid hi
      let input_current = i(v.x{$kind}_{$input}_{$level}.vin)
      let output_current = sign_{$kind} * i(v.x{$kind}_{$input}_{$level}.vout)
      let error = (output_current / input_current - 1) * 100
      let magnitude = abs(error)
      echo "ratio_error_pct = $&magnitude"
      echo "{$kind}_{$input}_{$level}_error_pct = $&error"
    end
  end
end
.endc
.end
