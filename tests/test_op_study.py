# ==========================================================================
# test_op_study.py  study edits, signoff output and the runner
# ==========================================================================
import csv
import time
from pathlib import Path

import pytest

from brila.design import op_study
from brila.design.op_study import Case, StudyError

TINY = Path(__file__).resolve().parent / "cases" / "op_study_tiny.spice"

SP_LINE = "sp tt: s11_max_db=-20.738, s21_min_db=14.299, s22_max_db=-5.7572, mu_min=1.5366"
OP_LINE = "op {corner}: idd_ma={idd}, vce_max_v=0.88"
IDD_MET    = "row idd, met on the schematic: {idd} mA (at most 6) at {corner}"
IDD_MISSED = "row idd, missed on the schematic: {idd} mA (at most 6) at {corner}"


def _edit(*edits) -> str:
    return op_study.edited(TINY.read_text(), Case("probe", "a probe", tuple(edits)))


def _element(text: str, name: str) -> list:
    netlist = op_study.read_netlist(text)
    for record in netlist.elements():
        if record.name == name:
            return record.lines
    raise AssertionError(f"no {name}")


def _body(text: str) -> list:
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(".subckt tfd_lna"))
    return lines[start:]


# --------------------------------------------------------------------------
# Add
# --------------------------------------------------------------------------

def test_add_puts_lines_before_the_ends_of_the_lna():
    text = _edit({"kind": "add", "lines": ["CPAD RFIN VSS 80f"]})
    expected = TINY.read_text().replace(".ends tfd_lna\n", "CPAD RFIN VSS 80f\n.ends tfd_lna\n")
    assert text.splitlines()[0] == "* study copy, case probe: a probe"
    assert text.splitlines()[1:] == expected.splitlines()


def test_add_of_an_existing_name_fails():
    with pytest.raises(StudyError, match="element CT1A already"):
        _edit({"kind": "add", "lines": ["CT1A e1 VSS 5f"]})


def test_add_of_a_control_line_fails():
    with pytest.raises(StudyError, match="not an element"):
        _edit({"kind": "add", "lines": [".ends"]})


# --------------------------------------------------------------------------
# Split
# --------------------------------------------------------------------------

LEAD = {"kind": "split", "instances": ["XQ1*", "XCBE"], "node": "e1", "into": "e1q",
        "lines": ["LLEAD e1q e1l 40p", "RLEAD e1l e1 0.3"]}


def test_split_renames_the_node_on_the_matched_instances():
    text = _edit(LEAD)
    assert _element(text, "XQ1A") == ["XQ1A   c1    b1    e1q   VSS  npn13G2  Nx=10"]
    assert _element(text, "XQ1B") == ["XQ1B   c1    b1    e1q   VSS  npn13G2  Nx=10"]
    assert _element(text, "XCBE") == ["XCBE   b1    e1q   cap_cmim   w=24.6u l=24.6u"]
    assert _element(text, "CT1A") == ["CT1A   e1    VSS   10f"]
    assert _body(text)[-3:] == ["LLEAD e1q e1l 40p", "RLEAD e1l e1 0.3", ".ends tfd_lna"]


def test_split_leaves_a_parameter_equal_to_the_node():
    split = {"kind": "split", "instances": ["XT1"], "node": "e1", "into": "e1t", "lines": []}
    lines = _element(_edit(split), "XT1")
    assert lines[0].split()[1] == "e1t"
    assert "tag=e1 " in lines[1]
    assert "e1t" not in lines[1]


def test_split_leaves_the_subcircuit_name():
    split = {"kind": "split", "instances": ["XH1"], "node": "pg", "into": "helper", "lines": []}
    assert _element(_edit(split), "XH1")[0].split() == ["XH1", "helper", "VSS", "helper"]


def test_split_keeps_other_subcircuits():
    split = {"kind": "split", "instances": ["XRL"], "node": "VSS", "into": "vsl", "lines": []}
    text = _edit(split)
    assert "R1     a     b     1k" in text
    assert _element(text, "XRL")[0].split()[1:4] == ["VCC", "RFOUT", "vsl"]


def test_split_to_an_existing_node_fails():
    with pytest.raises(StudyError, match="node fb is in tfd_lna already"):
        _edit({**LEAD, "into": "fb"})


def test_split_of_a_node_missing_on_a_matched_line_fails():
    with pytest.raises(StudyError, match="XLG has no node e1"):
        _edit({**LEAD, "instances": ["XQ1*", "XLG"]})


