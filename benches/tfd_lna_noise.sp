noise figure of the TFD LNA
* ==========================================================================
* tfd_lna_noise.sp  input-referred noise over the band
* ==========================================================================

* Supply, 50 ohm source and load
Vcc   vcc   0     {vdd}
Xdut  rfin  rfout vcc 0 tfd_lna
Vsrc  src   0     dc 0 ac 1
Rsrc  src   rfin  50
* The load is kept noiseless, because its noise is no part of the
* amplifier's noise figure and would add (T/290)/G_A to F.
Rload rfout 0     50    noisy=0

.control
set num_threads=1
noise v(rfout) vsrc lin 17 2.40g 2.48g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
