# ==========================================================================
# test_transformers.py  transformer network, limits and candidate table
# ==========================================================================
import csv
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from brila.design import transformers
from brila.design.transformers import Candidate, Evaluation, NetworkError
from tolerance import assert_held

DECK     = Path(__file__).parent / "cases" / "transformers_z11.sp"
MEASURES = ("z_real", "z_imag", "srf")
SPICE    = 0.01             # nodal analysis against ngspice
EXACT    = 1e-6             # nodal analysis against a closed form

# A traced candidate near the sizing's point
TRACED = Candidate(1, 3, 10.0, 8.0, 175.8, 200.0)

# Ideal primary of 0.5 nH and 1 ohm, secondary of 2 nH and 2 ohm
IDEAL = dict(l1=0.5e-9, l2=2e-9, k=0.5, r1=1.0, r2=2.0)


def _resonance(l1, r1, farads):
    """Im Z = 0 of R in series with L, shunted by C."""
    return math.sqrt(1 / (l1 * farads) - (r1 / l1) ** 2) / (2 * math.pi)


# --------------------------------------------------------------------------
# Network against ngspice
# --------------------------------------------------------------------------

def _capacitor_lines(capacitors):
    lines = []
    for number, ((first, second), farads) in enumerate(sorted(capacitors.items()), 1):
        first, second = ("0" if node in transformers.GROUNDED else node
                         for node in (first, second))
        if first == second:
            continue
        lines.append(f"C{number}  {first}  {second}  {farads!r}")
    return "\n".join(lines)


