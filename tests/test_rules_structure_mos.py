# ==========================================================================
# test_rules_structure_mos.py  rings and dummies of sg13_hv MOS rows
# ==========================================================================

import importlib.util
from pathlib import Path

import pytest

from brila import tech
from brila.rules import StructureError, check

CASES = Path(__file__).resolve().parent / "cases"


def case(name: str):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mos_case = case("structure_mos")
garbled_case = case("structure_garbled")


def counts(path) -> tuple:
    result = check(path)
    return result.missing_rings, result.missing_dummies


def only(result, rule: str):
    [finding] = [item for item in result.findings if item.rule == rule]
    return finding


# --------------------------------------------------------------------------
# nmos rows in a ptap ring
# --------------------------------------------------------------------------

def test_nmos_row_in_closed_ptap_ring_counts_nothing(tmp_path):
    path = tmp_path / "closed.gds"
    mos_case.write(path, "nmos", ["DAAD"])
    result = check(path)
    assert (result.missing_rings, result.missing_dummies, result.findings) == (0, 0, [])
    assert (result.units, result.groups, result.rings) == (4, 1, 1)


def test_nmos_ring_cut_by_one_grid_step_is_missing(tmp_path):
    path = tmp_path / "gap.gds"
    mos_case.write(path, "nmos", ["DAAD"], gap=tech.grid())
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (1, 0)
    text = only(result, "ring").text
    assert "no closed substrate ring around 4 sg13_hv_nmos units" in text


def test_dummy_with_gate_off_substrate_is_missing(tmp_path):
    path = tmp_path / "gate_off.gds"
    mos_case.write(path, "nmos", ["DAAG"])
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 1)
    text = only(result, "dummy").text
    assert text.startswith("right end") and "gate not on a substrate tie" in text


def test_dummy_looped_with_the_ring_stays_inside(tmp_path):
    path = tmp_path / "loop.gds"
    mos_case.write(path, "nmos", ["DAAD"], loop=True)
    assert counts(path) == (0, 0)


@pytest.mark.parametrize("pattern, side, row", [
    (["DAAD", "AAD"], "left", 1),
    (["DAAD", "DAA"], "right", 1),
    (["AAD", "DAAD"], "left", 0),
    (["DAA", "DAAD"], "right", 0),
])
def test_two_rows_missing_one_end_dummy(tmp_path, pattern, side, row):
    path = tmp_path / "rows.gds"
    drawn = mos_case.write(path, "nmos", pattern)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 1)
    finding = only(result, "dummy")
    assert finding.text.startswith(side)
    column = 0 if side == "left" else len(pattern[row]) - 1
    assert finding.x == pytest.approx(column * drawn["pitch"] + drawn["activ"].center().x)
    assert finding.y == pytest.approx(row * drawn["row_pitch"] + drawn["activ"].center().y)


def test_lv_nmos_is_held_to_the_same_rules(tmp_path):
    ringed = tmp_path / "lv_ringed.gds"
    bare = tmp_path / "lv_bare.gds"
    mos_case.write(ringed, "nmos", ["DAAD"], oxide="lv")
    mos_case.write(bare, "nmos", ["DAAD"], oxide="lv", ring="none")
    assert counts(ringed) == (0, 0)
    result = check(bare)
    assert (result.missing_rings, result.missing_dummies) == (1, 2)
    assert "sg13_lv_nmos" in only(result, "ring").text


def test_nmos_row_in_ntap_ring_misses_its_ptap_ring(tmp_path):
    path = tmp_path / "ntap.gds"
    mos_case.write(path, "nmos", ["DAAD"], ring="ntap")
    result = check(path)
    assert (result.missing_rings, result.missing_dummies, result.rings) == (1, 2, 1)
    assert "no closed substrate ring" in only(result, "ring").text


@pytest.mark.parametrize("floating, dummies", [(False, 0), (True, 2)])
def test_dummy_with_an_uncontacted_piece_is_missing(tmp_path, floating, dummies):
    path = tmp_path / "lone.gds"
    mos_case.lone_dummy(path, floating)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, dummies)
    if floating:
        assert all("without Cont" in item.text for item in result.findings)