# --------------------------------------------------------------------------
# Scale
# --------------------------------------------------------------------------

@pytest.mark.parametrize("value, factor, expected", [
    ("2u",     1.1,  "2.2u"),
    ("900u",   1.1,  "990u"),
    ("0.45n",  2,    "0.9n"),
    ("1.5Meg", 2,    "3Meg"),
    ("10",     0.5,  "5"),
    ("1e-6",   3,    "3e-06"),
])
def test_scale_keeps_the_suffix(value, factor, expected):
    assert op_study.scaled(value, factor) == expected


@pytest.mark.parametrize("value", ["2uF", "{wbase}", "abc", "1..2u"])
def test_scale_of_an_unreadable_value_fails(value):
    with pytest.raises(StudyError, match="not a number"):
        op_study.scaled(value, 1.1)


def test_scale_multiplies_the_parameter():
    text = _edit({"kind": "scale", "instances": ["XMP1"], "parameter": "w", "factor": 1.1})
    assert _element(text, "XMP1") == ["XMP1   c1    pg    VCC   VCC  sg13_hv_pmos w=2.2u l=2u ng=1"]


def test_scale_reaches_a_continuation_line():
    text = _edit({"kind": "scale", "instances": ["XT1"], "parameter": "r1", "factor": 2})
    lines = _element(text, "XT1")
    assert lines[1] == "+                                   tag=e1 r1=2.76"
    assert "l1=0.45n" in lines[0]


def test_scale_of_a_missing_parameter_fails():
    with pytest.raises(StudyError, match="XRL has no parameter ng"):
        _edit({"kind": "scale", "instances": ["XRL"], "parameter": "ng", "factor": 2})


# --------------------------------------------------------------------------
# What an edit must find
# --------------------------------------------------------------------------

def test_a_glob_matching_nothing_fails():
    with pytest.raises(StudyError, match="no instance of tfd_lna matches XQ9"):
        _edit({**LEAD, "instances": ["XQ1*", "XQ9*"]})


def test_a_glob_matches_only_inside_the_lna():
    with pytest.raises(StudyError, match="matches R1"):
        _edit({"kind": "scale", "instances": ["R1"], "parameter": "w", "factor": 2})


def test_a_subcircuit_without_ends_fails():
    text = TINY.read_text().replace(".ends tfd_lna\n", "")
    with pytest.raises(StudyError, match="tfd_lna has no .ends"):
        op_study.edited(text, Case("base", "no edit"))


def test_a_missing_subcircuit_fails():
    text = TINY.read_text().replace(".subckt tfd_lna", ".subckt other_lna")
    with pytest.raises(StudyError, match="no .subckt tfd_lna"):
        op_study.edited(text, Case("base", "no edit"))


def test_the_failing_edit_is_named():
    with pytest.raises(StudyError, match=r"case probe, edit 2 \(scale\)"):
        _edit({"kind": "add", "lines": ["CPAD RFIN VSS 80f"]},
              {"kind": "scale", "instances": ["XMP9"], "parameter": "w", "factor": 2})


# --------------------------------------------------------------------------
# Case list
# --------------------------------------------------------------------------

BENCHES = {"op", "sp", "noise", "iip3", "startup", "supply_step"}


def test_the_shipped_cases_load():
    cases = op_study.load_cases(op_study.CASES, BENCHES)
    names = [case.name for case in cases]
    assert names[:5] == ["base", "pad_50ff", "pad_80ff", "lead", "emitter_150ff"]
    assert cases[0].wanted("sp") == ("s11_max_db", "s21_min_db", "mu_min")


@pytest.mark.parametrize("entry, message", [
    ('name = "a"\nabout = "x"\n[[case.edit]]\nkind = "move"', "kind move"),
    ('name = "a"\nabout = "x"\n[[case.edit]]\nkind = "add"', "lacks lines"),
    ('name = "a"\nabout = "x"\n[[case.edit]]\nkind = "add"\nlines = ["C1 a b 1f"]\nnode = "a"',
     "unknown keys node"),
    ('name = "a"\nabout = "x"\n[[case.edit]]\nkind = "scale"\ninstances = ["X1"]\n'
     'parameter = "w"\nfactor = 0', "positive number"),
    ('name = "a"\nabout = "x"\nbenches = ["ac"]', "bench ac"),
    ('name = "a/b"\nabout = "x"', "name of letters"),
    ('name = "a"', "no about"),
])
def test_a_bad_case_fails(tmp_path, entry, message):
    path = tmp_path / "cases.toml"
    path.write_text(f"[[case]]\n{entry}\n")
    with pytest.raises(StudyError, match=message):
        op_study.load_cases(path, BENCHES)


