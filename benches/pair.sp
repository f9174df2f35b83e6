pair offset of the matched npn13G2 pair at 100 uA a side
* ==========================================================================
* pair.sp  V_BE offset of npn_pair_n8, each side diode-connected
* ==========================================================================

* Supply and bias
Vcc   vcc  0    {vdd}
Ia    vcc  ca   100u
Ib    vcc  cb   100u

* Pair, collector tied to base on each side
Xdut  ca cb ca cb 0 0  npn_pair_n8

* Offsets of a few uV are read, far below the default voltage tolerance.
.options reltol=1e-6 vntol=1e-10

.control
op
let offset = (v(ca) - v(cb)) * 1000
let magnitude = abs(offset)
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&magnitude"
.endc
.end
