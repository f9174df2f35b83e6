rarray_p10 ratio of the two halves of rppd_array_p10_w2_l5p4
* ==========================================================================
* rarray_p10.sp  ratio error of the LNA load's two halves
* ==========================================================================

* Supply and drive, a tenth of the supply across each half
Vdd     vdd     0       {vdd}
Edrive  drive   0       vdd     0       0.1

* Array, B driven from the end that the turned routing maps onto A1
Xdut    drive   sa      sb      drive   0       rppd_array_p10_w2_l5p4
Vsa     sa      0       0
Vsb     sb      0       0

.options reltol=1e-7 abstol=1e-15 vntol=1e-10

.control
op
let resistance_a = v(drive) / i(vsa)
let resistance_b = v(drive) / i(vsb)
let error = (resistance_a / resistance_b - 1) * 100
let magnitude = abs(error)
echo "r_a_ohm = $&resistance_a"
echo "r_b_ohm = $&resistance_b"
echo "ratio_error_pct = $&error"
echo "ratio_error_abs_pct = $&magnitude"
.endc
.end
