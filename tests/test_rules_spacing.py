# ==========================================================================
# test_rules_spacing.py  wide-line spacing counts and the four figures
# ==========================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from brila import tech
from brila.rules import SpacingError, spacing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def case(name: str):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layouts = case("rules_layouts")
garbled_case = case("structure_garbled")

STEP = tech.grid()
RULES = {rule.name: rule for rule in spacing.RULES}


def plus(value: float, steps: int = 1) -> float:
    return round(value + steps * STEP, 6)


def measured(tmp_path, name: str, **parameters) -> spacing.Result:
    path = tmp_path / f"{name}.gds"
    layouts.write(path, name, **parameters)
    return spacing.check(path)


def lines(rule, wide=None, space=None, run=None, marker=None) -> dict:
    """Parameters of the lines case; by default past every threshold by 0.01 um."""
    return {"layer": rule.layer, "wide": plus(rule.width, 2) if wide is None else wide,
            "space": plus(rule.space, -1) if space is None else space,
            "run": plus(rule.run, 2) if run is None else run, "marker": marker}


def test_rule_values_are_the_kit_values():
    values = {name: (rule.space, rule.width, rule.run) for name, rule in RULES.items()}
    assert values["M1.e"] == (0.22, 0.3, 1.0)
    assert values["M1.f"] == (0.6, 10.0, 10.0)
    assert {values[f"M{number}.e"] for number in range(2, 6)} == {(0.24, 0.39, 1.0)}
    assert {values[f"M{number}.f"] for number in range(2, 6)} == {(0.6, 10.0, 10.0)}
    assert values["TM2.bR"] == (5.0, 5.0, 50.0)
    assert RULES["TM2.bR"].exempt == "IND" and STEP == 0.005


def test_off_grid_case_is_refused(tmp_path):
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        layouts.write(tmp_path / "off.gds", "lines", **lines(RULES["M1.e"], space=0.219))


# --------------------------------------------------------------------------
# Limits of each rule
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(RULES))
@pytest.mark.parametrize("steps, expected", [(0, 0), (-1, 1)])
def test_space_at_the_limit(tmp_path, name, steps, expected):
    rule = RULES[name]
    result = measured(tmp_path, "lines", **lines(rule, space=plus(rule.space, steps)))
    assert result.counts[name] == expected
    assert result.violations == expected


@pytest.mark.parametrize("name", list(RULES))
@pytest.mark.parametrize("threshold", ["width", "run"])
@pytest.mark.parametrize("steps, expected", [(0, 0), (1, 1)])
def test_width_and_run_at_their_limits(tmp_path, name, threshold, steps, expected):
    rule = RULES[name]
    setting = {"width": "wide", "run": "run"}[threshold]
    value = plus(getattr(rule, threshold), steps)
    result = measured(tmp_path, "lines", **lines(rule, **{setting: value}))
    assert result.violations == expected


def test_narrow_gap_beside_a_very_wide_line_breaks_both_rules(tmp_path):
    rule = RULES["M4.f"]
    result = measured(tmp_path, "lines", **lines(rule, space=plus(RULES["M4.e"].space, -1)))
    assert (result.counts["M4.e"], result.counts["M4.f"], result.violations) == (1, 1, 2)


# --------------------------------------------------------------------------
# Nearer of two wide lines, and two wide lines
# --------------------------------------------------------------------------

@pytest.mark.parametrize("left_space, right_space", [(0.215, 0.225), (0.225, 0.215)])
def test_nearer_of_two_wide_lines_is_flagged(tmp_path, left_space, right_space):
    wide = 0.31
    result = measured(tmp_path, "between", layer="Metal1", wide=wide, left_space=left_space,
                      right_space=right_space, run=1.01)
    assert (result.violations, result.counts["M1.e"]) == (1, 1)
    [finding] = result.findings
    narrow = layouts.narrow_width("Metal1")
    gap = (wide + left_space / 2 if left_space < right_space
           else wide + left_space + narrow + right_space / 2)
    assert finding.x == pytest.approx(gap, abs=1e-3)
    assert "0.215 um" in finding.text


@pytest.mark.parametrize("layer, width, space, run", [
    ("Metal1", 0.31, 0.215, 1.01),
    ("Metal3", 0.40, 0.235, 1.01),
    ("TopMetal2", 10.0, 2.1, 60.0),
])
def test_gap_between_two_wide_lines_counts_once(tmp_path, layer, width, space, run):
    result = measured(tmp_path, "pair", layer=layer, width=width, space=space, run=run)
    assert result.violations == 1


# --------------------------------------------------------------------------
# Inductor marker on TopMetal2
# --------------------------------------------------------------------------

@pytest.mark.parametrize("marker, expected", [(None, 1), ("narrow", 1), ("wide", 0),
                                              ("both", 0)])
def test_inductor_marker_leaves_the_wide_operand(tmp_path, marker, expected):
    result = measured(tmp_path, "lines", **lines(RULES["TM2.bR"], marker=marker))
    assert (result.violations, result.counts["TM2.bR"]) == (expected, expected)


@pytest.mark.parametrize("width", [8.0, 10.0])
def test_winding_turns_under_the_marker_count_nothing(tmp_path, width):
    result = measured(tmp_path, "pair", layer="TopMetal2", width=width, space=2.1, run=60.0,
                      marker=True)
    assert result.violations == 0


