# ==========================================================================
# test_rules_latchup.py  LU.b counts of the own latch-up measurement
# ==========================================================================

import importlib.util
import math
from pathlib import Path

import klayout.db as db
import pytest

from brila import tech
from brila.rules import LatchupError, latchup

CASES = Path(__file__).resolve().parent / "cases"


def case(name: str):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layouts = case("rules_layouts")
garbled_case = case("structure_garbled")

LIMIT = tech.rule("LU_b")
STEP = tech.grid()
INSIDE = round(LIMIT - STEP, 6)
PAST = round(LIMIT + STEP, 6)
FARTHER = round(LIMIT + 2 * STEP, 6)


def measured(tmp_path, name: str, **parameters) -> latchup.Result:
    path = tmp_path / f"{name}.gds"
    layouts.write(path, name, **parameters)
    return latchup.check(path)


def test_limit_and_steps_are_the_kit_values():
    assert (LIMIT, STEP) == (20.0, 0.005)
    assert (INSIDE, PAST) == (19.995, 20.005)


# --------------------------------------------------------------------------
# One tie
# --------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "below"])
@pytest.mark.parametrize("distance, expected", [(INSIDE, 0), (LIMIT, 0), (PAST, 1)])
def test_tie_at_the_limit(tmp_path, side, distance, expected):
    result = measured(tmp_path, "ties", **{side: distance})
    assert result.violations == expected
    assert (result.regions, result.ties) == (1, 1)


def test_far_side_is_the_finding(tmp_path):
    result = measured(tmp_path, "ties", left=PAST)
    [finding] = result.findings
    assert finding.rule == "LU.b"
    assert finding.x == pytest.approx(layouts.N_SIDE - STEP / 2, abs=1e-3)
    assert finding.y == pytest.approx(layouts.N_SIDE / 2, abs=1e-3)


def test_n_plus_without_a_tie_is_one_violation(tmp_path):
    result = measured(tmp_path, "ties")
    assert (result.violations, result.regions, result.ties) == (1, 1, 0)


def test_strip_with_one_end_near_a_tie(tmp_path):
    assert measured(tmp_path, "strip", near=10.0, far=INSIDE).violations == 0
    assert measured(tmp_path, "strip", near=10.0, far=PAST).violations == 1


@pytest.mark.parametrize("up, expected", [(15.995, 0), (16.005, 1)])
def test_reach_is_round_between_the_axes(tmp_path, up, expected):
    distance = math.hypot(12.0, up)
    assert (distance > LIMIT) == bool(expected)
    assert abs(distance - LIMIT) < STEP
    assert measured(tmp_path, "diagonal", across=12.0, up=up).violations == expected


# --------------------------------------------------------------------------
# Nearest of two ties
# --------------------------------------------------------------------------

@pytest.mark.parametrize("below_first", [False, True])
@pytest.mark.parametrize("left, below, expected", [
    (INSIDE, PAST, 0),
    (PAST, INSIDE, 0),
    (PAST, FARTHER, 1),
    (FARTHER, PAST, 1),
])
def test_nearest_of_two_ties_decides(tmp_path, left, below, below_first, expected):
    result = measured(tmp_path, "ties", left=left, below=below, below_first=below_first)
    assert (result.violations, result.ties) == (expected, 2)
    if expected:
        [finding] = result.findings
        assert finding.x == pytest.approx(layouts.N_SIDE, abs=0.01)
        assert finding.y == pytest.approx(layouts.N_SIDE, abs=0.01)


# --------------------------------------------------------------------------
# Devices of the kit
# --------------------------------------------------------------------------

@pytest.mark.parametrize("distance, expected", [(INSIDE, 0), (PAST, 1)])
def test_nmos_activ_is_n_plus(tmp_path, distance, expected):
    result = measured(tmp_path, "nmos", distance=distance)
    assert (result.violations, result.regions) == (expected, 1)


def test_ntap_in_nwell_is_not_n_plus(tmp_path):
    result = measured(tmp_path, "ntap")
    assert (result.violations, result.regions, result.ties) == (0, 0, 0)


def test_npn_collector_is_n_plus_and_its_ring_a_tie(tmp_path):
    result = measured(tmp_path, "npn")
    assert (result.violations, result.regions, result.ties) == (0, 1, 1)


def test_built_cells_count_nothing(catalogue_gds):
    for path in catalogue_gds:
        result = latchup.check(path)
        assert (result.violations, result.findings) == (0, []), path


# --------------------------------------------------------------------------
# Refused files
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["truncated", "overwritten", "no_top"])
def test_garbled_file_is_refused(tmp_path, kind):
    source = tmp_path / "source.gds"
    layouts.write(source, "ties", left=INSIDE)
    path = tmp_path / f"{kind}.gds"
    garbled_case.KINDS[kind](source, path)
    with pytest.raises(LatchupError):
        latchup.check(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(LatchupError, match="does not exist"):
        latchup.check(tmp_path / "absent.gds")


def test_two_top_cells_are_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(LatchupError, match="2 top cells"):
        latchup.check(path)


# --------------------------------------------------------------------------
# The kit's deck on the same cases
# --------------------------------------------------------------------------

# Name: (case, parameters, flagged). The wholly past cases keep every
# part of the N+ Activ beyond LU_b, the others only its far side.
DECK_CASES = {
    "tie_inside":           ("ties",     {"left": INSIDE},                          False),
    "tie_past":             ("ties",     {"left": PAST},                            True),
    "tie_wholly_past":      ("ties",     {"left": round(PAST + layouts.N_SIDE, 6)}, True),
    "nmos_inside":          ("nmos",     {"distance": INSIDE},                      False),
    "nmos_past":            ("nmos",     {"distance": PAST},                        True),
    "diagonal_wholly_past": ("diagonal", {"across": 12.0 + layouts.N_SIDE,
                                          "up": 16.005 + layouts.N_SIDE},           True),
}


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup_deck")
    path = folder / "cases.gds"
    boxes = layouts.write_all(path, {name: (kind, parameters)
                                     for name, (kind, parameters, _) in DECK_CASES.items()})
    markers = layouts.run_deck(path, folder / "run", ["latchup"])
    return path, boxes, layouts.sort_markers(markers, boxes)


@pytest.mark.parametrize("name", list(DECK_CASES))
def test_deck_and_own_measurement_agree(tmp_path, deck, name):
    _, boxes, found = deck
    kind, parameters, flagged = DECK_CASES[name]
    own = measured(tmp_path, kind, **parameters).violations > 0
    assert own == flagged
    assert ("LU.b" in found[name]) == flagged, f"deck flags {sorted(found[name])}"
