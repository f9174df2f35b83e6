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
let ic1 = (@q.xdut.xq1a.qnpn13g2[ic] + @q.xdut.xq1b.qnpn13g2[ic] + @q.xdut.xq1c.qnpn13g2[ic] + @q.xdut.xq1d.qnpn13g2[ic] + @q.xdut.xq1e.qnpn13g2[ic] + @q.xdut.xq1f.qnpn13g2[ic]) * 1000
let ic3 = (@q.xdut.xq3a.qnpn13g2[ic] + @q.xdut.xq3b.qnpn13g2[ic] + @q.xdut.xq3c.qnpn13g2[ic] + @q.xdut.xq3d.qnpn13g2[ic]) * 1000

* Branch currents from VCC, for the hand sum against idd
let i_load      = (@q.xdut.xq2a.qnpn13g2[ic] + @q.xdut.xq2b.qnpn13g2[ic] + @q.xdut.xqea1.qnpn13g2[ib] + @q.xdut.xqea2.qnpn13g2[ib]) * 1000
let i_follower  = ic3
let i_servo     = (@n.xdut.xmla.nsg13_hv_pmos[ids] + @n.xdut.xmlb.nsg13_hv_pmos[ids] + @n.xdut.xmp1.nsg13_hv_pmos[ids]) * 1000
let i_reference = (@n.xdut.xmnr.nsg13_hv_nmos[ids] + @q.xdut.xqeb1.qnpn13g2[ib] + @q.xdut.xqeb2.qnpn13g2[ib]) * 1000
let i_replica3  = (@n.xdut.xmp3.nsg13_hv_pmos[ids]) * 1000
let i_cascode   = (@q.xdut.xqm.qnpn13g2[ic] + @q.xdut.xqm.qnpn13g2[ib] + @n.xdut.xmns.nsg13_hv_nmos[ids] + @q.xdut.xq2a.qnpn13g2[ib] + @q.xdut.xq2b.qnpn13g2[ib]) * 1000
let i_sink      = (@n.xdut.xmpx.nsg13_hv_pmos[ids]) * 1000
let i_core      = (@n.xdut.xmpa.nsg13_hv_pmos[ids] + @n.xdut.xmpb.nsg13_hv_pmos[ids]) * 1000
let i_startup   = (@q.xdut.xqsu1.qnpn13g2[ic] + @q.xdut.xqsu2.qnpn13g2[ic] + @q.xdut.xqsu3.qnpn13g2[ic] + @q.xdut.xqsu4.qnpn13g2[ic]) * 1000
let i_sum       = i_load + i_follower + i_servo + i_reference + i_replica3 + i_cascode + i_sink + i_core + i_startup

* V_CE of every npn13G2 group
let vce = vector(11)
let vce[0] = v(xdut.c1) - v(xdut.e1)
let vce[1] = v(xdut.out) - v(xdut.c1)
let vce[2] = v(xdut.c3) - v(xdut.fb)
let vce[3] = v(xdut.na)
let vce[4] = v(xdut.pg) - v(xdut.eb)
let vce[5] = v(xdut.su)
let vce[6] = v(xdut.n3) - v(xdut.er3)
let vce[7] = v(vcc) - v(xdut.d3)
let vce[8] = v(xdut.eo) - v(xdut.ea)
let vce[9] = v(xdut.mb) - v(xdut.eb2)
let vce[10] = v(xdut.vb2)
let vce1 = vce[0]
let vce2 = vce[1]
let vce3 = vce[2]
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
print vce

echo "idd_ma = $&idd"
echo "ic1_ma = $&ic1"
echo "ic3_ma = $&ic3"
echo "i_load_ma = $&i_load"
echo "i_follower_ma = $&i_follower"
echo "i_servo_ma = $&i_servo"
echo "i_reference_ma = $&i_reference"
echo "i_replica3_ma = $&i_replica3"
echo "i_cascode_ma = $&i_cascode"
echo "i_sink_ma = $&i_sink"
echo "i_core_ma = $&i_core"
echo "i_startup_ma = $&i_startup"
echo "i_sum_ma = $&i_sum"
echo "vce1_v = $&vce1"
echo "vce2_v = $&vce2"
echo "vce3_v = $&vce3"
echo "vce_max_v = $&vce_max"
echo "vce_min_v = $&vce_min"
.endc
.end
