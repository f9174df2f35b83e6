..
   ==========================================================================
   design_review.rst  findings of the plan reviews and their cover
   ==========================================================================

=============================
Brila design review findings
=============================

1. Scope
========

These tables follow the findings of the reviews of the plan. The first
review gave R1 to R9, and a later probe R10. The second review gave three
cases, S1 to S3, which concern parts that are not drawn yet and were checked
only with closed-form estimates, not by simulation. The review of the
revised operating point gave R11 to R13, the review of the LNA's layout
and extraction R14 to R16, and a probe of the schematic's conditions of
use R17. Each row names the fix taken into the design, or the reason for
none, and the test or run that covers it. Where the part does not exist
yet, the row names the issue or the pending row that will carry it.

2. First review
===============

The first review found nine cases. Their status in this release is given
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A stacked transformer without the TEXT label ``inductor3`` is not
       recognised by the kit deck, and the deck orders terminals by x.
     - blocker
     - The transformer generator draws to the deck's recognition rules,
       with LC between LA and LB in x, and sets the sense by TopMetal1
       jumpers inside the marker.
     - ``tests/test_inductor_cells.py`` runs the kit deck on drawn
       transformers and their reversed twins (one inductor3 each, the
       same w, s, d, nr_r and the order LA LC LB), and signoff's lvs passes
       on transformer_1to5, transformer_1to1, spiral_2n and spiral_6n.
   * - R2
     - The own extraction of a spiral holds under half of Magic's
       capacitance.
     - major
     - The own extractor writes wiring capacitance as explicit C elements,
       and the winding capacitance of each inductor at its port nodes and
       the substrate.
     - ``signoff run signoff/primitives.toml`` pex on every cell, the two
       spirals and two transformers included. Signoff takes the inductor
       cells' own extraction without a comparison with Magic, which cannot
       extract an inductor. ``tests/test_magnetics.py`` holds the plate
       capacitance of a TopMetal2 plate to the parallel-plate hand value.
   * - R3
     - A plain replica base feed lets I_C1 follow beta.
     - major
     - Beta-compensated replica feed through N R_B.
     - Attempt 1 of the schematic (``doc/tfd_lna_schematic.rst`` section
       9) held I_C1 over the replica's branch within 9.69 to 9.91 at five
       corners. Attempt 2 replaces the replica of Q1 with a
       collector-current servo, which takes beta out of I_C1 altogether,
       and the replica of Q3 keeps the feed through N R_B. I_C1 still
       moves -15 % to +19 % with rsil's sheet spread, so the
       10 % target is not met (section 8.6 there).
   * - R4
     - HBT mismatch is 10 % per instance, and the deck merges parallel
       units unless told not to.
     - major
     - The pair is signed off at 8 units a side (npn_pair_n8), every unit
       is its own instance, and the extractor runs the deck with
       ``--no_simplify``.
     - The pair_mismatch row over 30 samples on npn_pair_n8, and the
       extractor's test that one device line stands for each drawn unit.
   * - R5
     - S21 and IIP3 cannot both hold at the probed point, and the IIP3
       bench's resampling hides IM3.
     - blocker
     - Operating point found at schematic level first; IIP3 bench with a
       fixed 5 ps step.
     - Attempt 1 of the schematic operating point
       (``doc/tfd_lna_schematic.rst`` section 9) held every binding row on
       the schematic, IIP3 at least -5.42 dBm and S21 at least 12.03 dB,
       without the pad, lead and passive-corner cases. Attempt 2 (section
       8 there) holds them with those cases in its study, IIP3 at least
       -5.44 dBm and S21 at least 13.13 dB. ``tests/test_iip3.py``
       reads the cubic source at -60 dBc with the bench's settings.
   * - R6
     - The assumed coupling of 0.85 to 0.92 cannot be drawn at L2/L1
       near 4.
     - major
     - The sizing calls the transformer model on drawn candidates.
     - ``python3 -m brila.design.transformers`` writes the table of drawn
       candidates (``brila/design/transformer_candidates.csv``, section 8
       of ``doc/primitives.rst``). Three of 540 meet L1, L2, k, Q and the
       10 GHz resonance, all with L2 near 2.4 nH. ``make size`` picks
       among them, and the LNA's schematic takes the drawn
       transformer_1to5 (L1 0.456 nH, L2 2.34 nH, k +0.526) from its
       second operating point on.
   * - R7
     - Scaling one resistor removes only a quarter of the bias.
     - major
     - The fault patch cuts the mirror ratio to a quarter.
     - The fault bias_quartered of ``signoff/tfd_lna.toml``
       (``tests/faults/bias_quartered.patch``) cuts the sink that sets the
       servo's reference and the mirror to Q3's replica to a quarter of
       their width. ``signoff run signoff/tfd_lna.toml`` finds it in
       spec:s21 on the schematic at all five corners.
   * - R8
     - With Magic's default extraction the pair's offset is zero by
       construction, and Magic gives no wire resistance around an
       npn13G2 even with ``"rc"``. The rppd array's ratio is the same.
     - minor
     - The npn13G2 cells and the passive arrays name the own extraction,
       which adds wire resistance from the drawn straps.
     - ``tests/test_pair_offset.py`` moves the emitter pin of npn_pair_n1
       off its centre and must see pair.offset_abs_mv rise by the hand
       value of the trunk resistance. ``tests/test_passive_ratio.py``
       draws half B's tracks of both rppd arrays a quarter as wide and
       must see half B rise by the hand value of its straps, and the
       fault rppd_track_quartered fails rppd_array_p10_w2_l5p4_ratio.
   * - R9
     - Cutting the Monte Carlo count to fit CI breaks the lock.
     - minor
     - No sample count is cut. Settling and windows are shortened instead.
     - The CI time of the first extracted LNA run.
   * - R10
     - At the weak feedback of the operating point, S11 does not catch a
       flipped transformer or a halved primary.
     - major
     - The own model_match measurement holds the extracted l1, l2 and
       signed k of every inductor to committed targets
       (``brila/design/inductor_targets.toml``), which no layout step
       rewrites.
     - ``tests/test_inductor_extraction.py`` counts one mismatch for a
       reversed secondary and one for a primary with fewer turns, each
       against unchanged targets, and none on the four signed-off cells.
       The faults transformer_reversed and primary_halved of
       ``signoff/primitives.toml`` fail transformer_1to5_model_match.
       ``tests/test_kit_inductors.py`` checks the sign of k against the
       kit's inductor3. The LNA's own faults come with its layout.

