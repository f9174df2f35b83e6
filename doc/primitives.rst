..
   ==========================================================================
   primitives.rst  datasheet of the brila primitives
   ==========================================================================

================================================================================
Brila primitives: npn13G2 cells, sg13_hv mirrors, passive arrays, ring, windings
================================================================================

1. Design
=========

Each npn cell is a set of npn13G2 units of the kit's modelled emitter
(0.07 um by 0.9 um, Nx emitters a unit), every unit its own instance. The
kit's mismatch model draws one area deviation of 10 % per instance, so
matching improves only with the number of instances. Every row of units
ends in a dummy unit whose collector, base, emitter and substrate are
shorted to the ring, and a ptap guard ring of Activ, pSD, Cont and Metal1
closes the cell.

Collector plates run up on Metal1 to Metal3 trunks above each row, base
plates run down to trunks below it, and the emitters join a Metal3 trunk
laid over the row. All units keep one orientation. Two rows are joined by
Metal4 columns, at the sides for the collector and base nets and at the
centre for the emitter.

Each sg13_hv mirror is a 1:K current mirror of sg13_hv_nmos or
sg13_hv_pmos units of equal W and L, every unit its own instance of two
fingers with its source strips outside and its drain strip in the middle.
The input side A is diode-connected in the cell. The units sit in two rows
in a common-centroid pattern from brila/place.py, which is the pair's ABBA
and BAAB for 1:1 and spreads the input units through each row for 1:K. The
lower row has its gates up and the upper row is drawn upside down, so the
two rows share one Metal3 gate trunk between them and keep their source and
drain trunks outside. Metal4 columns at the sides join the rows, S and IN on
the left and S and OUT on the right. Every row ends in a dummy whose gate,
source and drain lie on the body net. A ptap ring closes the nmos mirror,
and an ntap ring closes the pmos mirror in one NWell that holds every unit.
One ThickGateOx shape covers all units, so that no gap between them falls
under the kit's oxide spacing.

Each rppd array is a pair of matched resistors of N equal rppd units,
every unit its own instance of the kit's PCell, standing upright in one
row. The two halves alternate along the row, a dummy unit ends it on each
side, and a ptap ring closes the cell, to which each dummy's heads are
tied on Metal1. The units of a half are joined in parallel for a low value
such as the LNA's load, or in series for a bias resistor. Metal1 risers
lead from each head to Metal2 tracks above and below the row. The routing
of half B is that of half A turned through 180 degrees about the row's
centre. The turn maps the row onto itself with A and B exchanged, so both
halves see the same risers, vias and tracks, and their ratio holds
whatever those cost. The joints inside a series half carry text labels
with their net names, by which the own extraction matches them to the
schematic.

Each cap_cmim array is a pair of matched capacitors of N equal cap_cmim
units, every unit its own instance of the kit's PCell. The core holds two
rows in the pair's ABBA and BAAB pattern, so every column holds one unit
of each half, and a ring of dummy units surrounds it. A channel between
the core rows carries each half's top-plate bus on TopMetal2 and its
bottom-plate bus on Metal4, reached by TopMetal1 and Metal5 stubs from the
units. The upper row's stubs and half B's buses are the lower row's stubs
and half A's buses turned about the array's centre, which again exchanges
the halves. The turn maps ABBA..ABBA onto BAAB..BAAB only when the row
holds a multiple of four units, so N is such a multiple. Each dummy's top
plate is shorted to its bottom plate by TopVia1 in a tab beyond the unit,
and a via stack takes the tab down to the ring. Every unit gets its own
TopMetal1 cover 0.04 um beyond its MIM, because the PCell's cover shrinks
to its Vmim array at some sides (0.48 um inside the MIM at 6 um), and a
stub that crossed the MIM's edge beside it would break MIM.e.

The cells signed off in this release are listed below, with their size
from the GDS that ``make gds`` writes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Pattern, bottom row first
     - Size (um)
   * - npn_pair_n1
     - 1 a side, Nx 1
     - DABD
     - 30.8 x 17.5
   * - npn_pair_n8
     - 8 a side, Nx 1
     - DABBAABBAD / DBAABBAABD
     - 77.4 x 31.6
   * - npn_array_m4_nx10
     - 4, Nx 10
     - DAAAAD
     - 144.1 x 16.3
   * - npn_array_m2_nx10
     - 2, Nx 10
     - DAAD
     - 97.4 x 16.3
   * - hv_nmirror_1to1, hv_pmirror_1to1
     - 4 a side, W 6 um, L 2 um
     - DABBAD / DBAABD
     - 45.7 x 23.0, 45.8 x 23.1
   * - hv_nmirror_1to4, hv_pmirror_1to4
     - 2 input and 8 output, W 6 um, L 2 um
     - DBBABBD / DBBABBD
     - 51.8 x 23.0, 51.9 x 23.1
   * - rppd_array_s4_w1_l7p47
     - 4 a side in series, W 1 um, L 7.47 um
     - DABABABABD
     - 28.0 x 22.7
   * - rppd_array_p10_w2_l5p4
     - 10 a side in parallel, W 2 um, L 5.4 um
     - DABAB..ABD, 22 units
     - 74.0 x 36.6
   * - cmim_array_n8_w6
     - 8 a side, 6 um square
     - DDDDDDDDDD / DABBAABBAD / DBAABBAABD / DDDDDDDDDD
     - 88.0 x 48.6
   * - cmim_array_n4_w10
     - 4 a side, 10 um square
     - DDDDDD / DABBAD / DBAABD / DDDDDD
     - 80.0 x 64.6
   * - guard_ring_20x10
     - none
     - ring of 0.8 um around a 20 um by 10 um box
     - 22.0 x 12.0

