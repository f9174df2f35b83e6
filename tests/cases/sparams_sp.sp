* ==========================================================================
* sparams_sp.sp  ngspice S-parameter analysis of the test two-port
* ==========================================================================
.include sparams_twoport.sp

* --------------------------------------------------------------------------
* Ports
* --------------------------------------------------------------------------

Vport1  rfin   0      dc 0  ac 1  portnum 1  z0 50
Vport2  rfout  0      dc 0  ac 1  portnum 2  z0 50

Xdut    rfin   rfout  sparams_twoport

* --------------------------------------------------------------------------
* Sweeps
* --------------------------------------------------------------------------
* Both files sweep linearly so that their points pair up. A decade sweep
* would not, since sp stops short of 30 GHz where ac ends on it.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

sp lin 81 2.40G 2.48G
wrdata sp_check_band.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 300 0.1G 30G
wrdata sp_check_wide.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