def test_built_cells_count_nothing(catalogue_gds):
    for path in catalogue_gds:
        result = spacing.check(path)
        assert (result.violations, result.findings) == (0, []), path


# --------------------------------------------------------------------------
# Refused files
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["truncated", "overwritten", "no_top"])
def test_garbled_file_is_refused(tmp_path, kind):
    source = tmp_path / "source.gds"
    layouts.write(source, "lines", **lines(RULES["M1.e"]))
    path = tmp_path / f"{kind}.gds"
    garbled_case.KINDS[kind](source, path)
    with pytest.raises(SpacingError):
        spacing.check(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SpacingError, match="does not exist"):
        spacing.check(tmp_path / "absent.gds")


def test_two_top_cells_are_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(SpacingError, match="2 top cells"):
        spacing.check(path)


# --------------------------------------------------------------------------
# The kit's deck on the same cases
# --------------------------------------------------------------------------

def _deck_cases() -> dict:
    """Name: (case, parameters, rule, flagged)."""
    cases = {}
    for name, rule in RULES.items():
        label = name.replace(".", "").lower()
        cases[f"{label}_inside"] = ("lines", lines(rule, space=rule.space), name, False)
        cases[f"{label}_past"] = ("lines", lines(rule), name, True)
    metal1 = RULES["M1.e"]
    cases["m1e_run_inside"] = ("lines", lines(metal1, run=metal1.run), "M1.e", False)
    cases["m1e_width_inside"] = ("lines", lines(metal1, wide=metal1.width), "M1.e", False)
    cases["m1e_two_wide_past"] = ("pair", {"layer": "Metal1", "width": 0.31, "space": 0.215,
                                           "run": 1.01}, "M1.e", True)
    top = RULES["TM2.bR"]
    cases["tm2br_feed_past"] = ("lines", lines(top, marker="narrow"), "TM2.bR", True)
    cases["tm2br_marked_inside"] = ("lines", lines(top, marker="both"), "TM2.bR", False)
    cases["tm2br_winding_inside"] = ("pair", {"layer": "TopMetal2", "width": 10.0,
                                              "space": 2.1, "run": 60.0, "marker": True},
                                     "TM2.bR", False)
    return cases


DECK_CASES = _deck_cases()


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spacing_deck")
    path = folder / "cases.gds"
    boxes = layouts.write_all(path, {name: (kind, parameters)
                                     for name, (kind, parameters, _, _) in DECK_CASES.items()})
    markers = layouts.run_deck(path, folder / "run", ["metal1", "metaln", "topmetal2"])
    return layouts.sort_markers(markers, boxes)


@pytest.mark.parametrize("name", list(DECK_CASES))
def test_deck_and_own_measurement_agree(tmp_path, deck, name):
    kind, parameters, rule, flagged = DECK_CASES[name]
    own = measured(tmp_path, kind, **parameters).counts[rule] > 0
    assert own == flagged
    assert (rule in deck[name]) == flagged, f"deck flags {sorted(deck[name])}"


# --------------------------------------------------------------------------
# The command's four figures
# --------------------------------------------------------------------------

def run(*paths):
    """The bench's command from the project root: (exit code, stdout, stderr)."""
    done = subprocess.run([sys.executable, "-m", "brila.rules", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PYTHONPATH=os.pathsep.join(
                              filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))))
    return done.returncode, done.stdout, done.stderr


def figures(latchups: int, spacings: int) -> str:
    return (f"missing_rings = 0\nmissing_dummies = 0\n"
            f"lu_b_violations = {latchups}\nwide_space_violations = {spacings}\n")


@pytest.fixture(scope="module")
def command_cases(tmp_path_factory):
    """Two files with ties and no device, so that the structure check has nothing to count."""
    folder = tmp_path_factory.mktemp("command")
    first = folder / "first.gds"
    second = folder / "second.gds"
    layouts.write_all(first, {"tie": ("ties", {"left": 20.005}),
                              "lines": ("lines", lines(RULES["M1.e"]))})
    layouts.write_all(second, {"tie": ("ties", {"left": 19.995}),
                               "pair": ("pair", {"layer": "TopMetal2", "width": 10.0,
                                                 "space": 2.1, "run": 60.0})})
    return first, second


def test_command_prints_four_figures(command_cases):
    first, second = command_cases
    assert run(first)[:2] == (0, figures(1, 1))
    assert run(second)[:2] == (0, figures(0, 1))
    for order in ((first, second), (second, first)):
        assert run(*order)[:2] == (0, figures(1, 2))


def test_command_names_each_finding(command_cases):
    code, _, err = run(command_cases[0])
    assert code == 0
    assert "LU.b at" in err and "M1.e at" in err


@pytest.mark.parametrize("kind", ["truncated", "no_top"])
def test_command_refuses_a_garbled_file_beside_a_good_one(tmp_path, command_cases, kind):
    path = tmp_path / f"{kind}.gds"
    garbled_case.KINDS[kind](command_cases[0], path)
    for order in ((path, command_cases[0]), (command_cases[0], path)):
        code, out, err = run(*order)
        assert code != 0 and out == "" and "no figures" in err
