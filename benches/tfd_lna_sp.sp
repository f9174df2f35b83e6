S-parameters and edge stability of the TFD LNA
* ==========================================================================
* tfd_lna_sp.sp  two port runs for S-parameters and mu
* ==========================================================================

* Supply
Vcc   vcc   0     {vdd}
Xdut  rfin  rfout vcc 0 tfd_lna

* Ports, 1 V EMF behind 50 ohm on the driven side
Vp1   p1    0     dc 0 ac 1
Rp1   p1    rfin  50
Vp2   p2    0     dc 0 ac 0
Rp2   p2    rfout 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Port 1 driven
ac lin 17 2.40g 2.48g
wrdata sp_band_port1.dat v(rfin) v(rfout)
ac dec 50 0.1g 30g
wrdata sp_wide_port1.dat v(rfin) v(rfout)

* Port 2 driven
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac lin 17 2.40g 2.48g
wrdata sp_band_port2.dat v(rfin) v(rfout)
ac dec 50 0.1g 30g
wrdata sp_wide_port2.dat v(rfin) v(rfout)
.endc
.end
