# ==========================================================================
# test_extract.py  extracted parasitics against hand values
# ==========================================================================
import re

import numpy
import pytest

from brila import extract, tech
from brila.cells import npn_pair
from cases import extract_layouts
from tolerance import assert_held, within

# The pin ports at the ends take about one square off the strap, 1 % of it.
RESISTANCE_TOLERANCE = 0.05

# Edge fringe adds about 3 % to the plate term of a 200 um square.
PLATE_TOLERANCE = 0.05

# Facing lines give the sidewall plate term alone.
COUPLING_TOLERANCE = 0.02

# Magic's wiring capacitance of npn_pair_n1, as printed by
# `signoff run signoff/primitives.toml --only pex,lvs -v` on a scratch copy
# of the repository with the cells built by `python3 -m brila.build`.
MAGIC_PAIR_N1_FF = 9.1675

EPSILON_0 = 8.8541878128e-18    # F/um


# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

def run(cell, gds, schematic, folder):
    out = folder / "out" / f"{cell}.spice"
    code = extract.main([cell, "--gds", str(gds), "--schematic", str(schematic),
                         "--out", str(out), "--work", str(folder / "work" / cell)])
    return code, out


def elements(path):
    found = {"R": [], "C": [], "X": []}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in found:
            found[words[0][0]].append(words)
    return found


def resistance_between(resistors, first, second):
    """Two-terminal resistance of a resistor network, by nodal analysis."""
    nodes = sorted({node for words in resistors for node in words[1:3]})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for _, start, end, ohms in resistors:
        row, column, siemens = index[start], index[end], 1.0 / float(ohms)
        conductance[row, row] += siemens
        conductance[column, column] += siemens
        conductance[row, column] -= siemens
        conductance[column, row] -= siemens
    kept = [number for number in range(len(nodes)) if number != index[second]]
    current = numpy.zeros(len(kept))
    current[kept.index(index[first])] = 1.0
    voltages = numpy.linalg.solve(conductance[numpy.ix_(kept, kept)], current)
    return voltages[kept.index(index[first])]


def one_line_failure(capsys):
    lines = capsys.readouterr().err.strip().splitlines()
    return len(lines) == 1 and lines[0].startswith("extract: ")


# --------------------------------------------------------------------------
# Hand values
# --------------------------------------------------------------------------

def test_strap_resistance_is_sheet_resistance_times_squares(tmp_path):
    gds, schematic = extract_layouts.strap(tmp_path)
    code, out = run("extract_strap", gds, schematic, tmp_path)
    assert code == 0
    measured = resistance_between(elements(out)["R"], "A", "B")

    sheet = tech.stack().conductors["Metal2"].sheet_resistance
    hand = sheet * extract_layouts.STRAP_LENGTH / extract_layouts.STRAP_WIDTH
    assert_held(measured, hand, RESISTANCE_TOLERANCE)


def test_plate_capacitance_is_parallel_plate_to_substrate(tmp_path):
    gds, schematic = extract_layouts.plate(tmp_path)
    code, out = run("extract_plate", gds, schematic, tmp_path)
    assert code == 0
    capacitors = elements(out)["C"]
    assert all(sorted(words[1:3]) == ["0", "P"] for words in capacitors)
    measured = sum(float(words[3]) for words in capacitors)

    # er / h of a layered dielectric is the reciprocal of the sum of t / er below the plate.
    stack = tech.stack()
    height = stack.conductors["Metal1"].height
    reciprocal = sum(layer.thickness / layer.permittivity for layer in stack.dielectrics
                     if layer.height + layer.thickness <= height + 1e-9)
    area = extract_layouts.PLATE_SIDE ** 2
    hand = EPSILON_0 * area / reciprocal
    assert_held(measured, hand, PLATE_TOLERANCE)


