# ==========================================================================
# test_rules_structure_passives.py  rings and dummies of rppd and cmim arrays
# ==========================================================================

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from brila import tech
from brila.rules import StructureError, check
from brila.rules.structure import CAPACITOR_DISTANCE

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def case(name: str):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


passive_case = case("structure_passives")
garbled_case = case("structure_garbled")

FULL = ["DDDD", "DAAD", "DAAD", "DDDD"]


def counts(path) -> tuple:
    result = check(path)
    return result.missing_rings, result.missing_dummies


def only(result, rule: str):
    [finding] = [item for item in result.findings if item.rule == rule]
    return finding


# --------------------------------------------------------------------------
# rppd rows in a ptap ring
# --------------------------------------------------------------------------

def test_rppd_row_in_closed_ring_counts_nothing(tmp_path):
    path = tmp_path / "closed.gds"
    passive_case.write_rppd(path, "DABABD")
    result = check(path)
    assert (result.missing_rings, result.missing_dummies, result.findings) == (0, 0, [])
    assert (result.units, result.groups, result.rings) == (6, 1, 1)


@pytest.mark.parametrize("pattern, side, column", [("AABABD", "left", 0),
                                                   ("DABABA", "right", 5)])
def test_rppd_row_missing_one_end_dummy(tmp_path, pattern, side, column):
    path = tmp_path / "row.gds"
    drawn = passive_case.write_rppd(path, pattern)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 1)
    finding = only(result, "dummy")
    assert finding.text.startswith(f"{side} end of a row of 6 rppd units")
    assert "head not on a substrate tie" in finding.text

    # Hand value of the body centre, 1 um bodies 1 um apart
    assert finding.x == pytest.approx(column * (1.0 + 1.0) + 0.5)
    assert finding.y == pytest.approx(7.47 / 2)
    centre = drawn["centres"][column]
    assert (finding.x, finding.y) == pytest.approx((centre.x, centre.y))


def test_rppd_dummy_on_its_own_net_is_missing(tmp_path):
    path = tmp_path / "own_net.gds"
    passive_case.write_rppd(path, "DABABO")
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 1)
    text = only(result, "dummy").text
    assert text.startswith("right end") and "head not on a substrate tie" in text


def test_rppd_head_without_cont_floats(tmp_path):
    path = tmp_path / "open_head.gds"
    passive_case.write_rppd(path, "HABABD")
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 1)
    text = only(result, "dummy").text
    assert text.startswith("left end") and "a head without Cont" in text


@pytest.mark.parametrize("ring, dummies", [("none", 2), ("gap", 0)])
def test_rppd_row_without_closed_ring(tmp_path, ring, dummies):
    path = tmp_path / f"{ring}.gds"
    drawn = passive_case.write_rppd(path, "DABABD", ring=ring)
    assert drawn["gap"] == (tech.grid() if ring == "gap" else 0.0)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (1, dummies)
    assert "no closed substrate ring around 6 rppd units" in only(result, "ring").text


@pytest.mark.parametrize("width", [0.5, 1.0])
def test_narrow_rppd_at_generator_spacing_is_one_row(tmp_path, width):
    path = tmp_path / "narrow.gds"
    passive_case.write_rppd(path, "DABABD", width=width)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies, result.groups) == (0, 0, 1)


@pytest.mark.parametrize("shortfall, dummies", [(tech.grid(), 0), (0.0, 1)])
@pytest.mark.parametrize("first", [True, False])
def test_room_for_one_unit_ends_an_rppd_row(tmp_path, shortfall, dummies, first):
    # A 0.5 um unit with 1 um on either side fits a gap of 2.5 um.
    wide = 0.5 + 2 * 1.0 - shortfall
    gaps = [wide, 1.0, 1.0] if first else [1.0, 1.0, wide]
    path = tmp_path / "room.gds"
    passive_case.write_rppd(path, "DABD", width=0.5, gaps=gaps)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, dummies)
    if dummies:
        text = only(result, "dummy").text
        assert text.startswith(("left" if first else "right") + " end of a row of 3")


# --------------------------------------------------------------------------
# cmim grids in a dummy ring
# --------------------------------------------------------------------------

def test_cmim_core_in_full_dummy_ring_counts_nothing(tmp_path):
    path = tmp_path / "full.gds"
    passive_case.write_cmim(path, FULL)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies, result.findings) == (0, 0, [])
    assert (result.units, result.groups, result.rings) == (16, 1, 1)


