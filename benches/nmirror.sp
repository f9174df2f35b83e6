nmirror current ratio of hv_nmirror_1to1, output held at the input's V_DS
* ==========================================================================
* nmirror.sp  systematic and mismatch error of the nmos mirror
* ==========================================================================

* Supply and reference
Vdd    vdd   0     {vdd}
Iin    vdd   in    40u

* Mirror, sources and substrate grounded
Xdut   in    out   0     0     hv_nmirror_1to1

* Output held at V(IN); Vsense carries the output current into OUT.
Ehold  hold  0     in    0     1
Vsense hold  out   0

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
op
let ratio = i(vsense) / 40u
let error = (ratio - 1) * 100
let magnitude = abs(error)
let vds = v(in)
echo "vds_v = $&vds"
echo "error_pct = $&error"
echo "error_abs_pct = $&magnitude"
.endc
.end