# --------------------------------------------------------------------------
# Signoff output
# --------------------------------------------------------------------------

def _run(bench="sp", wanted=("s11_max_db", "s21_min_db", "mu_min")) -> op_study.Run:
    return op_study.Run("base", "tt", bench, wanted, Path("c.toml"), Path("out"))


def _op(idd="6.35", corner="fast_hot", rows=(IDD_MISSED,), figures=None) -> str:
    line = OP_LINE.format(corner=corner, idd=idd) if figures is None else f"op {corner}: {figures}"
    return "\n".join([line, *(row.format(corner=corner, idd=idd) for row in rows)]) + "\n"


def test_the_bench_line_is_read():
    found, missed, failure = op_study.judge(_run(), 0, SP_LINE + "\nrow s11, met on the schematic\n", "")
    assert failure is None
    assert missed == ()
    assert found == {"s11_max_db": "-20.738", "s21_min_db": "14.299",
                     "s22_max_db": "-5.7572", "mu_min": "1.5366"}


@pytest.mark.parametrize("stdout", [
    "sp tt: s11_max_db=-20.738, s21_min_db=14.2.99, mu_min=1.5",
    "sp tt: s11_max_db=-20.738, s21_min_db, mu_min=1.5",
    "sp tt: s11_max_db=nan, s21_min_db=14.299, mu_min=1.5",
    "sp tt: s11_max_db=-20.738, s11_max_db=-20.738, s21_min_db=14.299, mu_min=1.5",
    "sp tt: the schematic of tfd_lna has no .subckt nokit_npn, which tfd_lna uses",
    "s11_max_db=-20.738, s21_min_db=14.299, mu_min=1.5",
    "",
])
@pytest.mark.parametrize("code", [0, 1])
def test_a_garbled_or_absent_line_fails(stdout, code):
    stdout += "\nrow s11, missed on the schematic: -8.1 dB (at most -10) at tt\n"
    found, missed, failure = op_study.judge(_run(), code, stdout, "")
    assert failure
    assert found == {}
    assert missed == ()


def test_a_missing_figure_fails():
    stdout = "sp tt: s11_max_db=-20.738, s21_min_db=14.299"
    _, _, failure = op_study.judge(_run(), 0, stdout, "")
    assert failure == "signoff sim printed no mu_min"


def test_a_printed_error_fails():
    _, _, failure = op_study.judge(_run(), 0, SP_LINE, "SIGNOFF ERROR: nokit is not a kit\n")
    assert failure == "signoff sim printed: SIGNOFF ERROR: nokit is not a kit"


def test_a_figure_named_error_is_no_error():
    stdout = "model tt: s21_error_db=0.2"
    found, missed, failure = op_study.judge(_run("model", ("s21_error_db",)), 0, stdout, "")
    assert failure is None
    assert found == {"s21_error_db": "0.2"}


# --------------------------------------------------------------------------
# Missed rows
# --------------------------------------------------------------------------

OP_RUN = op_study.Run("ic1_high", "fast_hot", "op", ("idd_ma", "vce_max_v"),
                      Path("c.toml"), Path("out"))


def test_exit_1_with_a_missed_row_is_a_result():
    stdout = _op(rows=(IDD_MISSED, "row vce, met on the schematic: 0.88 V (at most 1.5) at fast_hot"))
    found, missed, failure = op_study.judge(OP_RUN, 1, stdout, "")
    assert failure is None
    assert missed == ("idd",)
    assert found == {"idd_ma": "6.35", "vce_max_v": "0.88"}


def test_exit_1_lists_every_missed_row_once():
    stdout = _op(rows=(IDD_MISSED, "row vce, missed on the schematic: 1.6 V (at most 1.5) at fast_hot",
                       IDD_MISSED))
    _, missed, failure = op_study.judge(OP_RUN, 1, stdout, "")
    assert failure is None
    assert missed == ("idd", "vce")


def test_exit_0_keeps_a_missed_stretch_row():
    stdout = SP_LINE + "\nrow s22, missed on the schematic: -5.76 dB (at most -10) at tt\n"
    found, missed, failure = op_study.judge(_run(), 0, stdout, "")
    assert failure is None
    assert missed == ("s22",)


