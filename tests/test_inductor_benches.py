# ==========================================================================
# test_inductor_benches.py  xfmr and spiral decks on known networks
# ==========================================================================
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tolerance import assert_held

ROOT    = Path(__file__).resolve().parents[1]
FIGURE  = re.compile(r"^(\w+) = (\S+)$", re.M)

# Ideal transformer: L1 0.5 nH, L2 4 nH, k 0.55, R1 1 ohm, R2 4 ohm, and one
# capacitor of 100 fF across the primary
TRANSFORMER = """
.subckt {cell} LA LC LB SUB
L1  LA  pa  0.5n
R1  pa  LC  1
L2  LB  pb  4n
R2  pb  LC  4
K12 L1  L2  {k}
C1  LA  SUB 100f
.ends {cell}
"""

SPIRAL = """
.subckt {cell} LA LB SUB
L1  LA  pa  2n
R1  pa  LB  3
C1  LA  SUB 80f
.ends {cell}
"""


def run(deck: str, cell: str, network: str, tmp_path, **values) -> dict:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (ROOT / "benches" / deck).read_text()
    text = text.replace("\n.end\n", "\n" + network.format(cell=cell, **values) + "\n.end\n")
    path = tmp_path / deck
    path.write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def hand_quality(inductance, resistance, capacitance, frequency=2.44e9):
    """Im Z / Re Z of R + jwL in parallel with C."""
    omega = 2 * math.pi * frequency
    series = complex(resistance, omega * inductance)
    impedance = series / (1 + 1j * omega * capacitance * series)
    return impedance.imag / impedance.real


# --------------------------------------------------------------------------
# Transformer deck
# --------------------------------------------------------------------------

@pytest.mark.parametrize("k", [0.55, -0.55])
def test_xfmr_deck_on_an_ideal_transformer(tmp_path, k):
    found = run("xfmr_1to5.sp", "transformer_1to5", TRANSFORMER, tmp_path, k=k)
    assert found["k"] == pytest.approx(k, rel=2e-3)
    assert_held(found["k_abs"], 0.55, 0.01)
    assert_held(found["q_primary"], hand_quality(0.5e-9, 1.0, 100e-15), 0.01)
    assert_held(found["srf_ghz"], 1 / (2 * math.pi * math.sqrt(0.5e-9 * 100e-15)) / 1e9, 0.01)


# --------------------------------------------------------------------------
# Spiral deck
# --------------------------------------------------------------------------

def test_spiral_deck_on_an_ideal_spiral(tmp_path):
    found = run("spiral_2n.sp", "spiral_2n", SPIRAL, tmp_path)
    assert_held(found["l_nh"], 2.0, 0.01)
    assert_held(found["q"], hand_quality(2e-9, 3.0, 80e-15), 0.01)
    assert_held(found["srf_ghz"], 1 / (2 * math.pi * math.sqrt(2e-9 * 80e-15)) / 1e9, 0.01)


def test_deck_without_a_resonance_fails(tmp_path):
    """A winding with no capacitance never resonates, and the deck must not
    print a self-resonance then."""
    network = SPIRAL.replace("C1  LA  SUB 80f\n", "")
    text = (ROOT / "benches" / "spiral_2n.sp").read_text()
    text = text.replace("\n.end\n", "\n" + network.format(cell="spiral_2n") + "\n.end\n")
    path = tmp_path / "spiral.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    figures = dict(FIGURE.findall(done.stdout))
    assert "srf_ghz" not in figures
    assert "meas ac resonance when reactance=0 fall=1 failed" in done.stdout
