operating point of the TFD LNA
* ==========================================================================
* tfd_lna_op.sp  supply current, collector currents and V_CE
* ==========================================================================

* Supply and ports
Vcc   vcc   0     {vdd}
Xdut  rfin  rfout vcc 0 tfd_lna
Rsrc  rfin  0     50
Rload rfout 0     50

.control
set num_threads=1
op

* Supply and collector currents
let idd = -i(vcc) * 1000
let ic1 = (@q.xdut.xq1a.qnpn13g2[ic] + @q.xdut.xq1b.qnpn13g2[ic] + @q.xdut.xq1c.qnpn13g2[ic] + @q.xdut.xq1d.qnpn13g2[ic]) * 1000
let ic3 = (@q.xdut.xq3a.qnpn13g2[ic] + @q.xdut.xq3b.qnpn13g2[ic] + @q.xdut.xq3c.qnpn13g2[ic] + @q.xdut.xq3d.qnpn13g2[ic]) * 1000

* V_CE of every npn13G2 group
let vce = vector(11)
let vce[0] = v(xdut.c1) - v(xdut.e1)
let vce[1] = v(xdut.out) - v(xdut.c1)
let vce[2] = v(xdut.c3) - v(xdut.fb)
let vce[3] = v(xdut.na)
let vce[4] = v(xdut.pg) - v(xdut.eb)
let vce[5] = v(xdut.su)
let vce[6] = v(xdut.sd)
let vce[7] = v(xdut.n1) - v(xdut.er1)
let vce[8] = v(xdut.n3) - v(xdut.er3)
let vce[9] = v(xdut.vb2) - v(xdut.sd)
let vce[10] = v(vcc) - v(xdut.d3)
let vce1 = vce[0]
let vce2 = vce[1]
let vce3 = vce[2]
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
print vce

echo "idd_ma = $&idd"
echo "ic1_ma = $&ic1"
echo "ic3_ma = $&ic3"
echo "vce1_v = $&vce1"
echo "vce2_v = $&vce2"
echo "vce3_v = $&vce3"
echo "vce_max_v = $&vce_max"
echo "vce_min_v = $&vce_min"
.endc
.end