def test_exit_1_with_a_missed_row_but_a_figure_absent_fails():
    stdout = _op(figures="idd_ma=6.35, ic1_ma=5.7")
    found, missed, failure = op_study.judge(OP_RUN, 1, stdout, "")
    assert failure == "signoff sim exited 1, rows missed: idd, and printed no vce_max_v"
    assert missed == ("idd",)
    assert found == {"idd_ma": "6.35", "ic1_ma": "5.7"}


def test_exit_1_with_an_error_and_a_missed_row_fails():
    stderr = "ngspice error: timestep too small\n"
    _, _, failure = op_study.judge(OP_RUN, 1, _op(), stderr)
    assert failure == ("signoff sim exited 1, rows missed: idd, and printed: "
                       "ngspice error: timestep too small")


def test_exit_1_with_an_unmeasured_row_fails():
    unmeasured = "row vce, not measured: the bench printed no vce_max_v"
    _, missed, failure = op_study.judge(OP_RUN, 1, _op(rows=(IDD_MISSED, unmeasured)), "")
    assert failure == "signoff sim exited 1, rows missed: idd, and measured no vce"
    assert missed == ("idd",)


@pytest.mark.parametrize("rows", [(), (IDD_MET,), ("rows idd, missed on the schematic",),
                                  ("  row idd, missed on the schematic",)])
def test_exit_1_without_a_missed_row_fails(rows):
    found, missed, failure = op_study.judge(OP_RUN, 1, _op(rows=rows), "")
    assert failure == "signoff sim exited 1 and named no missed row"
    assert missed == ()
    assert found["idd_ma"] == "6.35"


@pytest.mark.parametrize("code", [2, 3, -9, 137])
def test_another_exit_with_a_missed_row_fails(code):
    _, missed, failure = op_study.judge(OP_RUN, code, _op(), "")
    assert failure == f"signoff sim exited {code}, rows missed: idd"
    assert missed == ("idd",)


def test_a_time_out_ends_the_run():
    start = time.monotonic()
    with pytest.raises(op_study.TimedOut, match="ran past"):
        op_study.call_signoff(["sleep", "30"], 0.002)
    assert time.monotonic() - start < 10


# --------------------------------------------------------------------------
# Runner
# --------------------------------------------------------------------------

CASES = """
[[case]]
name  = "base"
about = "no edit"

[[case]]
name    = "pad"
about   = "pad at RFIN"
corners = ["tt", "slow_hot"]
benches = ["sp", "op"]
figures = ["op.idd_ma"]

[[case.edit]]
kind  = "add"
lines = ["CPAD RFIN VSS 80f"]
"""

CONFIG = """include = "{limits}"

[library]
cells     = ["tfd_lna"]
schematic = "tests/cases/op_study_tiny.spice"
layout    = ""

[[bench]]
name = "op"
deck = "benches/tfd_lna_op.sp"

[[bench]]
name = "sp"
deck = "benches/tfd_lna_sp.sp"
"""

LIMITS = """kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name = "tt"

[[corner]]
name = "slow_hot"
"""


@pytest.fixture
def study(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "lna.toml").write_text(CONFIG.format(limits=tmp_path / "limits.toml"))
    (tmp_path / "cases.toml").write_text(CASES)
    monkeypatch.setattr(op_study.shutil, "which", lambda name: f"/usr/bin/{name}")
    calls = []

    def answer(command, minutes):
        calls.append(command)
        bench, corner = command[3], command[command.index("--corner") + 1]
        if bench == "op":
            return 0, f"op {corner}: idd_ma=4.99, vce_max_v=0.88\n", ""
        return 0, SP_LINE.replace("sp tt:", f"sp {corner}:") + "\n", ""

    monkeypatch.setattr(op_study, "call_signoff", answer)
    arguments = ["--case-file", str(tmp_path / "cases.toml"),
                 "--config",    str(tmp_path / "lna.toml"),
                 "--study",     str(tmp_path / "study")]
    return tmp_path, arguments, calls


