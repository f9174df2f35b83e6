# ==========================================================================
# test_rules_structure.py  guard ring and dummy counts of the structure check
# ==========================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from brila import pcell, tech
from brila.rules import StructureError, check, missing_dummies, missing_rings

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def case(name: str):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ring_case = case("structure_ring")
dummy_case = case("structure_dummies")
garbled_case = case("structure_garbled")


def run(*paths):
    """The bench's command from the project root: (exit code, stdout, stderr)."""
    done = subprocess.run([sys.executable, "-m", "brila.rules", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PYTHONPATH=os.pathsep.join(
                              filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))))
    return done.returncode, done.stdout, done.stderr


def figures(rings: int, dummies: int) -> str:
    """The command's output where the layout measurements find nothing."""
    return (f"missing_rings = {rings}\nmissing_dummies = {dummies}\n"
            "lu_b_violations = 0\nwide_space_violations = 0\n")


# --------------------------------------------------------------------------
# Rings
# --------------------------------------------------------------------------

def test_ring_with_one_grid_step_gap_is_open(tmp_path):
    path = tmp_path / "gap.gds"
    drawn = ring_case.write(path, "gap")
    assert drawn["gap"] == tech.grid()
    count, findings = missing_rings(path)
    assert count == 1
    assert len(findings) == 1 and "no closed substrate ring" in findings[0].text


@pytest.mark.parametrize("layer", ring_case.RING_LAYERS)
def test_gap_in_one_ring_layer_opens_the_ring(tmp_path, layer):
    path = tmp_path / f"gap_{layer}.gds"
    ring_case.write(path, "gap", (layer,))
    assert missing_rings(path)[0] == 1


def test_ring_of_two_touching_halves_is_closed(tmp_path):
    path = tmp_path / "closed.gds"
    drawn = ring_case.write(path, "closed")
    assert drawn["gap"] == 0.0
    count, findings = missing_rings(path)
    assert count == 0 and findings == []


def test_unit_ring_of_the_pcell_is_not_a_tie(tmp_path):
    path = tmp_path / "none.gds"
    ring_case.write(path, "none")
    assert missing_rings(path)[0] == 1


# --------------------------------------------------------------------------
# Dummies
# --------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, side", [
    (["AAD"], "left"),
    (["DAA"], "right"),
    (["DAAD", "DAA"], "right"),
    (["DAA", "DAAD"], "right"),
])
def test_array_missing_one_dummy(tmp_path, pattern, side):
    path = tmp_path / "array.gds"
    dummy_case.write(path, pattern)
    count, findings = missing_dummies(path)
    assert count == 1
    assert len(findings) == 1 and findings[0].text.startswith(side)
    assert missing_rings(path)[0] == 0


def test_missing_dummy_is_found_at_its_unit(tmp_path):
    left = tmp_path / "left.gds"
    right = tmp_path / "right.gds"
    dummy_case.write(left, ["AAD"])
    dummy_case.write(right, ["DAA"])
    _, [at_left] = missing_dummies(left)
    _, [at_right] = missing_dummies(right)
    layout = pcell.new_layout()
    pitch = pcell.npn13g2(layout, dummy_case.NX).dbbox().width()
    assert at_left.y == pytest.approx(at_right.y)
    assert at_right.x - at_left.x == pytest.approx(2 * pitch)


def test_full_array_counts_nothing(tmp_path):
    path = tmp_path / "full.gds"
    dummy_case.write(path, ["DAAD", "DAAD"])
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 0)
    assert result.units == 8 and result.groups == 1


# --------------------------------------------------------------------------
# Built cells
# --------------------------------------------------------------------------

def test_built_cells_count_nothing(catalogue_gds):
    for path in catalogue_gds:
        result = check(path)
        assert (result.missing_rings, result.missing_dummies, result.findings) == (0, 0, []), path


def test_command_over_built_cells(catalogue_gds):
    code, out, _ = run(*catalogue_gds)
    assert code == 0
    assert out == figures(0, 0)


def test_unexpanded_pattern_is_expanded(catalogue_gds, tmp_path):
    code, out, _ = run(catalogue_gds[0].parent / "*.gds")
    assert code == 0 and out == figures(0, 0)
    code, out, err = run(tmp_path / "none_*.gds")
    assert code != 0 and out == "" and "does not exist" in err


# --------------------------------------------------------------------------
# Command sums and refusals
# --------------------------------------------------------------------------

def test_command_sums_files_in_either_order(tmp_path):
    gap = tmp_path / "gap.gds"
    array = tmp_path / "array.gds"
    ring_case.write(gap, "gap")
    dummy_case.write(array, ["AAD"])
    for order in ((gap, array), (array, gap)):
        code, out, _ = run(*order)
        assert code == 0
        assert out == figures(1, 3)


@pytest.mark.parametrize("kind", sorted(garbled_case.KINDS))
def test_refused_files_print_no_figure(tmp_path, catalogue_gds, kind):
    path = tmp_path / f"{kind}.gds"
    garbled_case.KINDS[kind](catalogue_gds[0], path)
    with pytest.raises(StructureError):
        check(path)
    code, out, err = run(path)
    assert code != 0 and out == "" and err


def test_missing_file_fails_beside_a_good_one(tmp_path, catalogue_gds):
    missing = tmp_path / "absent.gds"
    for order in ((missing, catalogue_gds[0]), (catalogue_gds[0], missing)):
        code, out, err = run(*order)
        assert code != 0 and out == ""
        assert "does not exist" in err


# --------------------------------------------------------------------------
# Cells named by a netlist
# --------------------------------------------------------------------------

def test_netlist_names_the_cell_to_check(catalogue_gds, tmp_path):
    folder = catalogue_gds[0].parent
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt npn_pair_n8 CA CB BA BB E SUB\n.ends npn_pair_n8\n")
    code, out, _ = run("--netlist", netlist, "--gds-folder", folder)
    assert (code, out) == (0, figures(0, 0))


def test_netlist_cell_without_gds_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nowhere A\n.ends nowhere\n")
    code, out, err = run("--netlist", netlist, "--gds-folder", tmp_path)
    assert code != 0 and out == ""


@pytest.mark.parametrize("text", [None, "* no subcircuit here\nR1 a b 1k\n"])
def test_missing_or_empty_netlist_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    code, out, err = run("--netlist", netlist)
    assert code != 0 and out == ""
    assert "netlist" in err
