# Listed misses

Each test below fails today and stays in the suite. `tests/conftest.py` prints it as a miss and does not fail the run for it. A failure that is not listed here fails the run.

| Test | Since | Reason |
|---|---|---|
| `tests/test_kit_inductors.py::test_kit_inductor2_within_ten_percent` | issue 8 | The Greenhouse sum of the kit's default inductor2 gives 39.5 pH against the 33.303 pH the kit's PCell code states (+18.7 %). The sum includes the two 32 um leads that the PCell draws inside the marker, worth about 15 pH by a hand estimate (Grover's bar and parallel-wire formulas), and the loop alone is about 23 pH. The kit does not say how its figure was made or which part of the leads it counts. |
| `tests/test_windings.py::test_kit_inductor3_halves_mirror[inductor3-w2-nr3]` | issue 8 | The two halves of the kit's three-turn inductor3 differ by 1.8 % in length against 1 %. The kit's PCell lands the primary's via array 1 um past the end of its bar and leaves the outer turn unconnected at the top, so the asymmetry is in the drawn cell. |
