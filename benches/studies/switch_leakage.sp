Off-state leakage of synapse weight switches

* The run script fills PDK_ROOT, CORNER and TEMP before ngspice reads the deck,
* because ngspice does not expand environment variables in a .lib line.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER
.temp $TEMP

* Keep gmin far below its default. ngspice places gmin across every junction,
* and the default 1 pS at 2.3 V would read as 2.3 pA of leakage.
.option gmin=1e-18

* Diffusion of one two-finger switch (0.42 um fingers, drain shared in the middle)
.param finger = 0.42
.param drain_length = 0.645
.param source_length = 0.57
.param drain_area = {finger*drain_length}
.param drain_perimeter = {2*(finger + drain_length)}
.param source_area = {2*finger*source_length}
.param source_perimeter = {4*(finger + source_length)}

* Switch held off, gate and body at VSS
.subckt switch drain source units=1 length=0.5
XM drain 0 source 0 sky130_fd_pr__nfet_g5v0d10v5 w={units*2*finger} l={length} nf={units*2}
+ ad={units*drain_area} pd={units*drain_perimeter} as={units*source_area} ps={units*source_perimeter}
.ends

* Switch arrangements, every drain at vd
.subckt arrangements vd=2.3
Vunit unit 0 {vd}
Xunit unit 0 switch

Vfour four 0 {vd}
Xfour1 four 0 switch
Xfour2 four 0 switch
Xfour3 four 0 switch
Xfour4 four 0 switch

Varray array 0 {vd}
Xbit0 array 0 switch units=1
Xbit1 array 0 switch units=2
Xbit2 array 0 switch units=4
Xbit3 array 0 switch units=8

Vstacked stacked 0 {vd}
Xupper stacked middle switch
Xlower middle 0 switch

Vstacked_array stacked_array 0 {vd}
Xupper0 stacked_array middle0 switch units=1
Xlower0 middle0 0 switch units=1
Xupper1 stacked_array middle1 switch units=2
Xlower1 middle1 0 switch units=2
Xupper2 stacked_array middle2 switch units=4
Xlower2 middle2 0 switch units=4
Xupper3 stacked_array middle3 switch units=8
Xlower3 middle3 0 switch units=8

Vlong1um long1um 0 {vd}
Xlong1um long1um 0 switch length=1

Vlong2um long2um 0 {vd}
Xlong2um long2um 0 switch length=2

Vlong2um_array long2um_array 0 {vd}
Xlong2um0 long2um_array 0 switch units=1 length=2
Xlong2um1 long2um_array 0 switch units=2 length=2
Xlong2um2 long2um_array 0 switch units=4 length=2
Xlong2um3 long2um_array 0 switch units=8 length=2
.ends

Xvd0p5 arrangements vd=0.5
Xvd2p3 arrangements vd=2.3
Xvd2p8 arrangements vd=2.8

.control
op

* Print every drain current in pA
foreach drain 0p5 2p3 2p8
  foreach group unit four array stacked stacked_array long1um long2um long2um_array
    let value = -i(v.xvd{$drain}.v{$group})*1e12
    echo "${CORNER}_${TEMP}c_{$group}_{$drain}v_pa = $&value"
  end
end
.endc
.end
