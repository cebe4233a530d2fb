* MiM arrays: plate-to-plate capacitance against the kit's units
* Each top plate is driven with 1 V of AC and each bottom plate is held at ground by a
* 0 V source, so the source current gives the plate-to-plate capacitance alone. The
* capacitance from either plate to the substrate does not flow through it.

* mim_array and four kit units of 4 um x 4 um, its active units
Vta ta 0 dc 0 ac 1
Vba ba 0 0
Xarray ta ba mim_array
Vtak tak 0 dc 0 ac 1
Vbak bak 0 0
Xak1 tak bak sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xak2 tak bak sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xak3 tak bak sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xak4 tak bak sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* mim_plate and its four kit units of 4 um x 4 um
Vtp tp 0 dc 0 ac 1
Vbp bp 0 0
Xplate tp bp mim_plate
Vtpk tpk 0 dc 0 ac 1
Vbpk bpk 0 0
Xpk1 tpk bpk sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xpk2 tpk bpk sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xpk3 tpk bpk sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xpk4 tpk bpk sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* mim_plate_wide, the neuron's membrane, and its four kit units of 9 um x 9 um
Vtw tw 0 dc 0 ac 1
Vbw bw 0 0
Xwide tw bw mim_plate_wide
Vtwk twk 0 dc 0 ac 1
Vbwk bwk 0 0
Xwk1 twk bwk sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xwk2 twk bwk sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xwk3 twk bwk sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xwk4 twk bwk sky130_fd_pr__cap_mim_m3_1 w=9 l=9

.control
ac lin 1 1meg 1meg

* capacitance in fF from the imaginary part of each bottom-plate current
let omega = 2 * pi * real(frequency)
let array_ff = imag(i(Vba)) / omega * 1e15
let array_kit_ff = imag(i(Vbak)) / omega * 1e15
let plate_ff = imag(i(Vbp)) / omega * 1e15
let plate_kit_ff = imag(i(Vbpk)) / omega * 1e15
let wide_ff = imag(i(Vbw)) / omega * 1e15
let wide_kit_ff = imag(i(Vbwk)) / omega * 1e15
let array_error = 100 * abs(array_ff / array_kit_ff - 1)
let plate_error = 100 * abs(plate_ff / plate_kit_ff - 1)
let wide_error = 100 * abs(wide_ff / wide_kit_ff - 1)

echo "array_ff = $&array_ff"
echo "array_kit_ff = $&array_kit_ff"
echo "plate_ff = $&plate_ff"
echo "plate_kit_ff = $&plate_kit_ff"
echo "wide_ff = $&wide_ff"
echo "wide_kit_ff = $&wide_kit_ff"
echo "array_error_pct = $&array_error"
echo "plate_error_pct = $&plate_error"
echo "wide_error_pct = $&wide_error"
echo "capacitance_error_pct = $&array_error"
echo "capacitance_error_pct = $&plate_error"
echo "capacitance_error_pct = $&wide_error"
.endc
.end
