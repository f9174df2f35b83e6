..
   ==========================================================================
   tfd_study.rst  sizing study of the TFD LNA from both papers
   ==========================================================================

=======================================
Brila TFD LNA: sizing study from papers
=======================================

1. Design
=========

The LNA's input stage is sized in code from the equations of "Matching of
Low-Noise Amplifiers at High Frequencies" (Tasic, Serdijn, Long), called the
TFD paper below. brila/design/tfd.py holds Eq. 1 to 26, an extension of
Eq. 3 for the real follower and cascode, and a nodal model of the stage with
its noise. brila/design/feedback.py holds the capacitive and inductive
feedback of "Investigation of Different Input-Matching Mechanisms Used in
Wide-Band LNA Design" (Hu, Yang), called the wide-band paper. The device
figures come from the kit's npn13G2 model through brila/design/characterise.py,
and brila/design/size.py turns them into a sizing on drawn windings.

Every number below was printed by one of the commands in the next table, run
on this machine with ngspice 45 and the kit ihp-sg13g2 under ``$PDK_ROOT``.
``make study`` runs the first three.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Prints
   * - ``python3 -m brila.design.tfd_example``
     - the TFD paper's numbers, recomputed (section 3)
   * - ``python3 -m brila.design.feedback``
     - the wide-band paper's numbers, recomputed (section 4)
   * - ``python3 -m brila.design.characterise --noise``
     - the bare device's noise factor over the source resistance (section 5)
   * - ``python3 -m brila.design.characterise``
     - rewrites the device table brila/design/npn13g2_nx10.csv (section 5)
   * - ``make size``
     - build/size/tfd_lna.json, the sizing on drawn windings (section 6)

2. Equations in code
====================

Each equation of the TFD paper is one function, in SI units, and refuses a
value outside its range with a ValueError. The table maps them.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Equations
     - Functions
     - Form
   * - 1 to 3
     - ``input_admittance``, ``feedback_function``
     - Eq. 3 with ``follower_resistance`` in series with the secondary's
       leakage and any Y_L; 0 is the paper's ideal follower
   * - 4 to 6
     - ``input_impedance_simple``, ``primary_for_match``,
       ``factor_for_match``
     - as printed; a positive k gives the paper's positive feedback
   * - 7 to 10
     - ``effective_transconductance``, ``power_gain``,
       ``matched_transconductance``, ``matched_power_gain``
     - as printed
   * - 11 to 17
     - ``noise_factor``, ``effective_resistance``,
       ``noise_factor_from_sources``
     - Eq. 15 as printed, and the sum of the sources of Eq. 11 to 14
   * - 18 to 21
     - ``optimum_source_resistance``, ``optimum_noise_factor`` and their
       ``_simple`` forms
     - as printed
   * - 22, 23
     - ``optimum_transconductance``, ``start_transconductance``
     - Eq. 22 iterated from Eq. 23, with C_pi, beta and r_EF either fixed
       or read from the device table at each step
   * - 24 to 26
     - ``minimum_source_resistance``, ``minimum_noise_factor`` and their
       variants
     - Eq. 24 read as sqrt(beta_F (1 + alpha)) / g_m,opt (section 3)

The stage model, ``Stage`` with ``base_impedance`` and ``input_impedance``,
solves the nodes of the input stage: the base terminal and inner base, the
emitter at LA, the collector and the secondary's hot end LB. It carries r_b,
g_pi, C_pi, C_mu, the added Cbe, the coupled windings with their losses, the
follower as a unity-gain source behind 1/g_m3, the cascode's input
admittance, and Lg, Cin and the pad in front. ``noise_contributions`` adds
every noise source of that model and returns each one's share of the output
noise over that of the source.