2. Ports
========

The ports of each cell are given below in the order of the netlist line.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Meaning
   * - npn_pair
     - CA CB BA BB E SUB
     - collector and base of each side, common emitter, substrate ring
   * - npn_array
     - C B E SUB
     - strapped collector, base and emitter, substrate ring
   * - hv_mirror (nmos)
     - IN OUT S SUB
     - diode-connected input, output, common source, ptap ring
   * - hv_mirror (pmos)
     - IN OUT S WELL
     - diode-connected input, output, common source, ntap ring and well
   * - rppd_array
     - A1 A2 B1 B2 SUB
     - the two ends of half A, the two ends of half B, substrate ring
   * - cmim_array
     - TA BA TB BB SUB
     - top and bottom plate of half A, top and bottom plate of half B,
       substrate ring
   * - guard_ring
     - SUB
     - the ring
   * - spiral
     - LA LB SUB
     - outer end on TopMetal2, inner end through a TopMetal1 underpass,
       substrate ring
   * - transformer
     - LA LC LB SUB
     - primary LA to LC on TopMetal1, secondary LB to LC on TopMetal2,
       substrate ring

Collector and base pins of side A sit at the left end of their trunks and
those of side B at the right end. The emitter pin sits at the middle of the
emitter trunk, so that both sides see the same emitter wiring.

The pins of half A of a passive array sit at the left of the cell and
those of half B at the right. Turning the cell about its centre takes A1
onto B2 and A2 onto B1, and TA onto TB and BA onto BB, so a bench that
drives A1 and B2 and senses A2 and B1 sees both rppd halves alike.

3. Parameters and limits
========================

Each generator checks its parameters before it draws and raises a
ValueError that names the parameter and its range.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Source of the limit
   * - nx
     - 1 to 10
     - the kit's npn13G2 model
   * - units
     - an integer of 1 or more
     - pattern
   * - rows (npn_array)
     - 1 or 2, dividing units
     - router
   * - mirror kind
     - nmos or pmos
     - sg13_hv_nmos or sg13_hv_pmos
   * - mirror ratio K
     - 1 to 8
     - generator
   * - mirror input units
     - 1 to 8, even unless K is 1
     - two rows that each hold half of the input
   * - mirror unit width and length
     - 1 to 20 um and 0.5 to 10 um, each finger on the 0.005 um grid
     - the kit's hv device limits, rounded inward
   * - rppd units a half
     - 1 to 16 in parallel, 2 to 16 in series
     - generator
   * - rppd unit width and length
     - 0.5 to 10 um and 0.5 to 100 um, on the 0.005 um grid
     - Rppd_a, generator
   * - cap_cmim units a half
     - 4, 8, 12 or 16
     - the turned routing
   * - cap_cmim unit side
     - 6 to 30 um, on the 0.005 um grid
     - two stubs side by side in half a unit, slit rule Slt.c at 30 um
   * - ring inner width and height
     - 0.70 um or more
     - one contact and its spacing on each side (Cnt_a, Cnt_c, Cnt_b1)
   * - ring width
     - 0.30 um or more
     - one contact inside Activ (Cnt_a, Cnt_c)
   * - spiral turns, transformer secondary turns
     - 1 to 8
     - generator
   * - transformer primary turns
     - 1 or 2
     - a second turn crosses itself on a Metal5 bridge
   * - winding width
     - 2.0 um (TopMetal2) or 1.9 um (TopMetal1) to 29.99 um
     - TM2_a, one TopVia2 cut at the LC end, slit rule Slt.c at 30 um
   * - spacing
     - 2.0 um or more
     - TM1_b and TM2_b
   * - inner diameter
     - from the least at which the turns fit to the most that keeps the
       marker within 400 um
     - GFil.i on the no-fill marker

A pair of four units a side or more is drawn in two rows, in which every
column holds one unit of each side.

