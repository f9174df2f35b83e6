pmirror_1to4 current ratio of hv_pmirror_1to4, output held at the input's V_DS
* ==========================================================================
* pmirror_1to4.sp  ratio error of the 1:4 pmos mirror
* ==========================================================================

* Supply and reference
Vdd    vdd   0     {vdd}
Iin    in    0     40u

* Mirror, sources and well on the supply
Xdut   in    out   vdd   vdd   hv_pmirror_1to4

* Output held at V(IN); Vsense carries the output current out of OUT.
Ehold  hold  0     in    0     1
Vsense out   hold  0

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
op
let ratio = i(vsense) / (4 * 40u)
let error = (ratio - 1) * 100
let magnitude = abs(error)
let vsd = v(vdd) - v(in)
echo "vsd_v = $&vsd"
echo "error_pct = $&error"
echo "error_abs_pct = $&magnitude"
.endc
.end
