* ==========================================================================
* transformers_z11.sp  inductor3 network driven at LA, secondary open
* ==========================================================================
* The test fills in the braced values and the capacitor lines. LC and SUB
* are node 0, as on the LNA bench.

* Current drive, so that v(LA) reads Z11
I1   0    LA   dc 0 ac 1

* Windings
L1   LA   pa   {l1}
R1   pa   0    {r1}
L2   LB   pb   {l2}
R2   pb   0    {r2}
K12  L1   L2   {k}

* Capacitors
{capacitors}

.control
set num_threads=1
ac dec 4000 100meg 200g
let zre = real(v(LA))
let zim = imag(v(LA))
meas ac z_real find zre at=2.44g
meas ac z_imag find zim at=2.44g
meas ac srf when zim=0 fall=1
.endc
.end
