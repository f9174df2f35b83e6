* ==========================================================================
* sparams_twoport.sp  non-reciprocal RLC two-port for the S-parameter tests
* ==========================================================================

.subckt sparams_twoport p1 p2

* Input shunt and series arm
Rin    p1   0     150
Cin    p1   0     0.4p
Lser   p1   mid   2n
Rser   mid  p2    60

* Feedback capacitor
Cfb    p1   p2    0.1p

* Transconductor, so that S21 and S12 differ
Gm     p2   0     p1   0    15m

* Output load
Rout   p2   0     220
Cout   p2   0     0.25p
Lout   p2   tail  4n
Rtail  tail 0     80

.ends sparams_twoport
