two-tone intercept of the TFD LNA
* ==========================================================================
* tfd_lna_iip3.sp  two tones at -40 and -35 dBm, output on the FFT grid
* ==========================================================================

* Supply and load
Vcc   vcc   0     {vdd}
Xdut  rfin  rfout vcc 0 tfd_lna
Rload rfout 0     50

* Two tones of 6.325 mV EMF each, -40 dBm available from 50 ohm
Vt1   t1    0     dc 0 sin(0 6.325m 2.435g)
Vt2   t2    t1    dc 0 sin(0 6.325m 2.445g)
Rsrc  t2    rfin  50

* IM3 sits 75 dB under the tones at -40 dBm, and the IIP3 script wants the
* free bins 30 dB under that. reltol=1e-5 left a floor near -103 dBc.
.options reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The first 1.6 us settle and are not saved. After 1.1 us the
* collector-current servo was still settling, and at fast_cold it left the
* free bins only 27 to 29 dB under IM3.

* Level 1, -40 dBm a tone
tran 5p 1800n 1600n 5p
linearize v(rfout)
wrdata iip3_1.dat v(rfout)

* Level 2, -35 dBm a tone
reset
alter @vt1[sin] = [ 0 11.25m 2.435g ]
alter @vt2[sin] = [ 0 11.25m 2.445g ]
tran 5p 1800n 1600n 5p
linearize v(rfout)
wrdata iip3_2.dat v(rfout)
.endc
.end