def test_runner_writes_copies_results_and_table(study, capsys):
    folder, arguments, calls = study
    assert op_study.main(arguments) == 0
    out = capsys.readouterr().out

    copy = (folder / "study" / "pad" / "tfd_lna.spice").read_text()
    assert "CPAD RFIN VSS 80f\n.ends tfd_lna" in copy
    config = (folder / "study" / "pad" / "tfd_lna_pad.toml").read_text()
    original = (folder / "lna.toml").read_text()
    schematic = f'"{(folder / "study" / "pad" / "tfd_lna.spice").as_posix()}"'
    assert config == original.replace('"tests/cases/op_study_tiny.spice"', schematic)

    outs = [command[command.index("--out") + 1] for command in calls]
    assert len(outs) == 5 == len(set(outs))
    assert all(command[command.index("-j") + 1] == "1" for command in calls)
    assert all(command[command.index("--samples") + 1] == "0" for command in calls)

    with (folder / "study" / "results.csv").open() as stream:
        rows = list(csv.DictReader(stream))
    assert {"case": "pad", "corner": "slow_hot", "bench": "op", "figure": "idd_ma",
            "value": "4.99", "missed": ""} in rows
    assert len(rows) == 4 * 3 + 2 * 2
    assert all(row["missed"] == "" for row in rows)
    assert "base  tt" in out and "pad   slow_hot" in out
    assert "*" not in out
    assert "5 runs, 0 failed, 0 with missed rows" in out


def test_runner_narrows_corners_and_benches(study):
    _, arguments, calls = study
    assert op_study.main([*arguments, "pad", "--corners", "slow_hot", "--benches", "sp"]) == 0
    assert len(calls) == 1
    assert calls[0][3] == "sp" and "slow_hot" in calls[0]


def test_runner_fails_on_a_failed_run(study, monkeypatch, capsys):
    _, arguments, _ = study
    monkeypatch.setattr(op_study, "call_signoff", lambda command, minutes: (1, "", "Traceback\n"))
    assert op_study.main([*arguments, "base"]) == 1
    out = capsys.readouterr().out
    assert "FAILED base tt sp" in out
    assert "failed" in out.splitlines()[2]


def _idd_high_at(corner, code=1, rows=(IDD_MISSED,)):
    """A signoff stand-in whose op run at the corner draws 6.35 mA."""
    def answer(command, minutes):
        at = command[command.index("--corner") + 1]
        if command[3] == "sp":
            return 0, SP_LINE.replace("sp tt:", f"sp {at}:") + "\n", ""
        if at == corner:
            return code, _op("6.35", at, rows), ""
        return 0, _op("4.99", at, (IDD_MET,)), ""
    return answer


def _results(folder) -> list:
    with (folder / "study" / "results.csv").open() as stream:
        return list(csv.DictReader(stream))


@pytest.mark.parametrize("corners", [["tt", "slow_hot"], ["slow_hot", "tt"]])
def test_runner_records_a_run_that_missed_a_row(study, monkeypatch, capsys, corners):
    folder, arguments, _ = study
    monkeypatch.setattr(op_study, "call_signoff", _idd_high_at("slow_hot"))
    assert op_study.main([*arguments, "pad", "--benches", "op", "--corners", *corners]) == 0
    out = capsys.readouterr().out

    expected = {
        "tt":       {"case": "pad", "corner": "tt", "bench": "op", "figure": "idd_ma",
                     "value": "4.99", "missed": ""},
        "slow_hot": {"case": "pad", "corner": "slow_hot", "bench": "op", "figure": "idd_ma",
                     "value": "6.35", "missed": "idd"},
    }
    rows = [row for row in _results(folder) if row["figure"] == "idd_ma"]
    assert rows == [expected[corner] for corner in corners]
    assert len(_results(folder)) == 4

    lines = out.splitlines()
    assert lines[0].split() == ["case", "corner", "op.idd_ma"]
    row = {line.split()[1]: line for line in lines[2:4]}
    assert row["slow_hot"].split()[2:] == ["6.35*"]
    assert row["tt"].split()[2:] == ["4.99"]
    assert row["tt"].index("4.99") == row["slow_hot"].index("6.35")
    assert lines[0].index("op.idd_ma") + len("op.idd_ma") == row["tt"].index("4.99") + 4
    assert "* pad slow_hot op missed row idd; printed idd_ma=6.35" in lines
    assert "2 runs, 0 failed, 1 with missed rows" in out
    assert "FAILED" not in out


