# ==========================================================================
# test_settle.py  settling, vce peak and idd figures of the transient benches
# ==========================================================================
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from brila.measure import settle
from cases import settle_synthetic as synthetic
from tolerance import assert_held

RC_DECK = Path(__file__).resolve().parent / "cases" / "settle_rc.sp"

# Figures of the synthetic files are exact up to the eight decimals wrdata
# prints, so they are compared far tighter than any slip could hide in.
EXACT       = 1e-6

# ngspice against the closed form, at a 10 ns step on a 1 us time constant.
# The settling time follows the brief's 2 %; the levels hold far tighter.
SETTLE      = 0.02
LEVEL       = 0.005


def _run(capsys, folder, name, *options):
    code = settle.main(["--dir", str(folder), "--file", name, *options])
    out, err = capsys.readouterr()
    return code, out, err


def _figures(out) -> dict:
    found = {}
    for line in out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        found[match[1]] = float(match[2])
    return found


def _passed(capsys, folder, name, *options) -> dict:
    code, out, err = _run(capsys, folder, name, *options)
    assert code == 0, err
    return _figures(out)


def _refused(capsys, folder, name, *options) -> str:
    code, out, err = _run(capsys, folder, name, *options)
    assert code != 0
    assert out == ""
    assert err.startswith("settle: ")
    return err


# --------------------------------------------------------------------------
# Settling band at its edge
# --------------------------------------------------------------------------

# The ramp from 2 to 1 mA leaves the 1 % band between 0.9 and 1.0 us.
RAMP_EXIT_US = 0.9 + 0.1 * (1.1 - 1.01) / (1.1 - 1.0)


@pytest.mark.parametrize("sense", [1, -1])
def test_tail_just_past_the_band_is_unsettled(tmp_path, capsys, sense):
    name = synthetic.tail(tmp_path, 0.0101, sense)
    found = _passed(capsys, tmp_path, name, "--events", "0")
    assert found["settle_us"] == pytest.approx(6.0 + 0.1 * 0.0001 / 0.0101, rel=EXACT)


@pytest.mark.parametrize("sense", [1, -1])
def test_tail_just_inside_the_band_is_settled(tmp_path, capsys, sense):
    name = synthetic.tail(tmp_path, 0.0099, sense)
    found = _passed(capsys, tmp_path, name, "--events", "0")
    assert found["settle_us"] == pytest.approx(RAMP_EXIT_US, rel=EXACT)


def test_tolerance_option_widens_the_band(tmp_path, capsys):
    name = synthetic.tail(tmp_path, 0.0101, 1)
    found = _passed(capsys, tmp_path, name, "--events", "0", "--tolerance", "0.02")
    assert found["settle_us"] == pytest.approx(0.9 + 0.1 * (1.1 - 1.02) / (1.1 - 1.0), rel=EXACT)


@pytest.mark.parametrize("tolerance", ["0", "1", "-0.01", "nan"])
def test_tolerance_outside_zero_to_one_fails(tmp_path, capsys, tolerance):
    name = synthetic.tail(tmp_path, 0.0099, 1)
    _refused(capsys, tmp_path, name, "--events", "0", "--tolerance", tolerance)


# --------------------------------------------------------------------------
# Worst event and greatest group
# --------------------------------------------------------------------------

# A held current of 1.5 times final that drops to final in one 0.1 us step
# crosses the 1.01 edge 0.98 of the way along it.
HELD_EXIT_US = 0.1 * (1.5 - 1.01) / (1.5 - 1.0)