# --------------------------------------------------------------------------
# pmos rows in an ntap ring
# --------------------------------------------------------------------------

def test_pmos_row_in_closed_ntap_ring_counts_nothing(tmp_path):
    path = tmp_path / "closed.gds"
    mos_case.write(path, "pmos", ["DAAD"])
    result = check(path)
    assert (result.missing_rings, result.missing_dummies, result.findings) == (0, 0, [])
    assert (result.units, result.groups, result.rings) == (4, 1, 1)


def test_pmos_row_in_ptap_ring_misses_its_ntap_ring(tmp_path):
    path = tmp_path / "ptap.gds"
    mos_case.write(path, "pmos", ["DAAD"], ring="ptap")
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (1, 2)
    assert "no closed ntap ring" in only(result, "ring").text


def test_ntap_ring_in_a_split_nwell_is_missing(tmp_path):
    path = tmp_path / "split.gds"
    mos_case.write(path, "pmos", ["DAAD"], well_gap=tech.grid())
    assert counts(path) == (1, 0)


@pytest.mark.parametrize("pattern, side", [(["DAAS"], "right"), (["SAAD"], "left")])
def test_pmos_dummy_on_substrate_is_not_a_dummy(tmp_path, pattern, side):
    path = tmp_path / "substrate.gds"
    mos_case.write(path, "pmos", pattern, substrate=True)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 1)
    text = only(result, "dummy").text
    assert text.startswith(side) and "not on a well tie" in text


def test_pmos_inside_an_outer_ptap_ring_counts_nothing(tmp_path):
    path = tmp_path / "both.gds"
    mos_case.write(path, "pmos", ["DAAD"], substrate=True)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 0)
    assert result.rings == 2


# --------------------------------------------------------------------------
# Groups and rows
# --------------------------------------------------------------------------

@pytest.mark.parametrize("space, groups", [(15.0, 1), (15.005, 2)])
def test_group_distance(tmp_path, space, groups):
    path = tmp_path / "far.gds"
    mos_case.write(path, "nmos", ["DD"], space=space)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 0)
    assert result.groups == groups


@pytest.mark.parametrize("shortfall, dummies", [(tech.grid(), 0), (0.0, 4)])
def test_gap_of_one_unit_width_ends_the_row(tmp_path, shortfall, dummies):
    width = mos_case.unit(mos_case.pcell.new_layout(), "nmos").activ.width()
    path = tmp_path / "wide.gds"
    mos_case.write(path, "nmos", ["DAAD"], space=width - shortfall)
    assert counts(path) == (0, dummies)


@pytest.mark.parametrize("crossbar, groups, dummies", [(False, 1, 0), (True, 2, 2)])
def test_ring_split_by_a_crossbar_holds_a_group_a_compartment(tmp_path, crossbar, groups,
                                                              dummies):
    path = tmp_path / "crossbar.gds"
    mos_case.write(path, "nmos", ["DAAD"], space=4.0, crossbar=crossbar)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, dummies)
    assert result.groups == groups


@pytest.mark.parametrize("patterns", [("DAD", "DAAD"), ("DAAD", "DAD")])
def test_innermost_ring_of_unequal_nested_rings_groups(tmp_path, patterns):
    path = tmp_path / "nested.gds"
    mos_case.nested(path, patterns)
    result = check(path)
    assert (result.missing_rings, result.missing_dummies) == (0, 0)
    assert (result.groups, result.rings) == (2, 3)


# --------------------------------------------------------------------------
# Refusals
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kind", sorted(mos_case.REFUSED))
def test_refused_mos_files(tmp_path, kind):
    path = tmp_path / f"{kind}.gds"
    mos_case.REFUSED[kind](path)
    with pytest.raises(StructureError):
        check(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(StructureError, match="does not exist"):
        check(tmp_path / "absent.gds")


def test_empty_cell_names_all_three_searches(tmp_path):
    path = tmp_path / "metal_only.gds"
    garbled_case.no_device(None, path)
    with pytest.raises(StructureError, match="no npn13G2 unit, no MOS unit and no tie"):
        check(path)