def test_lines_couple_within_three_spacings_only(tmp_path):
    gds, schematic = extract_layouts.lines(tmp_path)
    code, out = run("extract_lines", gds, schematic, tmp_path)
    assert code == 0
    capacitors = elements(out)["C"]
    measured = sum(float(words[3]) for words in capacitors if sorted(words[1:3]) == ["A", "B"])
    assert not [words for words in capacitors if sorted(words[1:3]) == ["C", "D"]]

    metal2 = tech.stack().conductors["Metal2"]
    middle = metal2.height + metal2.thickness / 2
    permittivity = next(layer.permittivity for layer in tech.stack().dielectrics
                        if layer.height <= middle < layer.height + layer.thickness)
    space = extract_layouts.NEAR * tech.rule("Mn_b")
    hand = EPSILON_0 * permittivity * metal2.thickness * extract_layouts.STRAP_LENGTH / space
    assert_held(measured, hand, COUPLING_TOLERANCE)


# --------------------------------------------------------------------------
# Checks that cannot run
# --------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    _, schematic = extract_layouts.strap(tmp_path)
    code, out = run("extract_strap", tmp_path / "absent.gds", schematic, tmp_path)
    assert code != 0
    assert not out.exists()
    assert one_line_failure(capsys)


def test_garbled_gds_fails_and_leaves_no_netlist(tmp_path, capsys):
    gds, schematic = extract_layouts.garbled(tmp_path)
    stale = tmp_path / "out" / "extract_strap.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text("* an older netlist\n")
    code, out = run("extract_strap", gds, schematic, tmp_path)
    assert code != 0
    assert not out.exists()
    assert one_line_failure(capsys)


def test_unparsed_schematic_line_fails(tmp_path, capsys):
    gds, schematic = extract_layouts.strap(tmp_path)
    schematic.write_text(".subckt extract_strap A B\nR1 A B 1k\n.ends extract_strap\n")
    code, out = run("extract_strap", gds, schematic, tmp_path)
    assert code != 0
    assert not out.exists()
    assert one_line_failure(capsys)


def test_missing_kit_deck_fails(tmp_path, capsys, monkeypatch):
    gds, schematic = extract_layouts.strap(tmp_path)
    monkeypatch.setattr(tech, "klayout_root", lambda: tmp_path / "no_kit")
    code, out = run("extract_strap", gds, schematic, tmp_path)
    assert code != 0
    assert not out.exists()
    assert one_line_failure(capsys)


# --------------------------------------------------------------------------
# Built pair
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    built = npn_pair.build(1)
    gds, schematic = built.write(folder / "gds", folder / "netlist")
    code, out = run(built.name, gds, schematic, folder)
    assert code == 0
    return built.name, gds, schematic, out


def test_pair_holds_the_schematic_devices(pair):
    _, _, schematic, out = pair
    wanted = [line.split() for line in schematic.read_text().splitlines()
              if line.startswith("X")]
    found = elements(out)["X"]
    assert len(found) == len(wanted)
    assert sorted(words[0] for words in found) == sorted(words[0] for words in wanted)
    assert all(words[5:] == ["npn13G2", "Nx=1"] for words in found)


def holds_half_of_magic(femtofarads):
    return femtofarads >= MAGIC_PAIR_N1_FF / 2


def test_pair_capacitance_holds_half_of_magic(pair):
    _, _, _, out = pair
    farads = sum(float(words[3]) for words in elements(out)["C"])
    assert holds_half_of_magic(farads * 1e15), farads
    assert not holds_half_of_magic(0.99 * MAGIC_PAIR_N1_FF / 2)
    header = out.read_text().splitlines()[0]
    stated = float(re.search(r"([\d.]+) fF", header).group(1))
    assert stated == pytest.approx(farads * 1e15, rel=1e-3)


def test_device_missing_from_schematic_fails(pair, tmp_path, capsys):
    cell, gds, schematic, _ = pair
    shorter = tmp_path / f"{cell}.spice"
    shorter.write_text("".join(line + "\n" for line in schematic.read_text().splitlines()
                               if not line.startswith("XD2")))
    code, out = run(cell, gds, shorter, tmp_path)
    assert code != 0
    assert not out.exists()
    assert one_line_failure(capsys)
