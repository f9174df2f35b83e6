* ==========================================================================
* sparams_ports.sp  port voltages of the test two-port, bench style
* ==========================================================================
.include sparams_twoport.sp

* --------------------------------------------------------------------------
* Ports
* --------------------------------------------------------------------------
* Each port is a 1 V EMF behind 50 ohm; only one EMF is on at a time.

Vdrive1  emf1  0      dc 0  ac 1
Rport1   emf1  rfin   50
Vdrive2  emf2  0      dc 0  ac 0
Rport2   emf2  rfout  50

Xdut     rfin  rfout  sparams_twoport

* --------------------------------------------------------------------------
* Sweeps
* --------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Port 1 driven
ac lin 81 2.40G 2.48G
wrdata sp_band_port1.dat v(rfin) v(rfout)
ac lin 300 0.1G 30G
wrdata sp_wide_port1.dat v(rfin) v(rfout)

* Port 2 driven
alter @vdrive1[acmag] = 0
alter @vdrive2[acmag] = 1
ac lin 81 2.40G 2.48G
wrdata sp_band_port2.dat v(rfin) v(rfout)
ac lin 300 0.1G 30G
wrdata sp_wide_port2.dat v(rfin) v(rfout)
.endc

.end