The derivations below were checked with sympy, or numerically where noted.
Each check is a test in tests/test_tfd.py.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - Eq. 3 from the node equations of Fig. 2 with the first-order
       transformer, both senses
     - exact
   * - Eq. 4 from Eq. 1 and 3 with Y_pi = s C_pi, C_U = 0 and Y_L = g_m
     - exact, with no further approximation
   * - Eq. 5 and 6 from Eq. 4
     - exact
   * - Eq. 15 against the sum of the sources of Eq. 11 to 14
     - Eq. 15 omits an additive (1 - g_m r_EF (omega/omega_T)^2
       - g_m r_EF^2 (omega/omega_T)^2 / R_S) / beta_F and smaller terms in
       1/beta_F^2, which is 0.010 at the example point (0.03 dB)
   * - Eq. 18 as the zero of dNF/dR_S of Eq. 15
     - Eq. 18 holds (1 + alpha)^2 / beta_F where Eq. 15 gives
       alpha^2 / beta_F, so g_m^2 R_S,opt^2 differs by
       (1 + 2 alpha) / (beta_F delta), about 1 %
   * - Eq. 11, the cascode's U_FB reaching the input as U_FB / n
     - the coupled windings give an open-circuit voltage (M / L2) U_FB =
       (k^2 / n) U_FB at LA behind s (1 - k^2) L1, so Eq. 11's 1/n and
       Eq. 16's 1/n^2 overstate this noise by 1/k^2 and 1/k^4
   * - nodal noise against the sum of the sources, ideal follower, k of
       0.53, -0.53 and 0.9 (numerical)
     - equal to 1e-9
   * - nodal impedance against Eq. 1 with the extended Eq. 3, C_mu = 0
       (numerical)
     - equal to 1e-9

With a real follower the voltage reaching LA is s M / (1/g_m3 + s L2) per
volt at the follower, ``feedback_transfer``. At the sizing point of section 6
its magnitude is 0.087, against 1/n = 0.838 of Eq. 11, so the paper's r_EF
of 41.0 ohm falls to 2.7 ohm once the transfer replaces 1/n.

3. TFD paper recomputed
=======================

The table compares each number of Sections 1, 2 and 5 with its recomputed
value, printed by ``python3 -m brila.design.tfd_example``. A difference is
recomputed less stated, relative, or in dB for a figure in dB.