@pytest.mark.parametrize("holds", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_settling_is_the_worst_event(tmp_path, capsys, holds):
    name = synthetic.held(tmp_path, [0.0, 10e-6], holds, [1.0, 2.0], 20e-6)
    found = _passed(capsys, tmp_path, name, "--events", "0", "10e-6")
    assert found["settle_us"] == pytest.approx(5.0 + HELD_EXIT_US, rel=EXACT)


def test_each_event_settles_to_its_own_segment(tmp_path):
    name = synthetic.held(tmp_path, [0.0, 10e-6], (2e-6, 5e-6), [1.0, 2.0], 20e-6)
    names, data = settle.read_transient(tmp_path / name)
    time, idd = data[:, 0], data[:, 1]
    first = settle.settling_time(time, idd, 0.0, 10e-6)
    second = settle.settling_time(time, idd, 10e-6, time[-1])
    assert first * 1e6 == pytest.approx(2.0 + HELD_EXIT_US, rel=EXACT)
    assert second * 1e6 == pytest.approx(5.0 + HELD_EXIT_US, rel=EXACT)


@pytest.mark.parametrize("peaks", [(2.5, 3.1), (3.1, 2.5)])
def test_vce_peak_is_the_greatest_group(tmp_path, capsys, peaks):
    name = synthetic.groups(tmp_path, *peaks)
    found = _passed(capsys, tmp_path, name, "--events", "0")
    assert found["vce_peak_v"] == pytest.approx(3.1, rel=EXACT)


# --------------------------------------------------------------------------
# Undecided results
# --------------------------------------------------------------------------

def test_settling_just_before_the_last_tenth_passes(tmp_path, capsys):
    name = synthetic.held(tmp_path, [0.0], [8.98e-6], [1.0], 10e-6, step=0.01e-6)
    found = _passed(capsys, tmp_path, name, "--events", "0")
    assert found["settle_us"] == pytest.approx(8.98 + HELD_EXIT_US / 10, rel=EXACT)


def test_settling_just_inside_the_last_tenth_fails(tmp_path, capsys):
    name = synthetic.held(tmp_path, [0.0], [9.0e-6], [1.0], 10e-6, step=0.01e-6)
    assert "last 10%" in _refused(capsys, tmp_path, name, "--events", "0")


def test_current_still_moving_at_the_end_fails(tmp_path, capsys):
    name = synthetic.still_moving(tmp_path)
    assert "last 10%" in _refused(capsys, tmp_path, name, "--events", "0")


def test_undecided_later_event_fails_the_whole_file(tmp_path, capsys):
    name = synthetic.held(tmp_path, [0.0, 10e-6], (2e-6, 9.5e-6), [1.0, 2.0], 20e-6)
    _refused(capsys, tmp_path, name, "--events", "0", "10e-6")


def test_negative_supply_current_fails(tmp_path, capsys):
    name = synthetic.reversed_sense(tmp_path)
    assert "not a positive supply current" in _refused(capsys, tmp_path, name, "--events", "0")


# --------------------------------------------------------------------------
# Files that cannot be read
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kind", sorted(synthetic.REFUSED))
def test_unreadable_file_fails(tmp_path, capsys, kind):
    name = synthetic.REFUSED[kind](tmp_path)
    _refused(capsys, tmp_path, name, "--events", "0")


def test_refused_headers_say_why(tmp_path):
    reasons = {
        "no_names":       "wr_vecnames",
        "not_single":     "wr_singlescale",
        "garbled_header": "neither idd nor vce_*",
        "non_numeric":    "non-numeric cell",
        "no_current":     "no idd column",
        "no_voltage":     "no vce_* column",
        "missing":        "missing",
    }
    for kind, reason in reasons.items():
        name = synthetic.REFUSED[kind](tmp_path)
        with pytest.raises(settle.SettleError, match=re.escape(reason)):
            settle.figures(tmp_path, name, [0.0])


# --------------------------------------------------------------------------
# Events and --at
# --------------------------------------------------------------------------

def test_idd_at_an_instant_is_interpolated(tmp_path, capsys):
    name = synthetic.tail(tmp_path, 0.0099, 1)
    found = _passed(capsys, tmp_path, name, "--events", "0", "--at", "0.55e-6")
    assert found["idd_ma"] == pytest.approx(1.45, rel=EXACT)
    assert list(found) == ["settle_us", "vce_peak_v", "idd_ma"]


@pytest.mark.parametrize("at", ["10e-6", "0"])
def test_idd_at_the_file_ends_is_read(tmp_path, capsys, at):
    name = synthetic.tail(tmp_path, 0.0099, 1)
    found = _passed(capsys, tmp_path, name, "--events", "0", "--at", at)
    assert found["idd_ma"] == pytest.approx(1.0 if at != "0" else 2.0, rel=EXACT)


# argparse reads -1e-9 after a space as an option, so negative values are
# joined to their option with '='.
@pytest.mark.parametrize("at", ["10.001e-6", "-1e-9"])
def test_idd_outside_the_file_fails(tmp_path, capsys, at):
    name = synthetic.tail(tmp_path, 0.0099, 1)
    assert "outside" in _refused(capsys, tmp_path, name, "--events", "0", f"--at={at}")


@pytest.mark.parametrize("events", [["=-1e-9"], ["10e-6"], ["0", "11e-6"], ["5e-6", "1e-6"],
                                    ["1e-6", "1e-6"], ["inf"]])
def test_events_outside_the_file_or_out_of_order_fail(tmp_path, capsys, events):
    name = synthetic.tail(tmp_path, 0.0099, 1)
    if events[0].startswith("="):
        _refused(capsys, tmp_path, name, f"--events{events[0]}")
    else:
        _refused(capsys, tmp_path, name, "--events", *events)


def test_run_folder_defaults_to_signoff_dir(tmp_path, capsys, monkeypatch):
    name = synthetic.tail(tmp_path, 0.0099, 1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["--file", name, "--events", "0"]) == 0
    found = _figures(capsys.readouterr().out)
    assert found["settle_us"] == pytest.approx(RAMP_EXIT_US, rel=EXACT)


# --------------------------------------------------------------------------
# Supply step into an RC load, ngspice against the closed form
# --------------------------------------------------------------------------

RC_START    = 1e-6              # s, supply edge begins
RC_SUPPLY   = 1.8               # V
RC_SERIES   = 2e3               # ohm, R1
RC_SHUNT    = 2e3               # ohm, R2
RC_SHUNT_C  = 1e-9              # F, C1
RC_TAU      = RC_SHUNT_C * RC_SERIES * RC_SHUNT / (RC_SERIES + RC_SHUNT)
RC_AT       = RC_START + 2e-6   # s, instant for idd_ma


def _rc_hand(edge: float) -> dict:
    """Closed form for a linear supply edge of `edge` seconds starting at RC_START.

    After the edge, idd exceeds its final value by final * R2 / R1 * gain *
    exp(-t / tau), t from the start of the edge, where gain = tau / edge *
    (exp(edge / tau) - 1) is the edge's delay over a step. The voltage
    across R1 peaks at the end of the edge.
    """
    gain = RC_TAU / edge * (math.exp(edge / RC_TAU) - 1)
    final = RC_SUPPLY / (RC_SERIES + RC_SHUNT) * 1e3
    divided = RC_SUPPLY * RC_SHUNT / (RC_SERIES + RC_SHUNT)
    shunt_at_edge = divided * (1 - RC_TAU / edge * (1 - math.exp(-edge / RC_TAU)))
    return {
        "settle_us":  RC_TAU * math.log(100 * RC_SHUNT / RC_SERIES * gain) * 1e6,
        "vce_peak_v": RC_SUPPLY - shunt_at_edge,
        "idd_ma":     final * (1 + RC_SHUNT / RC_SERIES * gain
                               * math.exp(-(RC_AT - RC_START) / RC_TAU)),
    }


def test_rc_hand_settling_is_tau_ln_100_for_a_step():
    assert _rc_hand(1e-15)["settle_us"] == pytest.approx(RC_TAU * math.log(100) * 1e6, rel=1e-6)


# A 10 ns edge adds about 5 ns to tau ln 100. The 1 us edge matches the
# startup bench's ramp and adds 12 %, which the 2 % comparison would catch.
@pytest.mark.parametrize("edge", [10e-9, 1e-6])
def test_rc_step_against_closed_form(tmp_path, capsys, edge):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = RC_DECK.read_text().splitlines()
    deck = tmp_path / "settle_rc.sp"
    deck.write_text("\n".join([lines[0], f".param edge={edge!r}", *lines[1:]]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    found = _passed(capsys, tmp_path, "settle_rc.dat",
                    "--events", repr(RC_START), "--at", repr(RC_AT))
    hand = _rc_hand(edge)
    assert_held(found["settle_us"], hand["settle_us"], SETTLE)
    assert_held(found["vce_peak_v"], hand["vce_peak_v"], LEVEL)
    assert_held(found["idd_ma"], hand["idd_ma"], LEVEL)
