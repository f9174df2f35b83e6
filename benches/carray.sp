carray ratio of the two halves of cmim_array_n8_w6
* ==========================================================================
* carray.sp  ratio error of the common-centroid cap_cmim halves
* ==========================================================================

* Supply, and the plates held at half of it
Vdd     vdd     0       {vdd}
Ebias   bias    0       vdd     0       0.5

* One copy a half, its top plate driven and every other port at AC ground
Xa      ta      bias    bias    bias    0       cmim_array_n8_w6
Xb      bias    bias    tb      bias    0       cmim_array_n8_w6
Va      ta      bias    dc 0 ac 1
Vb      tb      bias    dc 0 ac 1

.control
ac lin 1 10meg 10meg
let capacitance_a = imag(-i(va)) / (2 * pi * 10e6)
let capacitance_b = imag(-i(vb)) / (2 * pi * 10e6)
let ca_ff = capacitance_a * 1e15
let cb_ff = capacitance_b * 1e15
let error = (ca_ff / cb_ff - 1) * 100
let magnitude = abs(error)
echo "c_a_ff = $&ca_ff"
echo "c_b_ff = $&cb_ff"
echo "ratio_error_pct = $&error"
echo "ratio_error_abs_pct = $&magnitude"
.endc
.end