.. list-table::
   :header-rows: 1
   :widths: 34 9 10 10 37

   * - Quantity
     - Stated
     - Recomputed
     - Difference
     - Likely cause
   * - ID L_E for 50 ohm at f_T 150 GHz (Section 1)
     - 0.05 nH
     - 0.0531 nH
     - +6.1 %
     - rounded in the text
   * - ID L_E for 50 ohm at f_T 100 GHz (Section 2)
     - 0.075 nH
     - 0.0796 nH
     - +6.1 %
     - R_S / omega_T is 0.0796 nH; the text's value is 6 % low
   * - TFD L1 at f_T 100 GHz and k 0.9, Eq. 5
     - 0.39 nH
     - 0.419 nH
     - +7.4 %
     - 0.39 nH is the text's 0.075 nH over (1 - k^2), 0.395 nH, and
       carries the same shortfall
   * - TFD g_m = J_C A_E / V_T
     - 0.3 S
     - 0.278 S
     - -7.2 %
     - Table 3 gives one figure
   * - TFD f_T = g_m / (2 pi C_pi)
     - 28.5 GHz
     - 28.4 GHz
     - -0.4 %
     - agrees
   * - ID g_m = J_C A_E / V_T
     - 0.3 mS
     - 0.232 S
     - -23 %
     - Table 1 prints mS for S and repeats the TFD's 0.3; the smaller ID
       device at the same J_C gives 0.23 S
   * - ID f_T with C_pi scaled by area to 1.30 pF
     - 29.6 GHz
     - 28.4 GHz
     - -4.1 %
     - the paper gives C_pi for one device only
   * - TFD PG, Eq. 10 at 28.5 GHz
     - 15.6 dB
     - 15.47 dB
     - -0.13 dB
     - 15.6 dB needs an f_T of 28.9 GHz
   * - ID PG, Eq. 10 at 29.6 GHz
     - 15.8 dB
     - 15.80 dB
     - 0.00 dB
     - agrees
   * - TFD NF_opt, Eq. 21 with r_EF 7.12 ohm
     - 1.12 dB
     - 1.126 dB
     - +0.01 dB
     - agrees
   * - TFD NF_opt, Eq. 20 with r_EF 6.97 ohm
     - 1.12 dB
     - 1.249 dB
     - +0.13 dB
     - Eq. 20 keeps alpha delta and (1 + alpha)^2 / beta_F; it lands on
       the simulated 1.25 dB of Table 4
   * - ID NF_opt, Eq. 21 with r_EF 6.72 ohm
     - 1.0 dB
     - 1.087 dB
     - +0.09 dB
     - not found; the TFD column agrees with the same equations
   * - ID NF_opt, Eq. 20 with r_EF 6.58 ohm
     - 1.0 dB
     - 1.201 dB
     - +0.20 dB
     - as the TFD column
   * - g_m,opt, Eq. 22 from Eq. 23 (0.241 S), C_pi held at 1.56 pF
     - 0.3 S
     - 0.341 S
     - +13.5 %
     - Eq. 22 settles at 0.3 S only for r_EF of 13.6 ohm, twice what
       R_S,opt implies, so the tables' point is not the optimum of Eq. 22;
       C_pi is also held although it grows with g_m
   * - R_S,opt,min, Eq. 24 as printed
     - 60 ohm
     - 1.02 ohm
     - -98 %
     - garbled in the text
   * - R_S,opt,min, Eq. 24 read as sqrt(beta_F (1 + alpha)) / g_m
     - 60 ohm
     - 60.5 ohm
     - +0.8 %
     - agrees, and the same root stands in Eq. 26
   * - NF_opt,min, Eq. 25
     - 1.12 dB
     - 1.233 dB
     - +0.11 dB
     - Eq. 25 keeps the alpha (1 + 2 alpha) / (beta_F (1 + alpha)) term
       that Eq. 26 drops
   * - NF_opt,min, Eq. 26
     - 1.12 dB
     - 1.108 dB
     - -0.01 dB
     - agrees
   * - n = k sqrt(L2 / L1)
     - 1.4
     - 1.397
     - -0.2 %
     - agrees
   * - TFD Re[Zin], Eq. 5 with L1 1.95 nH, k 0.9, f_T 28.5 GHz
     - 50 ohm
     - 66.3 ohm
     - +33 %
     - 50 ohm needs an f_T of 21.5 GHz; C_mu and the parasitics that lower
       the simulated f_T of Table 4 to 24 GHz are the likely cause
   * - k^2 / n that Eq. 6 asks, against the stated k and n
     - 0.579
     - 0.894
     - +54 %
     - the stated transformer gives less feedback than Eq. 6 asks
   * - TFD Im[Zin] with the 1 nH bond wire
     - 0 ohm
     - +4.0 ohm
     - 
     - Eq. 4 leaves -11.1 ohm and the bond wire's 15.1 ohm cancels it,
       with 4 ohm over
   * - ID Re[Zin] = omega_T L_E at 29.6 GHz
     - 50 ohm
     - 67.0 ohm
     - +34 %
     - as the TFD column, 50 ohm needs an f_T of 22.1 GHz
   * - ID Im[Zin] with L_B, L_E, the bond wire and C_pi of 1.30 pF
     - 0 ohm
     - +2.7 ohm
     - 
     - resonant within 3 ohm only with C_pi scaled by area

The paper gives no r_B, r_E or R_L. r_EF was therefore back-solved from each
table's R_S,opt, by Eq. 19 for Eq. 21 and by Eq. 18 for Eq. 20, so the noise
rows check the consistency of R_S,opt with NF_opt and not r_EF itself. The
junction temperature is not given, and V_T is taken at 27 degC. The current
density J_C = 0.15e9 is read as A/m^2, which gives I_C of 7.2 mA for the TFD
device of 24 x (0.4 x 5) um^2 and 6.0 mA for the ID device of 20 units.

Two further disagreements are with the equations rather than the numbers.
Eq. 24 as printed, (1/g_m,opt) sqrt(1/beta_F) (1 + alpha), gives about 1 ohm
for the example, and the reading sqrt(beta_F (1 + alpha)) / g_m,opt, which
also appears in Eq. 26, gives the tables' 60 ohm. Eq. 11 refers the cascode's
noise to the input by 1/n, where the coupled windings give k^2/n (section 2).
At the paper's k of 0.9 this overstates that noise power by a factor of 1.5.

4. Wide-band paper recomputed
=============================