3. Second review
================

The three cases below were checked against the plan with closed-form
estimates. S1 uses Grover's formula for a straight bar, S2 the area spread of
the kit's mismatch model and S3 the temperature coefficient of aluminium
wiring. Each held, and each concerns a part that is not drawn yet, so its
rule is written into the pending row of that part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - An emitter lead of 100 um by 10 um is about 0.065 nH (Grover's
       straight bar), which adds g_m L / C_tot, about 12 ohm, to Re[Zin].
       The Lg to T1 mutual inductance is in no netlist either.
     - major
     - The emitter and ground leads enter the Greenhouse sum and the
       inductor3 parameters, and the Lg to T1 mutual inductance is
       computed by the same code, with the coils spaced until its effect
       on S11 is negligible.
     - Pending row ``tfd_lna:spec:s11``.
   * - S2
     - A single-instance Q3 beside a 4-unit replica gives I_C3 a sigma of
       about 11 %, and 1/g_m3 moves Re[Zin] with it, while no mismatch row
       samples S11.
     - major
     - Q3 is built from at least 4 unit instances, and S11 is held to
       -10 dB over the 30 mismatch samples as a row of the project's own
       configuration.
     - Q3 is four units of Nx 2 with a replica of four units. The own row
       s11_mismatch holds S11 over the 30 samples on the schematic
       (greatest -21.35 dB in ``signoff run signoff/tfd_lna.toml``), and
       its pending row ``tfd_lna:spec:s11_mismatch`` waits for the
       extraction.
   * - S3
     - Fixed winding resistors leave Q and noise figure optimistic at
       85 degC, where aluminium wiring has about 20 % more resistance than
       at 27 degC.
     - major
     - The R elements of the inductor2 and inductor3 subcircuits carry the
       metal's temperature coefficient referred to the ITF's temperature,
       and xfmr.q_primary is computed from the simulated subcircuit at
       each corner.
     - The R elements of ``spice/inductors.spice`` take tc1 from the
       process specification's coefficients (TopMetal2 3800 ppm/K,
       TopMetal1 3700 ppm/K at 27 degC), weighted by each winding's
       resistance, and the rows xfmr_1to5_q and xfmr_q read Q at
       each corner of ``signoff run signoff/primitives.toml``. The LNA's
       schematic carries the coefficients from its second operating point
       on, and gives S21 of 13.13 dB at slow_hot with them.

