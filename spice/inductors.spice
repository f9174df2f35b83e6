* ==========================================================================
* inductors.spice  lumped models of the inductor2 and inductor3 devices
* ==========================================================================
* Only L, K and R live here. The winding capacitances are C elements beside
* each instance, at its port nodes and the substrate, so that they count as
* wiring. SUB is the kit deck's substrate terminal under the marker.
* r1 and r2 hold at 27 degC, where the kit measures its metal. The tcr
* values are the windings' linear temperature coefficients, so Q follows
* the corner's temperature.

* --------------------------------------------------------------------------
* Spiral, ports LA LB
* --------------------------------------------------------------------------
.subckt inductor2 LA LB SUB
+ w=2u s=2.1u d=15.48u nr_r=1 l1=1n r1=1 tcr1=3.8e-3
L1  LA  mid  {l1}
R1  mid LB   {r1} tc1={tcr1}
.ends inductor2

* --------------------------------------------------------------------------
* Transformer, ports in the deck's order LA LC LB
* --------------------------------------------------------------------------
* The primary runs LA to LC and the secondary LB to LC. A positive k means
* that currents entering LA and LB add their flux.
.subckt inductor3 LA LC LB SUB
+ w=2u s=2.1u d=15.48u nr_r=1 l1=1n l2=1n k=0.5 r1=1 r2=1
+ tcr1=3.7e-3 tcr2=3.8e-3
L1  LA  pa   {l1}
R1  pa  LC   {r1} tc1={tcr1}
L2  LB  pb   {l2}
R2  pb  LC   {r2} tc1={tcr2}
K12 L1  L2   {k}
.ends inductor3