The capacitive and inductive feedback of the wide-band paper's Section III
were recomputed from the HEMT model of its Fig. 1 (G_m 175 mS, C_gd 59 fF,
Z0 50 ohm). The table gives the values that the issue names and every
disagreement, printed by ``python3 -m brila.design.feedback``, which lists
each value at both readings of C_gs and R_ds.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 10 34

   * - Quantity
     - Stated
     - Recomputed
     - Difference
     - Reading, or likely cause
   * - C_FB / C_gd = G_m Z0 - 1, Eq. 23
     - 7.75
     - 7.75
     - 0.00 %
     - exact
   * - C_FB, Eq. 23
     - 457 fF
     - 457.25 fF
     - +0.05 %
     - agrees
   * - L_FB of the capacitive feedback, Eq. 27
     - 49 pH
     - 49.14 pH
     - +0.29 %
     - C_gs of 113 fF; 115 fF gives 49.7 pH
   * - L_FB with C_gd, Eq. 14, bracket rounded to 6
     - 194 pH
     - 193.71 pH
     - -0.15 %
     - C_gs of 113 fF
   * - L_FB with C_gd, Eq. 14, exact bracket 6.09
     - 194 pH
     - 196.64 pH
     - +1.36 %
     - the paper rounds the bracket
   * - Re[Zin] at 194 pH with R_ds, Eq. 18
     - 39.5 ohm
     - 39.47 ohm
     - -0.09 %
     - R_ds of 50 ohm; the caption's 42 ohm gives 38.0 ohm
   * - L_FB with R_ds, Eq. 18
     - 246 pH
     - 245.79 pH
     - -0.09 %
     - R_ds of 50 ohm; 42 ohm gives 255 pH
   * - matching frequency, Eq. 32, C_FB 457 fF, L_FB 200 pH
     - 5.3 GHz
     - 5.331 GHz
     - +0.59 %
     - R_ds of 50 ohm; 42 ohm gives 5.76 GHz
   * - constant of Eq. 32
     - 0.051
     - 0.05097
     - -0.06 %
     - R_ds of 50 ohm
   * - omega^2 L_FB C_gs at 20 GHz, after Eq. 27
     - 0.045
     - 0.0877
     - +95 %
     - no reading; omega^2 L_FB C_gd is 0.0458, so C_gd was likely used
   * - 1/(omega C_FB) at 20 GHz, after Eq. 27
     - 18.5 ohm
     - 17.41 ohm
     - -5.9 %
     - no reading; 18.5 ohm needs 430 fF or 18.8 GHz
   * - L_FB of the simplified model, Eq. 8
     - 30 pH
     - 32.29 pH
     - +7.6 %
     - one figure in the text

The caption of Fig. 1 gives C_gs 115 fF and R_ds 42 ohm, while the text uses
113 fF (Fig. 4 and Eq. 12) and 50 ohm (after Eq. 15). Every stated number
that depends on R_ds needs 50 ohm, and most of those that depend on C_gs need
113 fF, although the 1/5 of Eq. 12 and the bracket 6 of Eq. 14 fit 115 fF
better. The functions take both values as arguments, and the caption's values
are the defaults.

Further disagreements were found in the equations. Eq. 33 gives a bandwidth
as f0 R C, which is not a frequency, although its constant 2.55 follows with
R_ds of 50 ohm. At 20 GHz and 194 pH, omega^2 L_FB C_gs is 0.35 and
omega L_FB / Z0 is 0.49, so the approximations of Eq. 15 do not hold there.
Dropping j omega L_FB from gamma in Eq. 17 is not harmless either: with the
complex gamma that Eq. 18 defines, 194 pH gives 42.2 ohm rather than 39.5 ohm.
The alpha of Eq. 5 is 1.338 only when divided by G_m^2. Symbols garbled in the
text were read as follows: G_FB as C_FB in Eq. 21, 22 and 25, gamma and beta
of Eq. 18 and 47 as the quotients R_ds / (R_ds + Z0 + j omega L_FB) and
R_ds / (R_ds + j omega L_FB), and the bracket of Eq. 3 as
C_gd (1 + G_m (R_ds || Z0)). Section III.D (Eq. 34 to 50) was read but not
recomputed. Nine derivations of Section III, among them Eq. 23 from Eq. 22,
Eq. 27 from Eq. 26 and Eq. 31 from Eq. 29 and 30, were checked with sympy and
hold; they are tests in tests/test_feedback.py.

5. npn13G2 device table
=======================

