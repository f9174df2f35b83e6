# ==========================================================================
# test_guard_ring.py  lone ring traced in place of LVS
# ==========================================================================
import os
import subprocess

import klayout.db as db
import pytest

from brila import netcheck, tech
from brila.cells import guard_ring


def _write(built, path):
    built.write(path, path)
    return path / f"{built.name}.gds"


@pytest.fixture
def ring(tmp_path):
    return guard_ring.build(20, 10)


# --------------------------------------------------------------------------
# Own net check
# --------------------------------------------------------------------------

def test_ring_is_one_net_named_sub(ring, tmp_path):
    assert netcheck.check(_write(ring, tmp_path), ["SUB"]) == []


def test_stray_island_is_a_second_net(ring, tmp_path):
    index = ring.layout.layer(*tech.layer("Metal1"))
    ring.cell.shapes(index).insert(db.DBox(5, 5, 6, 6))
    findings = netcheck.check(_write(ring, tmp_path), ["SUB"])
    assert any("2 nets" in finding for finding in findings)


def test_missing_label_fails(ring, tmp_path):
    ring.layout.clear_layer(ring.layout.layer(*tech.layer("Metal1.text")))
    findings = netcheck.check(_write(ring, tmp_path), ["SUB"])
    assert findings == ["labels [] where ['SUB'] were expected"]


def test_second_label_on_the_ring_fails(ring, tmp_path):
    index = ring.layout.layer(*tech.layer("Metal1.text"))
    ring.cell.shapes(index).insert(db.DText("VDD", db.DTrans(-0.4, 5)))
    findings = netcheck.check(_write(ring, tmp_path), ["SUB"])
    assert findings == ["labels ['SUB', 'VDD'] where ['SUB'] were expected"]


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(netcheck.NetCheckError, match="does not exist"):
        netcheck.check(tmp_path / "absent.gds", ["SUB"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + os.urandom(200))
    with pytest.raises(netcheck.NetCheckError, match="cannot be read"):
        netcheck.check(garbled, ["SUB"])
    assert netcheck.main([str(garbled), "SUB"]) == 1


# --------------------------------------------------------------------------
# Kit deck on the ring
# --------------------------------------------------------------------------

def test_kit_deck_finds_no_device_in_the_ring(ring, tmp_path):
    gds = _write(ring, tmp_path)
    deck = tech.klayout_root() / "tech" / "lvs" / "run_lvs.py"
    python = os.environ.get("PYTHON_EXE", "python3")
    run = tmp_path / "lvs"
    result = subprocess.run(
        [python, str(deck), f"--layout={gds}", f"--run_dir={run}", f"--topcell={ring.name}",
         "--no_simplify", "--run_mode=deep", "--net_only"],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    extracted = run / f"{ring.name}_extracted.cir"
    lines = [line for line in extracted.read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    assert not [line for line in lines if line[0].upper() in "QXRCMD"]


# --------------------------------------------------------------------------
# Opening for a ring around an inductor
# --------------------------------------------------------------------------

def _drawn(opening):
    from brila import pcell, route
    layout = pcell.new_layout()
    cell = layout.create_cell("ring")
    drawing = route.Drawing(layout, cell)
    guard_ring.draw(drawing, db.DBox(0, 0, 40, 30), opening=opening)
    metal = db.Region(cell.begin_shapes_rec(drawing.index("Metal1"))).merged()
    return metal


def test_opening_leaves_no_closed_loop():
    closed = _drawn(0.0)
    opened = _drawn(2.0)
    assert sum(1 for polygon in closed.each() if polygon.holes() == 1) == 1
    assert sum(1 for polygon in opened.each() if polygon.holes() > 0) == 0
    assert opened.count() == 1


def test_opening_just_below_its_minimum_fails():
    low = guard_ring.minimum_opening()
    _drawn(low)
    with pytest.raises(ValueError, match="opening must be"):
        _drawn(round(low - 0.01, 2))