def test_runner_fails_on_a_failure_beside_a_missed_row(study, monkeypatch, capsys):
    folder, arguments, _ = study
    monkeypatch.setattr(op_study, "call_signoff", _idd_high_at("slow_hot", rows=(IDD_MET,)))
    assert op_study.main([*arguments, "pad", "--benches", "op", "--corners", "tt,slow_hot"]) == 1
    out = capsys.readouterr().out

    assert {row["corner"] for row in _results(folder)} == {"tt"}
    assert "FAILED pad slow_hot op: signoff sim exited 1 and named no missed row" in out
    assert "2 runs, 1 failed, 0 with missed rows" in out


def test_runner_fails_on_a_missed_row_with_another_exit(study, monkeypatch, capsys):
    folder, arguments, _ = study
    monkeypatch.setattr(op_study, "call_signoff", _idd_high_at("tt", code=2))
    assert op_study.main([*arguments, "pad", "--benches", "op", "--corners", "tt"]) == 1
    assert _results(folder) == []
    assert "FAILED pad tt op: signoff sim exited 2, rows missed: idd" in capsys.readouterr().out


def test_runner_fails_on_a_time_out(study, monkeypatch, capsys):
    _, arguments, _ = study

    def late(command, minutes):
        raise op_study.TimedOut(f"signoff sim ran past {minutes} minutes")

    monkeypatch.setattr(op_study, "call_signoff", late)
    assert op_study.main([*arguments, "base", "--minutes", "3"]) == 1
    assert "ran past 3 minutes" in capsys.readouterr().out


def test_runner_stops_on_a_bad_edit_before_any_run(study, capsys):
    folder, arguments, calls = study
    clash = CASES.replace('"CPAD RFIN VSS 80f"', '"CPAD RFIN VSS 80f", "CT1A e1 VSS 1f"')
    (folder / "cases.toml").write_text(clash)
    assert op_study.main(arguments) == 1
    assert "element CT1A already" in capsys.readouterr().err
    assert calls == []


@pytest.mark.parametrize("option, message", [
    (["nocase"], "no case nocase"),
    (["--corners", "nocorner"], "no corner nocorner"),
    (["--benches", "noise"], "no bench noise"),
])
def test_runner_refuses_unknown_names(study, capsys, option, message):
    _, arguments, calls = study
    assert op_study.main([*arguments, *option]) == 1
    assert message in capsys.readouterr().err
    assert calls == []


def test_runner_fails_without_signoff(study, monkeypatch, capsys):
    _, arguments, calls = study
    monkeypatch.setattr(op_study.shutil, "which", lambda name: None)
    assert op_study.main(arguments) == 1
    assert "signoff is not on PATH" in capsys.readouterr().err


# --------------------------------------------------------------------------
# Stretch rows
# --------------------------------------------------------------------------

GOALS = """
[[spec]]
name    = "s22"
figure  = "sp.s22_max_db"
max     = -10.0
stretch = true

[[spec]]
name   = "idd"
figure = "op.idd_ma"
max    = 6.0
"""


def test_goal_rows_reads_the_includes(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS + GOALS)
    (tmp_path / "lna.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    assert op_study.goal_rows(tmp_path / "lna.toml") == {"s22"}


def test_goal_rows_fails_on_a_missing_include(tmp_path):
    (tmp_path / "lna.toml").write_text(f'include = "{tmp_path / "absent.toml"}"\n')
    with pytest.raises(op_study.StudyError, match="does not exist"):
        op_study.goal_rows(tmp_path / "lna.toml")


@pytest.mark.parametrize("rows", [("s22", "idd"), ("idd", "s22")])
def test_a_missed_stretch_row_is_no_missed_row(study, monkeypatch, capsys, rows):
    folder, arguments, _ = study
    (folder / "limits.toml").write_text(LIMITS + GOALS)
    lines = [f"row {name}, missed on the schematic: 1 (at most 0) at tt" for name in rows]

    def answer(command, minutes):
        corner = command[command.index("--corner") + 1]
        code = 1 if corner == "slow_hot" else 0
        shown = lines if code else [lines[rows.index("s22")]]
        return code, f"op {corner}: idd_ma=4.99, vce_max_v=0.88\n" + "\n".join(shown) + "\n", ""

    monkeypatch.setattr(op_study, "call_signoff", answer)
    assert op_study.main([*arguments, "pad", "--benches", "op"]) == 0
    missed = {row["corner"]: row["missed"] for row in _results(folder)}
    assert missed == {"tt": "", "slow_hot": "idd"}
    assert "1 with missed rows" in capsys.readouterr().out