4. Review of the revised operating point
========================================

A later review reran the revised operating point of the plan with the
corners of cap_cmim and rppd and found three cases. Each is covered by
attempt 2 of the schematic's operating point (``doc/tfd_lna_schematic.rst``
section 8).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - S11 at fast_cold is -10.2 dB once Cbe and R_L take their bcs values
       at -40 degC, and -9.4 dB with I_C1 10 % high. A 50 fF pad or 40 pH
       and 0.3 ohm in Q1's emitter lead each cost more.
     - major
     - The match is recentred toward fast_cold. Q1 has six units, Cbe is
       0.60 pF and Lg a drawn 5.1 nH spiral, set on a study whose cases add
       a 50 or 80 fF pad, the emitter lead, I_C1 10 % high or low and all
       of them together.
     - ``make op-study`` on the schematic at five corners: the greatest
       \|S11\| is -11.19 dB at fast_cold with the 80 fF pad, the lead
       and I_C1 10 % high together, and -13.57 dB for the schematic
       alone (slow_hot). The s11 row of ``signoff run
       signoff/tfd_lna.toml`` on the schematic, and after extraction the
       pending row ``tfd_lna:spec:s11``.
   * - R12
     - A replica of 4 x Nx 1 carries the whole 0.3 mA bias line, and its
       mismatch puts the supply current's mean plus 3 sigma at 6.0 mA.
     - major
     - A collector-current servo holds the drop of half of R_L to a
       string of the same rppd units carrying the reference, so I_C1 no
       longer follows Q1's area or beta. The reference core has four
       instances of Nx 1 and eight of Nx 4. A larger replica was weighed
       and left, because Q1's own six instances keep a floor of 4.1 %
       under any replica. The bias is budgeted branch by branch and takes
       0.271 mA at tt.
     - The op bench over 30 samples in ``signoff run
       signoff/tfd_lna.toml``: sigma 0.136 mA, mean plus 3 sigma
       5.29 mA, and the idd and idd_mismatch rows. I_C1 still moves
       from -15 % to +19 % over the corners with rsil's
       sheet, against the 10 % target, which stays open.
   * - R13
     - The DC table did not fit 1.8 V at R_L 146 ohm, and VB2 a constant
       drop under VCC leaves V_CE1 at 0.39 V at slow_cold.
     - minor
     - VB2 is QM's V_BE plus a constant drop above ground, and the DC
       table is rewritten from the op bench.
     - The op bench at five corners and the ic1_high case: V_CE1
       0.480 V at slow_cold with I_C1 10 % high, V_CE2 0.616 V at
       slow_hot, where R_L is at res wcs and 85 degC.

5. Review of the layout and extraction plan
===========================================

A further review read the plan of the LNA's layout and extraction and the
CI budget, and ran short decks on the committed schematic with the
primitives' own extractions. It found three cases. Only R15 concerns a
part that is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - One two-tone run on the extracted LNA takes longer than CI's
       60 minutes.
     - blocker
     - Open. The extractor does not reduce its network yet.
     - The issue of the reduced extraction, and the pending rows of the
       LNA's extracted figures.
   * - R15
     - A TopMetal2 wide-space measurement with the values of TM2_bR and
       every TopMetal2 shape as its wide operand counts the turns of every
       winding against each other.
     - major
     - The own measurement takes the wide operand from TopMetal2 outside
       the inductor marker, as the kit's deck does.
     - ``tests/test_rules_spacing.py``: turns of 8 and 10 um, 2.1 um
       apart over 60 um under the marker count 0, and a wide line outside
       the marker beside a marked one counts 1. The rules benches of
       spiral_2n, spiral_6n, transformer_1to5 and transformer_1to1 give 0
       in ``signoff run signoff/primitives.toml``.
   * - R16
     - The strap resistance of the drawn Q1 and Q2 arrays takes S21 at
       slow_hot under 12 dB.
     - major
     - Open until the LNA is drawn and extracted.
     - The pending row ``tfd_lna:spec:s21``.

6. Conditions of use
====================

A probe ran the schematic with a faster supply ramp and with inductance in
its ground lead. The row below records what it found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R17
     - A supply switched on much faster than 1 us, or inductance between
       VSS and the source's ground, misses the V_CE, S11 or S21 rows.
     - minor
     - No circuit change. The record states both conditions.
     - Sections 2 and 6 of ``doc/tfd_lna_schematic.rst``.