The mirror's unit is 6 um wide in two fingers of 3 um and 2 um long, and
the 1:1 mirrors carry 40 uA a side at the bench. The length keeps the
output resistance high and gives each unit 12 um2 of gate at a moderate
width. The kit's mismatch library draws a threshold deviation of
A_VT / sqrt(W L) for every instance, with A_VT of 7 mV um for
sg13_hv_nmos and 4.5 mV um for sg13_hv_pmos, and a mobility deviation of
A_beta / sqrt(W L), with A_beta of 0.5 % um and 0.4 % um. For n units a
side the spread of the current ratio is then

   sigma = sqrt(2 / (n W L)) x sqrt((g_m / I_D x A_VT)^2 + A_beta^2)

Four units a side at 40 uA put the nmos at an overdrive of 0.27 V, where
the hand value is 1.01 %, so the locked limit of 5 % at three sigma keeps
a margin of 1.6. A shorter unit or a lower current would raise g_m / I_D
and eat that margin. The pmos needs a V_SG of 1.13 V at tt and 1.20 V at
slow_cold, which leaves 0.51 V for the reference at 1.71 V. Its lower
A_VT and g_m / I_D give a hand value of 0.38 %. The table below gives the
operating point of one unit at 10 uA and the typical corner, read with
ngspice from the kit's models, and the spread of the 1:1 mirrors.

.. list-table::
   :header-rows: 1

   * - Mirror
     - V_GS or V_SG (V)
     - \|V_th\| (V)
     - g_m / I_D (1/V)
     - Hand sigma
     - Sigma, 300 samples
   * - hv_nmirror_1to1
     - 0.858
     - 0.588
     - 7.03
     - 1.01 %
     - 1.05 %
   * - hv_pmirror_1to1
     - 1.130
     - 0.687
     - 4.06
     - 0.38 %
     - 0.42 %

The last column comes from ``signoff sim signoff/primitives.toml nmirror
--corner tt --samples 300`` and the same for pmirror, both on the own
extraction. The 1:4 mirrors take the same unit with two input units, so
each unit carries 20 uA and its output is 160 uA.

The two rppd arrays are built from the LNA's own units. The unit of
rppd_array_s4_w1_l7p47 is the 1 um by 7.47 um bias unit of about 2 kohm
(the PCell labels it 2000.6 ohm), so each series half is about 8 kohm.
rppd_array_p10_w2_l5p4 is the LNA's load, ten 2 um by 5.4 um units of
734.9 ohm in parallel a half. A parallel half's tracks carry its whole
current, so they are 6 um wide, which keeps the straps at about 1 % of a
73 ohm half. The jumpers of a series half are 2 um wide. The unit values
follow the model card at tt, 260 ohm a square over L / (W + 0.006 um) and
35 ohm um / W for each head. The cap_cmim unit holds 1.5 fF/um2 over its
area and 0.04 fF/um along its edge at tt, so a half of cmim_array_n8_w6
is 439.7 fF, and a half of cmim_array_n4_w10 is 606.4 fF, near the LNA's
Cbe of 0.60 pF.

Each ratio bench works at one voltage drawn from the supply. The rppd
bench puts a tenth of the supply across each half and reads its current,
and the cap_cmim bench drives each half's top plate with 1 V of AC at
10 MHz while the other ports sit at AC ground and half the supply. Each
bench prints both halves, ratio_error_pct = (A / B - 1) x 100 and its
magnitude.

4. Sign-off results
===================

The figures below come from ``signoff run signoff/primitives.toml`` on this
machine, after ``make extract``. The run took 102 s of wall time on six
cores and ended ``SIGNOFF OPEN``, with every open item on
``signoff/pending``. DRC and pex passed on all seventeen cells, and LVS on
all but the lone ring. The six planted faults were caught.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Cell
   * - pair_offset
     - 0.5 mV at most
     - 8.6e-5 mV, worst of tt, slow_cold and fast_hot
     - npn_pair_n8
   * - pair_mismatch
     - within +-6 mV, mean +- 3 sigma
     - -4.53 mV to 4.50 mV over 30 samples
     - npn_pair_n8
   * - nmirror_error
     - 1 % at most
     - 3.1e-5 %, worst of tt, slow_cold and fast_hot
     - hv_nmirror_1to1
   * - nmirror_mismatch
     - within +-5 %, mean +- 3 sigma
     - -2.42 % to 2.33 % over 30 samples
     - hv_nmirror_1to1
   * - pmirror_error
     - 1 % at most
     - 3.9e-6 %, worst of the three corners
     - hv_pmirror_1to1
   * - pmirror_mismatch
     - within +-5 %, mean +- 3 sigma
     - -0.91 % to 0.88 % over 30 samples
     - hv_pmirror_1to1
   * - nmirror_1to4_error (own)
     - 1 % at most
     - 0.0090 % at slow_cold
     - hv_nmirror_1to4
   * - nmirror_1to4_mismatch (own)
     - within +-5 %, mean +- 3 sigma
     - -2.37 % to 2.44 % over 30 samples
     - hv_nmirror_1to4
   * - pmirror_1to4_error (own)
     - 1 % at most
     - 0.0062 % at slow_cold
     - hv_pmirror_1to4
   * - pmirror_1to4_mismatch (own)
     - within +-5 %, mean +- 3 sigma
     - -0.90 % to 0.88 % over 30 samples
     - hv_pmirror_1to4
   * - rppd_ratio
     - 0.5 % at most
     - 3.5e-9 %, worst of tt, slow_cold and fast_hot
     - rppd_array_s4_w1_l7p47
   * - rppd_array_p10_w2_l5p4_ratio (own)
     - 0.5 % at most
     - 4.6e-11 % at fast_hot
     - rppd_array_p10_w2_l5p4
   * - cmim_ratio
     - 0.5 % at most
     - 1.2e-7 % at fast_hot
     - cmim_array_n8_w6
   * - cmim_array_n4_w10_ratio (own)
     - 0.5 % at most
     - 8.0e-13 % at slow_cold
     - cmim_array_n4_w10
   * - guard_rings, dummies
     - 0
     - 0 on every cell that holds them
     - the eight transistor cells, the four passive arrays and the lone ring
   * - latchup, wide_space
     - 0
     - 0 on every cell
     - all seventeen

