* ==========================================================================
* noise_attenuator.sp  6 dB pi attenuator on the LNA's noise bench
* ==========================================================================

* 6 dB pi attenuator, 50 ohm both sides
R1     rfin   0      150.4760
R2     rfin   rfout  37.35188
R3     rfout  0      150.4760

* Source, noisy at the circuit temperature
vsrc   src    0      dc 0 ac 1
rsrc   src    rfin   50

* Load, left out of the noise as the noise figure asks
rload  rfout  0      50 noisy=0

.control
set num_threads=1
noise v(rfout) vsrc lin 17 2.40g 2.48g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
