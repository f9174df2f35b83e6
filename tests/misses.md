# Listed misses

Each test below fails today and stays in the suite. `tests/conftest.py` prints it as a miss and does not fail the run for it. A failure that is not listed here fails the run.

| Test | Since | Reason |
|---|---|---|
| `tests/test_kit_inductors.py::test_kit_inductor2_within_ten_percent` | issue 8 | The Greenhouse sum of the kit's default inductor2 gives 39.5 pH against the 33.303 pH the kit's PCell code states (+18.7 %). The sum includes the two 32 um leads that the PCell draws inside the marker, worth about 15 pH by a hand estimate (Grover's bar and parallel-wire formulas), and the loop alone is about 23 pH. The kit does not say how its figure was made or which part of the leads it counts. |
| `tests/test_windings.py::test_kit_inductor3_halves_mirror[inductor3-w2-nr3]` | issue 8 | The two halves of the kit's three-turn inductor3 differ by 1.8 % in length against 1 %. The kit's PCell lands the primary's via array 1 um past the end of its bar and leaves the outer turn unconnected at the top, so the asymmetry is in the drawn cell. |
| `tests/test_rules_latchup.py::test_deck_and_own_measurement_agree[tie_past]` | issue 10 | The kit deck's LU.b (7_2_latchup.drc) keeps an N+ Activ region only when no part of it comes within reach of the grown ties (`nact_fet.not_interacting`), so a 2 um square whose far side lies 20.005 um from its tie passes the deck. The rule text asks for any portion within 20 um, and the own measurement flags the square. |
| `tests/test_rules_latchup.py::test_deck_and_own_measurement_agree[nmos_past]` | issue 10 | The same reading of LU.b as above, on the kit's nmosHV: its Activ ends 20.005 um from the tie on the far side and is not flagged by the deck. |
| `tests/test_rules_latchup.py::test_deck_and_own_measurement_agree[diagonal_wholly_past]` | issue 10 | The deck grows the ties in 40 octagon steps of 0.5 um, which reaches farther than 20 um off the axes, so an N+ square whose nearest corner lies 20.004 um from the tie at 53 degrees passes. In one deck run over squares at other angles, the first flagged distances were 20.402 um at 53 degrees, 20.506 um at 45 degrees and 21.702 um at 22.5 degrees, where 21.599 um passed. |
| `tests/test_rules_spacing.py::test_deck_and_own_measurement_agree[m1e_two_wide_past]` | issue 10 | The deck checks Metal1 against its wide part with a shielded `sep`, and a wide line's own edge shields it from every other wide line, so two 0.31 um lines 0.215 um apart over 1.01 um pass M1.e. klayout.db's separation_check on the same pair gives no edge pair shielded and two unshielded. The own measurement adds a space check among the wide lines. The same holds for M1.f, Mn.e, Mn.f and TM2.bR, which the deck draws the same way. |
