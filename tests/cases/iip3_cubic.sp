two-tone intercept of a cubic of known intercept
* ==========================================================================
* iip3_cubic.sp  two-tone bench on a memoryless cubic
* ==========================================================================

* Available power a tone, dBm, and its EMF behind 50 ohm
.param level = -40
.param emf   = {sqrt(8 * 50 * 1e-3 * pwr(10, level / 10))}

* y = a1 x - a3 x^3, so A_IIP3 = sqrt(4/3 a1/a3) = 0.1 V, -10 dBm in 50 ohm
.param a1 = 1
.param a3 = 133.3333333

* Two tones in series behind 50 ohm
Vlow    tone  0     dc 0 sin(0 {emf} 2.435g)
Vhigh   tones tone  dc 0 sin(0 {emf} 2.445g)
Rsource tones rfin  50

* Matched input, so that v(rfin) carries emf / 2 a tone
Rin     rfin  0     50

* Cubic behind 50 ohm into the 50 ohm load
Bcubic  drive 0     v = a1 * v(rfin) - a3 * v(rfin) * v(rfin) * v(rfin)
Rdrive  drive rfout 50
Rload   rfout 0     50

* At the default 1 uV node tolerance the solver's error lands on the IM3
* bins about 45 dB under IM3 and moves IM3 by 0.05 dB, so it is tightened.
.options reltol=1e-5 vntol=1e-9

.tran 5p 300n 100n 5p

.control
set wr_singlescale
set wr_vecnames

* Level 1, -40 dBm a tone
run
linearize v(rfout)
wrdata iip3_1.dat v(rfout)

* Level 2, -35 dBm a tone
alterparam level = -35
reset
run
linearize v(rfout)
wrdata iip3_2.dat v(rfout)
.endc
.end
