xfmr figures of transformer_1to1, primary and secondary driven in turn
* ==========================================================================
* xfmr_1to1.sp  Q, coupling and self-resonance of transformer_1to1
* ==========================================================================

* Primary driven, secondary open
Xprimary    pa  0  pb  0  transformer_1to1
Iprimary    0   pa  dc 0 ac 1

* Secondary driven, primary open
Xsecondary  sa  0  sb  0  transformer_1to1
Isecondary  0   sb  dc 0 ac 1

.control
ac dec 400 10meg 200g

* Open-circuit impedances, currents entering LA and LB
let z11 = v(pa)
let z21 = v(pb)
let z22 = v(sb)

* Coupling well below resonance, where the winding capacitance is negligible
let coupling = imag(z21) / sqrt(imag(z11) * imag(z22))
meas ac k find coupling at=200meg
let k_abs = abs(k)

* Primary Q in the band and its first resonance
let quality = imag(z11) / real(z11)
meas ac q_primary find quality at=2.44g
let reactance = imag(z11)
meas ac resonance when reactance=0 fall=1
let srf_ghz = resonance / 1e9

echo "k = $&k"
echo "k_abs = $&k_abs"
echo "q_primary = $&q_primary"
echo "srf_ghz = $&srf_ghz"
.endc
.end
