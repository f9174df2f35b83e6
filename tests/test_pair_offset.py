# ==========================================================================
# test_pair_offset.py  extracted wiring reaches the pair's offset
# ==========================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from brila import tech
from brila.cells import npn_pair, npn_rows
from brila.pcell import new_layout

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "emitter_pin_moved.patch"
CELL = npn_pair.name(1)
CURRENT = 100e-6            # bench current a side, A


def _run(command, cwd, timeout=300):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, f"{' '.join(map(str, command))}\n{done.stdout[-3000:]}{done.stderr[-3000:]}"
    return done.stdout


def _extracted(tree: Path, work: Path, cell: str = CELL) -> Path:
    """Draw `cell` with the generator of `tree`, extract it with the product's extractor."""
    gds, netlist = work / "gds", work / "netlist"
    _run([sys.executable, "-m", "brila.build", cell, "--gds", gds, "--netlist", netlist], tree)
    out = work / "extracted" / f"{cell}.spice"
    _run([sys.executable, "-m", "brila.extract", cell, "--gds", gds / f"{cell}.gds",
          "--schematic", netlist / f"{cell}.spice", "--out", out, "--work", work / "extract"], ROOT)
    return out


def _offset(extracted: Path, work: Path) -> float:
    """The pair bench at tt on one cell, returning offset_mv."""
    bench = (ROOT / "benches" / "pair.sp").read_text().splitlines()
    body = [line.replace("npn_pair_n8", CELL) for line in bench[1:]]
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerHBT.lib"
    deck = work / "pair.sp"
    deck.write_text("\n".join([f"pair bench on {CELL}", f".lib {models} hbt_typ", ".temp 27",
                               ".param vdd=1.8", f".include {extracted}", *body]) + "\n")
    output = _run(["ngspice", "-b", deck.name], work)
    found = re.findall(r"^offset_mv = (\S+)$", output, re.M)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


def _hand_offset_mv() -> float:
    """B's current crossing one unit pitch of the emitter trunk, Metal3 sheet resistance."""
    unit = npn_rows.unit(new_layout(), 1)
    height = unit.collector.top - unit.base.bottom
    squares = unit.box.width() / height
    return -CURRENT * tech.stack().conductors["Metal3"].sheet_resistance * squares * 1e3


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    clean_work = tmp_path_factory.mktemp("clean")
    clean = _offset(_extracted(ROOT, clean_work), clean_work)

    moved_work = tmp_path_factory.mktemp("moved")
    tree = moved_work / "tree"
    shutil.copytree(ROOT / "brila", tree / "brila",
                    ignore=shutil.ignore_patterns("__pycache__"))
    _run(["patch", "-p1", "-i", PATCH], tree)
    moved = _offset(_extracted(tree, moved_work), moved_work)
    return clean, moved


# --------------------------------------------------------------------------
# Emitter pin moved off the middle
# --------------------------------------------------------------------------

def test_symmetric_pair_reads_almost_no_offset(offsets):
    clean, _ = offsets
    assert abs(clean) < 0.1 * abs(_hand_offset_mv())


def test_moved_emitter_pin_raises_the_offset_by_the_hand_value(offsets):
    clean, moved = offsets
    hand = _hand_offset_mv()
    assert abs(moved) > abs(clean)
    print(f"clean {clean:.6g} mV, moved {moved:.6g} mV, hand {hand:.6g} mV")
    assert moved - clean == pytest.approx(hand, rel=0.35)


def test_hand_value_is_tens_of_microvolts():
    assert -0.05 < _hand_offset_mv() < -0.01