``python3 -m brila.design.characterise`` simulates one npn13G2 unit of Nx 10
at V_CE 0.55 V, Q1's typical V_CE, at collector currents of 0.1 to 5 mA and
at each of the five corners of signoff/tfd_lna.limits.toml. The kit's
cornerHBT.lib sections hbt_typ, hbt_wcs and hbt_bcs are used with self-heating
on. A noiseless DC servo sets I_C and V_CE, and the small-signal figures come
from two-port Y parameters of .ac runs. g_m is Re(Y21) and C_pi + C_mu is
Im(Y11)/omega at 500 MHz, above the self-heating pole. f_T is
f / Im(1/h21) at 2.44 GHz. r_b + r_e is the series part of 1/Y11 once the
r_pi tail is fitted out. The model's own operating-point values stand beside
each figure as a second reading.

The table gives each corner at 0.75 mA, the current a unit of Q1 would carry
in the plan's 6-unit stage.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 10 10 12 12 12

   * - Corner
     - beta
     - g_m (mS)
     - g_m model (mS)
     - C_pi (fF)
     - C_mu (fF)
     - r_b + r_e (ohm)
     - model (ohm)
     - f_T (GHz)
   * - tt
     - 799
     - 25.49
     - 27.51
     - 33.4
     - 19.5
     - 6.96
     - 13.47
     - 76.7
   * - slow_cold
     - 844
     - 31.28
     - 35.81
     - 38.1
     - 20.9
     - 7.82
     - 15.14
     - 84.3
   * - slow_hot
     - 319
     - 21.18
     - 22.83
     - 38.0
     - 21.8
     - 8.64
     - 15.90
     - 56.3
   * - fast_cold
     - 2766
     - 33.06
     - 35.81
     - 29.0
     - 17.4
     - 5.35
     - 11.07
     - 113.5
   * - fast_hot
     - 1055
     - 21.86
     - 22.83
     - 28.2
     - 18.0
     - 5.93
     - 11.81
     - 75.3

f_T rises up to the table's last current at every corner, to 237 GHz at tt
and 175 to 343 GHz elsewhere at 5 mA, so its peak lies above 5 mA a unit at
V_CE 0.55 V. slow_hot is the worst corner for beta and f_T. slow_cold has a
higher beta and f_T than tt, because cold outweighs the wcs section. The
terminal g_m lies 7 % under the model's at 0.75 mA, which is r_e's
degeneration. The terminal r_b + r_e is about half the model's
r_bx + r_bi + r_e, because C_mu bypasses part of r_b for the signal. The
sizing therefore takes the terminal figures for impedances and the model's for
noise. C_mu at 19.5 fF is more than half of C_pi at this current, which the
paper's C_pi/C_U >> 1 of Eq. 4 does not allow for.

The optimum noise factor of Eq. 20 and 21 was compared with ngspice's .noise
of the bare device at tt and 0.75 mA, with a real source resistance swept
from 10 ohm to 10 kohm and the collector shorted for the signal. The
equations take the model's g_m and r_bx + r_bi + r_e and the table's beta
and f_T. The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Method
     - F_min
     - NF_min
     - R_S,opt
   * - ngspice .noise, real R_S
     - 1.0704
     - 0.296 dB
     - 1061 ohm
   * - Eq. 20 and Eq. 18
     - 1.0637
     - 0.268 dB
     - 1009 ohm
   * - Eq. 21 and Eq. 19
     - 1.0628
     - 0.264 dB
     - 1008 ohm
   * - ngspice .noise, any source impedance
     - 1.0574
     - 0.242 dB
     - 859 + j622 ohm

The equations give 10 % less excess noise than ngspice and a 5 % lower
R_S,opt. The VBIC model carries noise that the equations leave out, among it
r_c and the substrate network. tests/test_size.py holds both within 25 % and
15 %, and refuses twice or half the excess noise.

6. Sizing
=========

``make size`` runs ``python3 -m brila.design.size``, which writes
build/size/tfd_lna.json and prints a summary. It sizes the stage on drawn
windings and is a start point for the schematic, not a signed-off value.
Every figure in this section comes from one run of ``make size`` on this
machine.

