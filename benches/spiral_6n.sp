spiral figures of spiral_6n, LA driven and LB grounded
* ==========================================================================
* spiral_6n.sp  inductance, Q and self-resonance of spiral_6n
* ==========================================================================

Xspiral  la  0  0  spiral_6n
Idrive   0   la  dc 0 ac 1

.control
ac dec 400 10meg 200g

* One-port impedance with LB and the substrate grounded
let z11 = v(la)
let inductance = imag(z11) / (2 * pi * frequency) * 1e9
meas ac l_nh find inductance at=200meg

let quality = imag(z11) / real(z11)
meas ac q find quality at=2.44g
let reactance = imag(z11)
meas ac resonance when reactance=0 fall=1
let srf_ghz = resonance / 1e9

echo "l_nh = $&l_nh"
echo "q = $&q"
echo "srf_ghz = $&srf_ghz"
.endc
.end