The ratio rows read almost nothing, because the turned routing makes the
two halves one drawing, and what is left is the rounding of the extraction
and the simulator. The rows can still fail, as the planted strap of
section 5 shows. The value of one half at each corner is given below, read
from ``signoff sim signoff/primitives.toml BENCH --corner CORNER`` on the
own extraction. The other half reads the same to the digits shown.

.. list-table::
   :header-rows: 1

   * - Cell (bench)
     - tt
     - slow_cold
     - fast_hot
   * - rppd_array_s4_w1_l7p47 (rarray), ohm
     - 7969.1
     - 8673.6
     - 7263.4
   * - rppd_array_p10_w2_l5p4 (rarray_p10), ohm
     - 74.04
     - 80.51
     - 67.58
   * - cmim_array_n8_w6 (carray), fF
     - 461.1
     - 504.2
     - 418.0
   * - cmim_array_n4_w10 (carray_n4), fF
     - 622.0
     - 681.9
     - 562.1

The input of each mirror at its bench takes the voltage below from the
supply, V_GS for the nmos mirrors and V_SG for the pmos mirrors, read from
``signoff sim signoff/primitives.toml BENCH --corner CORNER --samples 0``
on the own extraction. The input carries 40 uA in every case.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt (V)
     - slow_cold (V)
     - fast_hot (V)
   * - hv_nmirror_1to1
     - 0.858
     - 0.935
     - 0.780
   * - hv_nmirror_1to4
     - 0.971
     - 1.038
     - 0.904
   * - hv_pmirror_1to1
     - 1.131
     - 1.201
     - 1.054
   * - hv_pmirror_1to4
     - 1.334
     - 1.383
     - 1.277

The wiring capacitance of the own extraction, against Magic's on the same
GDS, is given below. Signoff requires at least half of Magic's figure.
Magic's figure is the sum of the capacitors in the flat netlist that
signoff's pex writes for each cell. The own extraction reads 8 to 10 %
below Magic's on the nmos mirrors and 20 to 26 % above it on the pmos
mirrors, whose wires lie over the NWell. The cause of that difference was
not traced.

.. list-table::
   :header-rows: 1

   * - Cell
     - Own (fF)
     - Magic (fF)
     - Resistors
   * - npn_pair_n1
     - 9.61
     - 9.17
     - 167
   * - npn_pair_n8
     - 95.29
     - 85.41
     - 1183
   * - npn_array_m4_nx10
     - 82.52
     - 80.08
     - 2879
   * - npn_array_m2_nx10
     - 43.19
     - 42.35
     - 1587
   * - hv_nmirror_1to1
     - 45.23
     - 49.34
     - 297
   * - hv_nmirror_1to4
     - 53.08
     - 58.90
     - 350
   * - hv_pmirror_1to1
     - 67.60
     - 53.78
     - 297
   * - hv_pmirror_1to4
     - 76.83
     - 64.07
     - 350
   * - rppd_array_s4_w1_l7p47
     - 16.42
     - 29.54
     - 233
   * - rppd_array_p10_w2_l5p4
     - 113.66
     - 151.93
     - 2569
   * - cmim_array_n8_w6
     - 71.10
     - 104.20
     - 1345
   * - cmim_array_n4_w10
     - 56.17
     - 83.00
     - 889

Magic's figures for the four passive arrays come from ``signoff run`` on a
scratch configuration that lists them without an extracted netlist, with
``--only drc,lvs,pex``. Magic holds the poly of each rppd body as a
floating net with its own capacitance, 13.11 fF in rppd_array_s4_w1_l7p47
and 34.33 fF in rppd_array_p10_w2_l5p4, which the own extraction leaves to
the kit's model. Without those nets Magic reads 16.43 fF and 117.6 fF. On
the cap_cmim arrays the own extraction reads 32 % below Magic's. The top
plate TA of cmim_array_n4_w10 carries 15.6 fF of wiring in the own
extraction and 27.4 fF in Magic's. The largest difference lies between the
top and bottom plates of one half, 1.7 fF against 7.6 fF, and the next
between the two top plates, 6.2 fF against 8.8 fF. The cause was not
traced.

