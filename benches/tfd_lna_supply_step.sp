supply steps of the TFD LNA between 1.71 and 1.89 V
* ==========================================================================
* tfd_lna_supply_step.sp  supply steps up and down, current and V_CE
* ==========================================================================

* The run starts at the corner's vdd and moves to 1.71 V at 1 us, so that
* both steps span the whole supply range at every corner.
Vcc   vcc   0     pwl(0 {vdd} 1u {vdd} 1.01u 1.71 5u 1.71 5.01u 1.89 11u 1.89 11.01u 1.71 17u 1.71)
Xdut  rfin  rfout vcc 0 tfd_lna
Rsrc  rfin  0     50
Rload rfout 0     50

.control
set num_threads=1
tran 1n 17u 0 5n
set wr_singlescale
set wr_vecnames

* Supply current and V_CE of every npn13G2 group
let idd   = -i(vcc) * 1000
let vce_1 = v(xdut.c1) - v(xdut.e1)
let vce_2 = v(xdut.out) - v(xdut.c1)
let vce_3 = v(xdut.c3) - v(xdut.fb)
let vce_4 = v(xdut.na)
let vce_5 = v(xdut.pg) - v(xdut.eb)
let vce_6 = v(xdut.su)
let vce_7 = v(xdut.n3) - v(xdut.er3)
let vce_8 = v(vcc) - v(xdut.d3)
let vce_9 = v(xdut.eo) - v(xdut.ea)
let vce_10 = v(xdut.mb) - v(xdut.eb2)
let vce_11 = v(xdut.vb2)
wrdata supply_step.dat idd vce_1 vce_2 vce_3 vce_4 vce_5 vce_6 vce_7 vce_8 vce_9 vce_10 vce_11
.endc
.end
