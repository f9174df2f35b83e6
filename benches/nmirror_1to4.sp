nmirror_1to4 current ratio of hv_nmirror_1to4, output held at the input's V_DS
* ==========================================================================
* nmirror_1to4.sp  ratio error of the 1:4 nmos mirror
* ==========================================================================

* Supply and reference
Vdd    vdd   0     {vdd}
Iin    vdd   in    40u

* Mirror, sources and substrate grounded
Xdut   in    out   0     0     hv_nmirror_1to4

* Output held at V(IN); Vsense carries the output current into OUT.
Ehold  hold  0     in    0     1
Vsense hold  out   0

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
op
let ratio = i(vsense) / (4 * 40u)
let error = (ratio - 1) * 100
let magnitude = abs(error)
let vds = v(in)
echo "vds_v = $&vds"
echo "error_pct = $&error"
echo "error_abs_pct = $&magnitude"
.endc
.end