The sizing takes the inputs below. The device table is
brila/design/npn13g2_nx10.csv at tt, and the match is made at 2.44 GHz.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Input
     - Value
     - Source
   * - Supply current
     - 5.1 mA
     - DC budget, typical
   * - I_C3 and bias current
     - 0.3 mA and 0.3 mA
     - DC budget
   * - Q2, R_L
     - 2 units of Nx 10, 146 ohm
     - cascode and load
   * - Q1 for T1 and the match
     - 6 units of Nx 10
     - the schematic's size
   * - Lg's Q until its spiral is drawn
     - 10
     - assumed
   * - First value of Cin
     - 15 pF
     - the schematic's value
   * - Lg of the schematic
     - 5.1 nH
     - recentred by the schematic study
   * - Transformer candidates
     - the drawable rows
     - brila/design/transformer_candidates.csv
   * - S11 tie band
     - 0.5 dB
     - resolution of the nodal model's worst-corner S11
   * - Spirals tried
     - 3 to 5 turns, 6 to 12 um
     - within 1 % of the target Lg

For each drawable row of the candidate table, the sizing solves Cbe and Lg
for 50 ohm at tt on the nodal model, with Lg at a Q of 10 and Cin at 15 pF.
It then holds I_C1 and the elements and takes the greatest S11 over 2.40 to
2.48 GHz at each of the five corners. The row with the least worst-corner
S11 wins, except that rows within 0.5 dB of it are decided by the higher
primary Q, because the nodal model does not resolve them more finely. The
table has three drawable rows, each with a primary of 1 turn and a
secondary of 2 turns, and they rate as follows.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 16 10 16 10 12

   * - Line
     - Primary w, d (um)
     - Secondary w, d (um)
     - L1, L2 (nH)
     - k
     - r1, r2 (ohm)
     - Q
     - Worst S11 (dB)
   * - 74
     - 20, 205.8
     - 8, 250
     - 0.4918, 2.4113
     - +0.5513
     - 1.241, 5.304
     - 6.085
     - -16.60
   * - 83
     - 20, 205.8
     - 10, 250
     - 0.4995, 2.3365
     - +0.5407
     - 1.260, 4.351
     - 6.089
     - -16.66
   * - 110
     - 25, 195.8
     - 10, 250
     - 0.4556, 2.3406
     - +0.5263
     - 0.998, 4.360
     - 7.008
     - -16.57

All three reach their worst S11 at fast_cold and lie within 0.09 dB of one
another, so line 110, the row of highest primary Q, becomes T1. It is the
library cell transformer_1to5. The sizing draws it again and traces it, and
it stops if a traced value differs from the table's rounded one by more than
0.2 %. The traced T1 has a feedback factor k sqrt(L1/L2) of 0.232.

On the traced T1 the match gives a target Lg of 4.076 nH and a first Cbe of
0.846 pF. For each of 3, 4 and 5 turns and widths of 6, 8, 10 and 12 um, at
2.1 um spacing in an octagon, the sizing draws the spiral whose
whole-micrometre inner diameter puts its traced l1 nearest the target. Of
those within 1 % of the target it keeps the one of highest Q, omega l1 / r1
at 2.44 GHz. It then holds that spiral's l1 and r1 and solves Cbe and Cin
again for 50 ohm. The same search draws a second spiral for the Lg of 5.1 nH
that the schematic study settled on. That spiral enters neither the match
nor the corner figures below. The two spirals are given below, with the
sizes of their netlist lines as the kit's deck reads them from the drawing.

.. list-table::
   :header-rows: 1
   :widths: 16 11 17 11 11 9 25

   * - Spiral
     - Target (nH)
     - Turns, w, inner d (um)
     - l1 (nH)
     - r1 (ohm)
     - Q
     - Netlist sizes
   * - matched Lg
     - 4.076
     - 4, 12, 136
     - 4.082
     - 4.83
     - 12.97
     - w=12u s=2.1u d=220.6u nr_r=1
   * - Lg of the schematic
     - 5.100
     - 5, 12, 108
     - 5.121
     - 5.59
     - 14.04
     - w=12u s=2.1u d=220.8u nr_r=1

The 12 um width gives the highest Q at every turn count for both targets.
For the matched Lg, 4 turns lead 5 turns by Q 12.97 against 12.90.