5. Checks against a second method
=================================

The pair's offset reads wiring resistance only through the own extraction.
``tests/test_pair_offset.py`` moves the emitter pin of npn_pair_n1 from
the middle of its trunk to one end, so that one side's 100 uA crosses one
unit pitch of Metal3. The hand value from the ITF's sheet resistance is
-0.0235 mV, and the extracted and simulated pair gives -0.0230 mV, against
-0.00002 mV before the move.

The mismatch spread follows from the kit's 10 % area deviation per
instance. With 8 units a side the hand value of sigma is
V_T x 0.1 x sqrt(2/8), or 1.29 mV at 27 degC. The run
``signoff sim signoff/primitives.toml pair --samples 300`` gave a sigma of
1.39 mV, and the 30 samples of the signed-off run gave 1.51 mV.

The mirror's systematic error comes from the source lines, since the
output is held at the input's V_DS and the gates carry no current.
``tests/test_mirror_error.py`` extracts hv_nmirror_1to4, solves the
extracted resistors of its source net with the port S grounded and each
unit's 20 uA drawn into its own source node, and multiplies the mean drop
of the B units less that of the A units by g_m / I_D of one unit from the
kit's model. The source net gives -13.1 uV, so the hand value is
+0.0069 %, and the bench on the same netlist reads +0.0081 % at tt. The
test holds the two within 30 %. The 1:1 mirrors read 3.1e-5 % or less,
since their A and B units sit at the same mean place along the source
trunk. The mirrors' spread is compared with its hand value in section 3.

The passive arrays are held to their own drawing and to hand values by
three tests. ``tests/test_passive_arrays.py`` turns each drawn array
through 180 degrees about its centre and compares every layer with the
original. Nothing is left over but the SUB pin, and each pin of half A
lands on its pin of half B.

``tests/test_passive_ratio.py`` extracts each rppd array, runs its bench at
tt on the extraction and on the generator's schematic, and compares the
difference of each half with a hand value of its straps. A parallel track
is a ladder tapped at every other unit pitch, and with each tap drawing an
equal share it adds R_lead + R_step (N - 1)(2N - 1) / (6N), where R_lead
is the track from the pin to the first tap and R_step the track between
two taps. The risers and their Via1 cuts, counted in the GDS, add their
resistance divided by N. A series half adds each jumper's two risers, two
via arrays and track, and its two leads to the pins. Sheet and via values
come from the ITF. The test holds the two within 15 %. The values below
come from the test's own functions, run once on this machine at tt.

.. list-table::
   :header-rows: 1

   * - Cell
     - Extracted less schematic (ohm)
     - Hand value (ohm)
   * - rppd_array_p10_w2_l5p4
     - 0.763
     - 0.715
   * - rppd_array_s4_w1_l7p47
     - 12.44
     - 11.62

For each cap_cmim array the same test takes the bench's capacitance of a
half at tt against N times the unit's model value plus the capacitors that
the extraction writes from that half's top-plate nodes to other nets. This
gives 439.68 fF and 21.44 fF against 461.12 fF on cmim_array_n8_w6, and
606.40 fF and 15.62 fF against 622.02 fF on cmim_array_n4_w10, held within
0.5 %. A TopMetal2 plate of 20 um square added to the end of TB's bus
moves carray's ratio error by the capacitance that the extraction adds to
TB, within 2 %, and with the sign of a larger B.

The planted fault rppd_track_quartered, tests/faults/rppd_track_quartered.patch,
draws the Metal2 tracks of half B a quarter as wide, with their vias, pins
and net names. The same test compares B's added resistance with the
difference of the two hand values. It is 30.06 ohm against 30.33 ohm on
rppd_array_s4_w1_l7p47, whose ratio error moves to -0.376 %, and 2.089 ohm
against 2.039 ohm on rppd_array_p10_w2_l5p4, whose ratio error moves to
-2.74 % at tt. Signoff's fault run on the patched copy fails
rppd_array_p10_w2_l5p4_ratio at all three corners, with 2.53 % to 3.00 %.

6. Spirals and transformers
===========================

A spiral is one octagonal winding on TopMetal2 whose inner end leaves
through a TopMetal1 underpass. A transformer stacks a secondary on
TopMetal2 over a primary on TopMetal1, and both return to the common
terminal LC. Each cell is drawn to the kit deck's recognition rules. The
IND marker covers the windings, the TEXT label ``inductor2`` or
``inductor3`` lies inside it, and the port shapes sit on its bottom edge
with LC between LA and LB in x. PWell.block and the no-fill layers lie
under the marker, and a ptap ring 5 um outside it carries SUB. The ring is
cut 2 um wide at the middle of its top side, so that it is no shorted turn
around the windings.