@pytest.mark.parametrize("pattern, text, place", [
    (["DDDD", "AAAD", "DAAD", "DDDD"], "left end of a row", (1, 0)),
    (["DDDD", "DAAD", "DAAA", "DDDD"], "right end of a row", (2, 3)),
    (["DADD", "DAAD", "DAAD", "DDDD"], "bottom end of a column", (0, 1)),
    (["DDDD", "DAAD", "DAAD", "DDAD"], "top end of a column", (3, 2)),
])
def test_cmim_grid_missing_one_end_dummy(tmp_path, pattern, text, place):
    path = tmp_path / "grid.gds"
    drawn = passive_case.write_cmim(path, pattern)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 1)
    finding = only(result, "dummy")
    assert finding.text.startswith(f"{text} of 4 cap_cmim units")

    # Hand value of the MIM centre, 10 um MIM in an 11.2 um plate, plates 2 um apart
    row, column = place
    assert finding.x == pytest.approx(column * 13.2 + 5.0)
    assert finding.y == pytest.approx(row * 13.2 + 5.0)
    centre = drawn["centres"][place]
    assert (finding.x, finding.y) == pytest.approx((centre.x, centre.y))


def test_cmim_corner_ends_a_row_and_a_column(tmp_path):
    path = tmp_path / "corner.gds"
    passive_case.write_cmim(path, ["DDDD", "DAAD", "DAAD", "DDDA"])
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 2)
    texts = sorted(item.text for item in result.findings)
    assert texts[0].startswith("right end of a row of 4 cap_cmim units")
    assert texts[1].startswith("top end of a column of 4 cap_cmim units")
    for item in result.findings:
        assert (item.x, item.y) == pytest.approx((3 * 13.2 + 5.0, 3 * 13.2 + 5.0))


@pytest.mark.parametrize("letter, reason", [
    ("S", "top plate and bottom plate not on a substrate tie"),
    ("T", "bottom plate not on a substrate tie"),
    ("M", "top plate not on a substrate tie"),
])
def test_cmim_dummy_off_the_ring_is_missing(tmp_path, letter, reason):
    path = tmp_path / f"{letter}.gds"
    passive_case.write_cmim(path, ["DDDD", "DAAD", "DAA" + letter, "DDDD"])
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 1)
    text = only(result, "dummy").text
    assert text.startswith("right end of a row") and f"({reason})" in text


@pytest.mark.parametrize("ring, dummies", [("none", 16), ("gap", 0)])
def test_cmim_grid_without_closed_ring(tmp_path, ring, dummies):
    path = tmp_path / f"{ring}.gds"
    drawn = passive_case.write_cmim(path, FULL, ring=ring)
    assert drawn["gap"] == (tech.grid() if ring == "gap" else 0.0)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (1, dummies)
    assert "no closed substrate ring around 16 cap_cmim units" in only(result, "ring").text


@pytest.mark.parametrize("size, gap", [(5.0, 2.0), (75.0, 3.0)])
def test_bus_channel_between_core_rows_keeps_one_group(tmp_path, size, gap):
    path = tmp_path / "channel.gds"
    passive_case.write_cmim(path, FULL, size=size, gap=gap, channel=15.0)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies, result.groups) == (0, 0, 1)


@pytest.mark.parametrize("excess, groups, dummies", [(0.0, 1, 0), (tech.grid(), 2, 4)])
def test_capacitor_group_distance(tmp_path, excess, groups, dummies):
    # MIM to MIM is the plate gap and both plates' Mim_c enclosure.
    channel = CAPACITOR_DISTANCE - 2 * tech.rule("Mim_c") + excess
    assert channel == pytest.approx(18.8 + excess)
    path = tmp_path / "far.gds"
    passive_case.write_cmim(path, FULL, size=5.0, channel=channel)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies, result.groups) == (0, dummies, groups)
    if dummies:
        sides = sorted(item.text.split(" ")[0] for item in result.findings)
        assert sides == ["bottom", "bottom", "top", "top"]


# --------------------------------------------------------------------------
# Dummies against the kit deck
# --------------------------------------------------------------------------

DEVICE = {"rppd": "rppd", "cmim": "cap_cmim"}