The sizing ends with the element values below. Resistances are traced at
27 degC and held at every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Element
     - Value
     - Equation or rule
   * - I_C1
     - 4.5 mA
     - supply 5.1 mA less I_C3 0.3 mA and bias 0.3 mA
   * - Q1 by Eq. 22
     - 4 units of Nx 10
     - Eq. 22 iterated from Eq. 23 on the device table at tt, with r_EF of
       Eq. 16 weighted by the follower-to-LA transfer of the drawn T1. Eq. 22
       settles inside the table for 1 to 4 units, and 4 units have their
       optimum nearest I_C1, at 4.47 mA.
   * - Q1 for T1 and the match
     - 6 units of Nx 10
     - the schematic's size, 0.75 mA a unit
   * - L1, r1
     - 0.4556 nH, 0.998 ohm
     - traced primary of transformer_1to5
   * - k
     - +0.5263
     - traced coupling of transformer_1to5
   * - L2, r2
     - 2.3406 nH, 4.360 ohm
     - traced secondary of transformer_1to5
   * - Cbe
     - 0.797 pF
     - Re[Zin] = 50 ohm on the nodal model with the traced windings and the
       drawn Lg, solved together with Cin
   * - Lg
     - 4.082 nH, 4.83 ohm
     - l1 and r1 of the drawn spiral of highest Q within 1 % of the matched
       4.076 nH
   * - Cin
     - 34.8 pF
     - Im[Zin] = 0 on the same model, solved together with Cbe from 15 pF

The drawn Lg is 0.15 % above its target and has 4.83 ohm of loss against the
6.25 ohm that Q 10 would give, and the second solve lowers Cbe by 49 fF.
Cin's reactance at 2.44 GHz is only 4.3 ohm at 15 pF, and the 2.5 ohm that
the second solve takes from it raises Cin to 34.8 pF. The schematic study
recentred Lg to 5.1 nH and keeps Cin at 15 pF, so the schematic does not
take the Lg and Cin of this table.

With I_C1 held at 4.5 mA and the same elements, the stage gives the figures
below at each corner. S11 is the greatest over 2.40 to 2.48 GHz and NF the
greatest over the band from the nodal noise model, with the source at 290 K.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Zin at 2.44 GHz (ohm)
     - S11 (dB)
     - NF (dB)
   * - tt
     - 50.0 + j0.0
     - -33.9
     - 0.95
   * - slow_cold
     - 55.4 - j1.1
     - -24.6
     - 0.76
   * - slow_hot
     - 42.1 + j5.9
     - -18.3
     - 1.31
   * - fast_cold
     - 63.5 - j9.0
     - -16.3
     - 0.64
   * - fast_hot
     - 46.4 - j0.4
     - -26.9
     - 1.08

At tt the 6 units of Q1 have a g_m of 0.153 S and a beta of 799, and with
Cbe the effective f_T is 21.8 GHz. Eq. 10's power gain is 13.0 dB and the
noise figure 0.93 dB at 2.44 GHz. Lg's loss makes the largest share of the
added noise (0.100), ahead of Q1's collector shot noise (0.073), r_b (0.023),
Q1's base shot noise (0.017) and the primary's loss (0.016). Eq. 15 with the
weighted r_EF of 2.7 ohm gives 1.04 dB, and with the paper's r_EF of 41.0 ohm
3.35 dB.

Eq. 22 is solved for Q1 alone. Once Cbe holds f_T,eff where Eq. 5 puts it,
the input capacitance grows in step with g_m, and Eq. 22 reduces to
1 = sqrt(beta_F) (omega / omega_T,eff) (1 + 1 / (r_EF g_m)). Here
sqrt(beta_F) omega / omega_T,eff is 3.2, so it has no root and cannot take
Cbe in.

Eq. 22 alone asks a higher current density than 6 units at 0.75 mA and
settles on 4 units, which the json reports as q1_units. The sizing matches
with the schematic's 6 units all the same. Cbe at 0.80 pF lies above the
starting range of 0.45 to 0.65 pF, because it holds f_T,eff where Eq. 5 puts
it. The corner figures hold I_C1 and leave out the corners of Cbe and R_L,
the capacitances of the traced windings, the input pad, the leads and the
bias, so they are no margin against the rows of the specification.

7. Not done in this study
=========================

The sizing of section 6 takes T1 from the table of drawn candidates that the
design review's case R6 asked for, but its nodal model leaves out the
capacitances of the traced windings. No schematic was simulated for this
study, and no figure here is measured on a circuit beyond the bare device.
The device table holds one V_CE, and Q3 at 0.3 mA in four units lies below
its lowest current, so the follower's 1/g_m3 takes g_m / I_C of the table's
lowest current, 0.1 mA a unit.