The sense of the secondary is set inside the marker by TopMetal1 jumpers.
Normally the secondary's outer end joins the LC strap and its inner end
runs under the turns to LB. The reversed twin swaps the two, with the same
TopMetal2 shapes and port shapes, so the kit deck measures the same sizes
on it. A positive k means that currents entering LA and LB add their flux.

The netlist line carries the sizes as the kit deck measures them on
TopMetal2 and the model parameters. Its l1, l2 and k are the committed
targets of ``brila/design/inductor_targets.toml``, and its r1, r2, tcr1
and tcr2 come from the drawn windings.

7. Lumped model
===============

``brila/windings.py`` traces the centre line of every winding from the
drawn polygons, from each hot port to LC, through the TopVia2 and TopVia1
cuts. ``brila/magnetics.py`` sums the partial self inductance of each
straight piece (Grover's bar) and the mutual inductance of every pair of
pieces (filaments across the width, Neumann's integral) into l1, l2 and the
signed k. A piece that both windings share, such as the lead to LC, adds
its self inductance to the mutual term. The winding resistance at 2.44 GHz
is the ITF's sheet resistance times the squares, times the skin factor
t / (delta (1 - exp(-t / delta))). The R elements of
``spice/inductors.spice`` take tc1 from the sheet-resistance coefficients of
the SG13G2 process specification (Metal1 3400, Metal2 to Metal5 3500,
TopMetal1 3700 and TopMetal2 3800 ppm/K at 27 degC), weighted by each
winding's resistance.

``brila/lumped.py`` computes the capacitance of each piece to the substrate
(plate and edge fringe, where no lower winding shields it and no other turn
lies within a quarter of the metal's height), the overlap of TopMetal1 and
TopMetal2 pieces, and the sidewall coupling of neighbouring turns. A point at
fraction a along a winding is taken at (1 - a) of its hot end's potential
and a of its return end's, and each capacitor is shared out to the port
nodes and SUB so that it stores the same energy. A branch that sums to a
negative value is dropped. The own extractor writes the model parameters
into the device line from the kit deck and the capacitors as C elements.

The model of each signed-off cell, from ``make extract``, is given below.
Resistances hold at 27 degC and 2.44 GHz.

.. list-table::
   :header-rows: 1

   * - Cell
     - Geometry (um)
     - l1, l2 (nH)
     - k
     - r1, r2 (ohm)
     - C (fF)
   * - transformer_1to5
     - primary 1 turn, w 25, d 195.8; secondary 2 turns, w 10, d 250
     - 0.456, 2.341
     - +0.526
     - 0.998, 4.36
     - 341
   * - transformer_1to1
     - 1 turn each, w 20, d 222
     - 0.546, 0.572
     - +0.774
     - 1.312, 1.141
     - 298
   * - spiral_2n
     - 3 turns, w 10, d 120
     - 2.047
     -
     - 3.553
     - 99
   * - spiral_6n
     - 5 turns, w 8, d 130
     - 6.121
     -
     - 8.428
     - 132

The committed targets are 0.46 nH, 2.34 nH and +0.53 for transformer_1to5,
0.55 nH, 0.57 nH and +0.77 for transformer_1to1, and 2.0 nH and 6.0 nH for
the spirals. Every cell lies within 3 % of its targets.

8. Transformer candidates
=========================

``python3 -m brila.design.transformers`` draws, traces and lumps 540
candidate geometries and writes ``brila/design/transformer_candidates.csv``.
It sweeps one primary turn, two to five secondary turns, primary widths of
10 to 29.99 um, secondary widths of 6 to 10 um, secondary inner diameters
of 130, 200 and 250 um, and three primary diameters, under the secondary's
outer turn, under its inner turn and inside it. Q and the self-resonance of
each come from a nodal analysis of the lumped network with the secondary
open. A candidate can be drawn for the LNA when it meets L1 0.45 to 0.5 nH,
L2 1.8 to 4 nH, k +0.5 to +0.56, Q of at least 5 and a resonance of at
least 10 GHz. The counts are given below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Candidates
   * - drawn and traced (96 of 540 are illegal sizes)
     - 444
   * - L1, L2 and k in range
     - 6
   * - Q at least 5
     - 269
   * - resonance at least 10 GHz
     - 131
   * - all of the above
     - 3

The three that meet every condition have a 2-turn secondary of 250 um inner
diameter, and are listed below with the two nearest to the schematic's
L2 of 3.9 nH.

.. list-table::
   :header-rows: 1

   * - Primary w, d (um)
     - Secondary turns, w, d (um)
     - L1 (nH)
     - L2 (nH)
     - k
     - Q
     - Resonance (GHz)
   * - 20, 205.8
     - 2, 8, 250
     - 0.492
     - 2.411
     - 0.551
     - 6.09
     - 11.95
   * - 25, 195.8
     - 2, 10, 250
     - 0.456
     - 2.341
     - 0.526
     - 7.01
     - 11.43
   * - 20, 205.8
     - 2, 10, 250
     - 0.500
     - 2.336
     - 0.541
     - 6.09
     - 11.52
   * - 10, 175.8
     - 3, 6, 200
     - 0.463
     - 3.97
     - 0.535
     - 3.49
     - 9.87
   * - 10, 175.8
     - 3, 8, 200
     - 0.474
     - 3.83
     - 0.514
     - 3.48
     - 9.41

No candidate near L2 3.9 nH reaches Q 5 and 10 GHz together. A 10 um
primary has about 2.1 ohm, and the resonance of a 3-turn secondary shows in
the primary's impedance below 10 GHz. transformer_1to5 is the second of the
drawable rows.

9. Spiral and transformer results
=================================

The figures below come from ``signoff run signoff/primitives.toml`` on the
extracted cells at tt, slow_cold and fast_hot. The locked rows xfmr_q,
xfmr_k and xfmr_srf run the bench xfmr on transformer_1to1, the
general-purpose transformer of the library. transformer_1to5 has its own
rows, whose coupling window of +0.5 to +0.56 lies under the locked 0.6
because the LNA's feedback is weak by design. The spirals' resonance is held
to three times the band centre, 7.32 GHz. DRC, LVS and pex passed on all
four cells.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result over the three corners
   * - xfmr_1to5_q
     - 5 or more
     - 5.76 (fast_hot, 85 degC) to 9.30 (slow_cold)
   * - xfmr_1to5_k
     - 0.5 to 0.56
     - 0.527
   * - xfmr_1to5_srf
     - 10 GHz or more
     - 11.28 GHz
   * - xfmr_q, xfmr_k, xfmr_srf (transformer_1to1)
     - 5, 0.6, 10 GHz
     - Q 5.18 (fast_hot) to 8.36, k 0.775, resonance 19.97 GHz
   * - spiral_2n_q, spiral_2n_srf
     - 5, 7.32 GHz
     - Q 7.06 (fast_hot) to 11.55, resonance 15.84 GHz
   * - spiral_6n_q, spiral_6n_srf
     - 5, 7.32 GHz
     - Q 8.22 (fast_hot) to 13.44, resonance 7.87 GHz
   * - model_match on each of the four cells
     - 0
     - 0

A 6 nH spiral does not reach 10 GHz on this stack. Over widths of 4 to 8 um
and five to eight turns the traced models give 40 to 65 fF at LA and
resonances of 8.0 to 8.7 GHz, because the capacitance grows with the
inductance.

The checks against a second method are listed below, each with the test
that makes it.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Test
   * - Greenhouse sum of ideal spirals against the current-sheet
       expression of Mohan et al.
     - -4.0 % (square, 4 turns) and -4.5 % (octagon, 3 turns), within 10 %
     - ``tests/test_magnetics.py``
   * - drawn spiral_2n and spiral_6n against the same expression
     - within 10 %
     - ``tests/test_inductor_extraction.py``
   * - two stacked one-turn octagons against Maxwell's coaxial loops, and
       two far coils against the dipole formula, coaxial and side by side
     - within 0.3 %, and the sign of each
     - ``tests/test_magnetics.py``
   * - the kit's default inductor3, LA to LB with LC open, against its
       stated 221.5 pH
     - 200.9 pH, -9.3 %, within 10 %; the other sign of k gives 120 pH
     - ``tests/test_kit_inductors.py``
   * - the kit's default inductor2 against its stated 33.303 pH
     - 39.5 pH, +18.7 %, listed in ``tests/misses.md``
     - ``tests/test_kit_inductors.py``
   * - the kit deck on drawn transformers and their reversed twins
     - one inductor3 each, the same sizes and port order LA LC LB
     - ``tests/test_inductor_cells.py``
   * - model_match on a reversed secondary and on a primary with fewer
       turns, against unchanged targets
     - one mismatch each
     - ``tests/test_inductor_extraction.py``
   * - xfmr and spiral decks on ideal L, K, R and C networks
     - k, Q and resonance within 1 % of the hand values
     - ``tests/test_inductor_benches.py``
   * - the candidates' nodal analysis against ngspice on the same network
     - within 1e-6
     - ``tests/test_transformers.py``

10. Own layout measurements
===========================

Two layout rules of the kit are measured again by the project's own code,
brila/rules/latchup.py and brila/rules/spacing.py, with klayout.db on
every cell's GDS. Every value comes from the kit's
sg13g2_tech_default.json. ``python3 -m brila.rules`` prints
lu_b_violations and wide_space_violations beside the ring and dummy
counts, and the layout_rules and rules_CELL benches carry them to the
latchup and wide_space rows of every cell. A file that cannot be read or
decided prints no figure, and the bench fails.

LU.b asks that every part of N+ Activ outside NWell lie within 20 um of a
pSD substrate tie. The layers are derived as the kit's deck derives them.
N+ Activ is Activ without pSD or nSD.block in the p-well, and a tie is
Activ with pSD in the p-well. One violation is one merged N+ region of
which some part lies farther than 20 um, in a straight line, from every
tie. No device area is cut out, so the collector of an npn13G2 counts as
N+ Activ, and the PCell's own ring counts as its tie.

The wide-line spacing rules are listed below as the JSON gives them. A
line counts as wide where it is wider than the threshold, and a gap
counts where the parallel run beside it is longer than the run threshold.
TopMetal2 under the inductor marker leaves the wide operand, so the turns
of a winding do not count against each other, while a wide feed beside a
winding does. One violation is one edge pair.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Least space (um)
     - Wide line above (um)
     - Run above (um)
   * - M1.e
     - Metal1
     - 0.22
     - 0.3
     - 1.0
   * - M1.f
     - Metal1
     - 0.6
     - 10.0
     - 10.0
   * - Mn.e
     - Metal2 to Metal5
     - 0.24
     - 0.39
     - 1.0
   * - Mn.f
     - Metal2 to Metal5
     - 0.6
     - 10.0
     - 10.0
   * - TM2.bR
     - TopMetal2
     - 5.0
     - 5.0
     - 50.0

Both measurements gave 0 on all seventeen cells in the run of section 4.
``tests/test_rules_latchup.py`` and ``tests/test_rules_spacing.py`` hold
them to cases just inside and just past each limit, drawn on the
0.005 um grid, such as a tie at 19.995 um and at 20.005 um, and a gap of
0.215 um and 0.220 um beside a 0.31 um line over a 1.01 um run. They run
the same cases through the kit's run_drc.py. Neither flags a
just-inside case. The deck misses four of the just-past cases that the
own measurements flag, and these stay in the tests as misses listed in
tests/misses.md. Three are LU.b cases, because the deck passes an N+
region with any part within reach of a tie, and its octagon growth of the
ties reaches up to 21.7 um between the axes. The fourth is a gap between
two Metal1 lines that are both wide, which the deck's shielded check never
sees and the own measurement checks in a second step.

The ring and dummy counts of brila/rules/structure.py cover the passive
arrays too. An rppd unit is a resistor body as the kit's deck derives it,
whose terminals are its two GatPoly heads. A cap_cmim unit is a MIM, whose
terminals are the MIM itself and the Metal5 plate that covers it, and a
TopVia1 over a MIM counts as its Vmim, as in the deck, so a top plate never
joins its bottom plate through the trace. Both kinds need a closed ptap
ring, and a dummy is a unit whose terminals all lie on the ring's net. Each
end of an rppd row must be a dummy. A cap_cmim group must be ringed, so
each end of its rows and of its columns must be a dummy, and only a gap of
more than 20 um ends a row or column, which lets the bus channel pass.
``tests/test_rules_structure_passives.py`` draws both kinds from the kit's
PCells with each kind of faulty dummy, an open ring and no ring, and runs
the kit's LVS deck on each lone unit to see that a unit counts as a dummy
exactly when the deck puts all its terminals on SUB.
``tests/test_passive_arrays.py`` removes an end dummy of
rppd_array_s4_w1_l7p47 and an edge dummy of cmim_array_n8_w6, and cuts
the ties of a dummy of rppd_array_p10_w2_l5p4, and counts one missing
dummy in each case.

11. Open items
==============

The lone ring is not judged by signoff's LVS, which stops at a schematic
without a device. ``brila/netcheck.py`` traces it instead, and
``tests/test_guard_ring.py`` holds it to a single net named SUB. The
emitter bar of an Nx 10 unit is one node in the own extraction, so its
resistance inside the unit is left out. The own extraction models no
resistance in gate poly, diffusion or NWell, so the gate lead and the
source and drain diffusions of a mirror unit are ideal. Each terminal of
a mirror unit is one node, which joins its two source strips at the
device.

The ratio rows of the passive arrays give the systematic error only. The
spread of the ratio over mismatch samples is not characterised yet. The
own extraction names the nets of a cell only by their labels, so every
inner net of an array carries one. It also takes the LNA's rsil and bent
rppd and rsil units, whose l it reads from the body's area, since the kit's
deck reports l + w or more for a bent PCell. The kit's rsil PCell draws no
bend, so a bent rsil was tried only as a bent rppd drawing turned into
rsil, without DRC. The cap_cmim ring check cannot see a missing core unit
of 6 to 16 um, whose gap is under 20 um and ends no row.

The inductor model takes the current as uniform across each piece at
2.44 GHz and leaves out the substrate's resistance, the eddy currents in
the cut guard ring and the leads outside the marker. The lumped capacitance
drops negative energy branches, which lowers the resonance a little. The
LNA's schematic does not use the drawn windings yet.