def _ngspice(folder: Path, parameters, capacitors) -> dict:
    program = shutil.which("ngspice")
    assert program is not None, "ngspice is not on PATH"
    values = {key: repr(float(parameters[key])) for key in ("l1", "l2", "k", "r1", "r2")}
    text = DECK.read_text()
    for key, value in {**values, "capacitors": _capacitor_lines(capacitors)}.items():
        text = text.replace("{" + key + "}", value)
    assert "{" not in text, text
    (folder / "deck.sp").write_text(text)
    done = subprocess.run([program, "-b", "-n", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=60,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*(error|warning)", log, re.IGNORECASE | re.MULTILINE), log
    found = {}
    for name in MEASURES:
        lines = re.findall(rf"^{name}\s+=\s+(\S+)", log, re.MULTILINE)
        assert len(lines) == 1, (name, log)
        found[name] = float(lines[0])
        assert math.isfinite(found[name]), (name, log)
    return found


@pytest.fixture(scope="module")
def traced():
    evaluation = transformers.evaluate(TRACED)
    assert evaluation.evaluated, evaluation.reasons
    return evaluation


def test_traced_candidate_against_ngspice(traced, tmp_path):
    measured = _ngspice(tmp_path, traced.parameters, traced.capacitors)
    assert traced.srf_ghz is not None
    assert_held(traced.q_primary, measured["z_imag"] / measured["z_real"], SPICE)
    assert_held(traced.srf_ghz, measured["srf"] / 1e9, SPICE)


def test_reflected_resonance_against_ngspice(tmp_path):
    capacitors = {("LA", "SUB"): 50e-15, ("LB", "LC"): 150e-15, ("LA", "LB"): 10e-15}
    measured = _ngspice(tmp_path, IDEAL, capacitors)
    assert_held(transformers.q_primary(IDEAL, capacitors),
                measured["z_imag"] / measured["z_real"], SPICE)
    assert_held(transformers.self_resonance(IDEAL, capacitors), measured["srf"], SPICE)


# --------------------------------------------------------------------------
# Network against hand values
# --------------------------------------------------------------------------

def test_q_of_open_secondary_without_capacitors():
    hand = 2 * math.pi * transformers.FREQUENCY * IDEAL["l1"] / IDEAL["r1"]
    assert_held(transformers.q_primary(IDEAL, {}), hand, EXACT)


def test_q_follows_primary_resistance_not_secondary():
    doubled = dict(IDEAL, r1=2.0, r2=4.0)
    hand = 2 * math.pi * transformers.FREQUENCY * IDEAL["l1"] / 2.0
    assert_held(transformers.q_primary(doubled, {}), hand, EXACT)


@pytest.mark.parametrize("pair", [("LA", "SUB"), ("SUB", "LA"), ("LA", "LC")])
def test_srf_of_one_capacitor_at_la(pair):
    farads = 100e-15
    found = transformers.self_resonance(IDEAL, {pair: farads})
    assert_held(found, _resonance(IDEAL["l1"], IDEAL["r1"], farads), EXACT)
    assert_held(found, 1 / (2 * math.pi * math.sqrt(IDEAL["l1"] * farads)), 1e-3)


def test_capacitor_between_grounds_is_shorted():
    assert transformers.self_resonance(IDEAL, {("LC", "SUB"): 1e-12}) is None


def test_no_crossing_without_capacitors():
    assert transformers.self_resonance(IDEAL, {}) is None


def test_crossing_just_past_the_search_is_none():
    # 225 GHz
    assert transformers.self_resonance(IDEAL, {("LA", "SUB"): 1e-15}) is None


def test_crossing_just_inside_the_search_is_found():
    farads = 1 / ((2 * math.pi * 190e9) ** 2 * IDEAL["l1"])
    found = transformers.self_resonance(IDEAL, {("LA", "SUB"): farads})
    assert found is not None
    assert_held(found, _resonance(IDEAL["l1"], IDEAL["r1"], farads), EXACT)


def test_first_fall_is_the_lower_coupled_mode():
    # Primary tank near 22.5 GHz, secondary near 9.2 GHz; coupling pushes the
    # lower mode below both.
    c1, c2 = 100e-15, 150e-15
    capacitors = {("LA", "SUB"): c1, ("LB", "SUB"): c2}
    found = transformers.self_resonance(IDEAL, capacitors)
    primary, secondary = 1 / (IDEAL["l1"] * c1), 1 / (IDEAL["l2"] * c2)
    k = IDEAL["k"]
    root = math.sqrt((primary - secondary) ** 2 + 4 * k * k * primary * secondary)
    lower = math.sqrt((primary + secondary - root) / (2 * (1 - k * k))) / (2 * math.pi)
    assert_held(found, lower, 0.005)
    assert found < math.sqrt(secondary) / (2 * math.pi)
    below, above = transformers.z11(IDEAL, capacitors, [found * 0.999, found * 1.001]).imag
    assert below > 0 > above
    grid = [found * (0.05 + 0.9 * step / 400) for step in range(401)]
    assert (transformers.z11(IDEAL, capacitors, grid).imag > 0).all()


def test_resonance_below_the_search_fails():
    farads = 1 / ((2 * math.pi * 50e6) ** 2 * IDEAL["l1"])
    with pytest.raises(NetworkError, match="below the search"):
        transformers.self_resonance(IDEAL, {("LA", "SUB"): farads})


@pytest.mark.parametrize("parameters, capacitors, words", [
    ({key: value for key, value in IDEAL.items() if key != "r2"}, {}, "needs r2"),
    (dict(IDEAL, l1=float("nan")), {}, "l1 must be a finite"),
    (dict(IDEAL, l2="2n"), {}, "l2 must be a finite"),
    (dict(IDEAL, r1=0.0), {}, "r1 must be above 0"),
    (dict(IDEAL, k=1.0), {}, "k must lie"),
    (IDEAL, {("LA", "LX"): 1e-15}, "must join two of"),
    (IDEAL, {("LA", "LA"): 1e-15}, "must join two of"),
    (IDEAL, {"LA": 1e-15}, "must join two of"),
    (IDEAL, {("LA", "SUB"): -1e-15}, "is negative"),
    (IDEAL, {("LA", "SUB"): None}, "must be a finite"),
    (IDEAL, [("LA", "SUB", 1e-15)], "must map node pairs"),
])
def test_garbled_network_fails(parameters, capacitors, words):
    with pytest.raises(NetworkError, match=words):
        transformers.q_primary(parameters, capacitors)
    with pytest.raises(NetworkError, match=words):
        transformers.self_resonance(parameters, capacitors)


# --------------------------------------------------------------------------
# Limits and ranking
# --------------------------------------------------------------------------

MEETING = dict(l1_nh=0.475, l2_nh=3.0, k=0.53, q=6.0, srf_ghz=12.0)


def test_meeting_all_limits():
    assert transformers.misses(**MEETING) == []
    edges = dict(l1_nh=0.45, l2_nh=4.0, k=0.5, q=5.0, srf_ghz=10.0)
    assert transformers.misses(**edges) == []
    edges = dict(l1_nh=0.5, l2_nh=1.8, k=0.56, q=5.0, srf_ghz=None)
    assert transformers.misses(**edges) == []


@pytest.mark.parametrize("name, value, words", [
    ("l1_nh", 0.4499, "L1 0.4499 nH below 0.45 nH"),
    ("l1_nh", 0.5001, "L1 0.5001 nH above 0.5 nH"),
    ("l2_nh", 1.7999, "L2 1.7999 nH below 1.8 nH"),
    ("l2_nh", 4.0001, "L2 4.0001 nH above 4 nH"),
    ("k", 0.4999, "k 0.4999 below 0.5"),
    ("k", 0.5601, "k 0.5601 above 0.56"),
    ("q", 4.999, "Q 4.999 below 5"),
    ("srf_ghz", 9.999, "SRF 9.999 GHz below 10 GHz"),
])
def test_just_past_each_limit(name, value, words):
    assert transformers.misses(**dict(MEETING, **{name: value})) == [words]


def _evaluation(l1_nh, l2_nh, k, inner):
    candidate = Candidate(1, 3, 10.0, 8.0, inner, 200.0)
    return Evaluation(candidate, parameters=dict(l1=l1_nh * 1e-9, l2=l2_nh * 1e-9, k=k,
                                                 r1=1.0, r2=2.0))


def test_best_is_the_closest_in_either_order():
    near = _evaluation(0.47, 3.8, 0.53, 175.8)
    far = _evaluation(0.40, 3.8, 0.53, 167.8)
    off_k = _evaluation(0.47, 3.8, 0.60, 198.0)
    assert transformers.best([near, far, off_k]) == [near, off_k, far]
    assert transformers.best([far, off_k, near]) == [near, off_k, far]
    assert transformers.best([far, near], count=1) == [near]


def test_best_leaves_out_untraced():
    near = _evaluation(0.47, 3.8, 0.53, 175.8)
    untraced = Evaluation(Candidate(1, 3, 10.0, 8.0, 1.0, 200.0), reasons=["illegal size: x"])
    assert transformers.best([untraced, near]) == [near]



def test_counts_by_condition():
    meets = _evaluation(0.47, 3.8, 0.53, 175.8)
    low_q = _evaluation(0.47, 3.8, 0.53, 176.0)
    low_q.reasons = ["Q 4.9 below 5"]
    untraced = Evaluation(Candidate(1, 3, 10.0, 8.0, 1.0, 200.0),
                          reasons=["not traceable: open"])
    found = transformers.counts([meets, low_q, untraced])
    assert found["candidates"] == 3 and found["traced"] == 2
    assert found["not traceable"] == 1 and found["illegal size"] == 0
    assert found["L1 in range"] == 2 and found["Q at least 5"] == 1
    assert found["drawable"] == 1


# --------------------------------------------------------------------------
# Sweep
# --------------------------------------------------------------------------

def test_placements_by_hand():
    # Three 8 um turns on a 10.1 um pitch from 200 um, a 10 um primary
    assert transformers.primary_inner("outer", 3, 10.0, 8.0, 200.0) == 238.4
    assert transformers.primary_inner("inner", 3, 10.0, 8.0, 200.0) == 198.0
    assert transformers.primary_inner("inside", 3, 10.0, 8.0, 200.0) == 175.8
    with pytest.raises(ValueError, match="placement"):
        transformers.primary_inner("beside", 3, 10.0, 8.0, 200.0)


def test_sweep_is_bounded_and_covers_every_secondary():
    found = transformers.candidates()
    assert len(found) <= transformers.MOST_CANDIDATES
    assert len(set(found)) == len(found)
    assert {candidate.secondary_turns for candidate in found} == {2, 3, 4, 5}


# --------------------------------------------------------------------------
# Candidates that are not drawn
# --------------------------------------------------------------------------

GARBLED = [
    (Candidate(1, 3, 10.0, 8.0, 1.0, 200.0), "illegal size: primary_inner_diameter"),
    (Candidate(1, 3, 10.0, 8.0, 175.805, 200.0), "illegal size: primary_inner_diameter"),
    (Candidate(1, 3, 40.0, 8.0, 175.8, 200.0), "illegal size: primary_width"),
    (Candidate(1, 9, 10.0, 8.0, 175.8, 200.0), "illegal size: secondary_turns"),
    (Candidate(1, 3, "ten", 8.0, 175.8, 200.0), "illegal size: primary_width"),
]


@pytest.mark.parametrize("candidate, words", GARBLED)
def test_garbled_candidate_is_recorded(candidate, words):
    evaluation = transformers.evaluate(candidate)
    assert not evaluation.evaluated
    assert not evaluation.drawable
    assert len(evaluation.reasons) == 1 and evaluation.reasons[0].startswith(words)
    row = transformers.row(evaluation)
    assert row["drawable"] == "no"
    assert row["reason"] == evaluation.reasons[0]
    assert all(row[column] == "" for column in ("l1_nh", "k", "q_primary", "srf_ghz"))


def test_main_writes_every_candidate(monkeypatch, tmp_path, capsys):
    chosen = [GARBLED[0][0], TRACED]
    monkeypatch.setattr(transformers, "candidates", lambda: chosen)
    out = tmp_path / "candidates.csv"
    assert transformers.main(["--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("#") and transformers.COMMAND in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    assert [row["primary_inner_um"] for row in rows] == ["1", "175.8"]
    assert rows[0]["reason"].startswith("illegal size")
    assert rows[1]["l1_nh"] != "" and rows[1]["srf_ghz"] != ""
    printed = capsys.readouterr().out
    assert re.search(r"^candidates\s+2$", printed, re.MULTILINE)
    assert re.search(r"^illegal size\s+1$", printed, re.MULTILINE)
    assert re.search(r"^traced\s+1$", printed, re.MULTILINE)


# --------------------------------------------------------------------------
# Table in the repository
# --------------------------------------------------------------------------

STAGES = ("illegal size", "not drawn", "not traceable", "not lumped")


@pytest.fixture(scope="module")
def table():
    lines = transformers.OUTPUT.read_text().splitlines()
    assert lines[0] == f"# Generated by `{transformers.COMMAND}`, not edited by hand."
    reader = csv.DictReader(lines[1:])
    assert reader.fieldnames == transformers.COLUMNS
    return list(reader)


def test_table_holds_every_column(table):
    assert table
    for row in table:
        assert None not in row and all(value is not None for value in row.values()), row
        assert row["drawable"] in ("yes", "no")
        assert (row["drawable"] == "yes") == (row["reason"] == ""), row


def test_table_holds_each_secondary_turn_count(table):
    counted = {turns: 0 for turns in transformers.SECONDARY_TURNS}
    for row in table:
        counted[int(row["secondary_turns"])] += 1
    assert all(counted.values()), counted


def test_table_rows_are_traced_or_say_why(table):
    values = ("l1_nh", "l2_nh", "k", "r1_ohm", "r2_ohm", "q_primary", "total_c_ff")
    for row in table:
        if row["l1_nh"] == "":
            assert row["reason"].startswith(STAGES), row
            assert all(row[column] == "" for column in values + ("srf_ghz",)), row
            continue
        assert all(math.isfinite(float(row[column])) for column in values), row
        assert row["srf_ghz"] == "none" or float(row["srf_ghz"]) > 0, row