def deck_terminals(path: Path, run: Path, kind: str) -> list:
    """Head or plate nets of each device that the kit's LVS deck extracts.

    The deck purges a device whose terminals all share one net, so the
    cell is read with its PCell instances kept, where each device has its
    own pins, and the nets are followed up to the top cell.
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell().name
    deck = tech.klayout_root() / "tech" / "lvs" / "run_lvs.py"
    python = os.environ.get("PYTHON_EXE", "python3")
    result = subprocess.run(
        [python, str(deck), f"--layout={path}", f"--run_dir={run}", f"--topcell={top}",
         "--no_simplify", "--run_mode=deep", "--net_only"],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    circuits = _circuits((run / f"{path.stem}_extracted.cir").read_text())

    # A top cell whose nets reach no device is purged too, leaving its units as roots.
    called = {words[-1] for _, lines in circuits.values() for words in lines
              if words[0][0] in "Xx"}
    roots = [top] if top in circuits else [name for name in circuits if name not in called]
    found = []
    for root in roots:
        found += _devices(circuits, root, {}, "", DEVICE[kind])
    return found


def _circuits(text: str) -> dict:
    circuits = {}
    lines = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            lines = []
            circuits[words[1]] = (words[2:], lines)
        elif words[0].upper() == ".ENDS":
            lines = None
        elif lines is not None:
            lines.append(words)
    return circuits


def _devices(circuits: dict, name: str, nets: dict, prefix: str, device: str) -> list:
    pins, lines = circuits[name]
    found = []

    def net(local):
        return nets.get(local, prefix + local)

    for words in lines:
        plain = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "Xx" and plain[-1] in circuits:
            inner = dict(zip(circuits[plain[-1]][0], [net(word) for word in plain[:-1]]))
            found += _devices(circuits, plain[-1], inner, f"{prefix}{words[0]}/", device)
        elif words[0][0] in "RrCc" and device in plain:
            found.append(tuple(net(word) for word in plain[:2]))
    return found


@pytest.mark.parametrize("kind, letter", [("rppd", "D"), ("rppd", "O"), ("rppd", "H"),
                                          ("rppd", "A"), ("cmim", "D"), ("cmim", "S"),
                                          ("cmim", "T"), ("cmim", "M"), ("cmim", "A")])
def test_kit_deck_agrees_on_each_dummy(tmp_path, kind, letter):
    path = tmp_path / f"{kind}_{letter}.gds"
    if kind == "rppd":
        passive_case.write_rppd(path, letter)
    else:
        passive_case.write_cmim(path, [letter])
    result = check(path)
    [terminals] = deck_terminals(path, tmp_path / "lvs", kind)

    # A lone unit is every end of its row, and of its column for cmim.
    ends = 2 if kind == "rppd" else 4
    deck_dummy = set(terminals) == {passive_case.guard_ring.PORT}
    assert result.missing_rings == 0
    assert result.missing_dummies == (0 if deck_dummy else ends)
    assert deck_dummy == (letter == "D")


# --------------------------------------------------------------------------
# Refusals
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kind", sorted(passive_case.REFUSED))
def test_refused_passive_files(tmp_path, kind):
    path = tmp_path / f"{kind}.gds"
    passive_case.REFUSED[kind](path)
    with pytest.raises(StructureError):
        check(path)


def test_kit_deck_extracts_no_rppd_with_one_head(tmp_path):
    path = tmp_path / "one_head.gds"
    passive_case.one_head(path)
    run = tmp_path / "lvs"
    assert deck_terminals(path, run, "rppd") == []
    log = "".join(item.read_text() for item in run.glob("*.log"))
    assert "No. of ports exist for rppd is 1, should be 2" in log
    with pytest.raises(StructureError, match="1 GatPoly heads, not two"):
        check(path)


def test_empty_cell_names_every_search(tmp_path):
    path = tmp_path / "metal_only.gds"
    garbled_case.no_device(None, path)
    with pytest.raises(StructureError, match="no rppd unit, no cap_cmim unit, no npn13G2 unit, "
                                             "no MOS unit and no tie"):
        check(path)


def test_command_sums_passive_files(tmp_path):
    row = tmp_path / "row.gds"
    grid = tmp_path / "grid.gds"
    passive_case.write_rppd(row, "AABABD")
    passive_case.write_cmim(grid, ["ADDD", "DAAD", "DAAD", "DDDD"])
    done = subprocess.run([sys.executable, "-m", "brila.rules", str(row), str(grid)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    assert done.stdout.splitlines()[:2] == ["missing_rings = 0", "missing_dummies = 3"]
