# ==========================================================================
# test_iip3.py  two-tone intercept on synthetic and simulated outputs
# ==========================================================================
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from brila.measure import iip3

CASES = Path(__file__).with_name("cases")

# Bench grid: 200 ns at 5 ps from 100 ns, with the repeated end point
START   = 100e-9
STEP    = 5e-12
POINTS  = 40000
HEADER  = " time            v(rfout)       "

LOW, HIGH         = 487, 489        # tone bins
IM3_LOW, IM3_HIGH = 485, 491
FREE              = 486             # a floor bin between IM3 and the lower tone

# Synthetic level 1, output side
FUNDAMENTAL = -30.0                 # dBm a tone
IM3         = -90.0                 # dBm, -60 dBc
RUN         = 5.0                   # dB from level 1 to level 2

# Synthetic figures come out of a 9-digit print and an FFT exact to far
# below this.
EXACT = 1e-4                        # dB

# The intercept against the hand value of the cubic
SIMULATED = 0.1                     # dB


def amplitude(dbm):
    return math.sqrt(2 * iip3.REFERENCE * 1e-3 * 10 ** (dbm / 10))


def wave(lines, tail=0.0):
    """Output samples holding a sine of the given dBm on each bin, and a decaying tail."""
    offset = numpy.arange(POINTS + 1) * STEP
    samples = numpy.zeros_like(offset)
    for number, dbm in lines.items():
        samples += amplitude(dbm) * numpy.cos(2 * numpy.pi * number * offset / iip3.WINDOW + 0.7 * number)
    samples += tail * numpy.exp(-offset / 20e-9)
    return START + offset, samples


def write_level(path, lines, tail=0.0, digits="% .8e"):
    time, samples = wave(lines, tail)
    numpy.savetxt(path, numpy.column_stack([time, samples]), fmt=["% .8e", digits],
                  header=HEADER, comments="")


def level(fundamental=FUNDAMENTAL, im3=IM3):
    return {LOW: fundamental, HIGH: fundamental, IM3_LOW: im3, IM3_HIGH: im3}


def write_bench(folder, first, second):
    write_level(iip3.level_file(folder, 1), first)
    write_level(iip3.level_file(folder, 2), second)


def write_slopes(folder, fundamental_slope=1.0, im3_slope=3.0):
    write_bench(folder, level(),
                level(FUNDAMENTAL + RUN * fundamental_slope, IM3 + RUN * im3_slope))


def measure(capsys, folder, *arguments):
    code = iip3.main(["--dir", str(folder), *arguments])
    captured = capsys.readouterr()
    found = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.M))
    return code, captured, {name: float(value) for name, value in found.items()}


def assert_fails(capsys, folder, message, *arguments):
    code, captured, _ = measure(capsys, folder, *arguments)
    assert code != 0
    assert captured.out == ""
    assert re.search(message, captured.err), captured.err


# --------------------------------------------------------------------------
# Hand values on synthetic spectra
# --------------------------------------------------------------------------

def test_intercept_and_im3_of_a_clean_pair(tmp_path, capsys):
    write_slopes(tmp_path)
    code, captured, found = measure(capsys, tmp_path)
    assert code == 0, captured.err
    assert list(found) == list(iip3.FIGURES)
    # -40 + (-30 + 90) / 2 at level 1, -35 + (-25 + 75) / 2 at level 2
    assert found["iip3_dbm"] == pytest.approx(-10.0, abs=EXACT)
    assert found["im3_dbc_1"] == pytest.approx(-60.0, abs=EXACT)
    assert found["im3_dbc_2"] == pytest.approx(-50.0, abs=EXACT)


def test_end_point_may_be_absent(tmp_path, capsys):
    write_slopes(tmp_path)
    for index in (1, 2):
        path = iip3.level_file(tmp_path, index)
        path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    code, captured, found = measure(capsys, tmp_path)
    assert code == 0, captured.err
    assert found["iip3_dbm"] == pytest.approx(-10.0, abs=EXACT)


@pytest.mark.parametrize("im3_slope, least", [(2.8, -10.0), (3.2, -10.5)])
def test_least_level_is_reported(tmp_path, capsys, im3_slope, least):
    # Level 2 lies at -9.5 dBm for slope 2.8 and at -10.5 dBm for 3.2
    write_slopes(tmp_path, im3_slope=im3_slope)
    code, captured, found = measure(capsys, tmp_path)
    assert code == 0, captured.err
    assert found["iip3_dbm"] == pytest.approx(least, abs=EXACT)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_greater_im3_side_is_taken(tmp_path, capsys, side):
    def skewed(fundamental, im3):
        lines = level(fundamental, im3)
        lines[IM3_HIGH if side == "lower" else IM3_LOW] = im3 - 6
        return lines
    write_bench(tmp_path, skewed(FUNDAMENTAL, IM3), skewed(FUNDAMENTAL + RUN, IM3 + 3 * RUN))
    code, captured, found = measure(capsys, tmp_path)
    assert code == 0, captured.err
    assert found["iip3_dbm"] == pytest.approx(-10.0, abs=EXACT)
    assert found["im3_dbc_1"] == pytest.approx(-60.0, abs=EXACT)


@pytest.mark.parametrize("lower_first", [True, False])
def test_fundamentals_are_averaged_in_db(tmp_path, capsys, lower_first):
    def unequal(fundamental, im3):
        lines = level(fundamental, im3)
        lower, upper = (-1, 1) if lower_first else (1, -1)
        lines[LOW], lines[HIGH] = fundamental + lower, fundamental + upper
        return lines
    write_bench(tmp_path, unequal(FUNDAMENTAL, IM3), unequal(FUNDAMENTAL + RUN, IM3 + 3 * RUN))
    code, captured, found = measure(capsys, tmp_path)
    assert code == 0, captured.err
    assert found["iip3_dbm"] == pytest.approx(-10.0, abs=EXACT)


# --------------------------------------------------------------------------
# Slopes between the levels
# --------------------------------------------------------------------------

@pytest.mark.parametrize("fundamental_slope, im3_slope, passes", [
    (1.00, 3.31, False),
    (1.00, 3.29, True),
    (1.00, 2.69, False),
    (1.00, 2.71, True),
    (1.11, 3.00, False),
    (1.09, 3.00, True),
    (0.89, 3.00, False),
    (0.91, 3.00, True),
])
def test_slope_limits(tmp_path, capsys, fundamental_slope, im3_slope, passes):
    write_slopes(tmp_path, fundamental_slope, im3_slope)
    if passes:
        code, captured, found = measure(capsys, tmp_path)
        assert code == 0, captured.err
        assert set(found) == set(iip3.FIGURES)
    else:
        assert_fails(capsys, tmp_path, "rises .* dB/dB between the levels")


# --------------------------------------------------------------------------
# Numeric floor
# --------------------------------------------------------------------------

@pytest.mark.parametrize("margin, passes", [(29.0, False), (31.0, True)])
def test_floor_margin(tmp_path, capsys, margin, passes):
    write_bench(tmp_path, {**level(), FREE: IM3 - margin}, level(FUNDAMENTAL + RUN, IM3 + 3 * RUN))
    if passes:
        code, captured, found = measure(capsys, tmp_path)
        assert code == 0, captured.err
        assert found["iip3_dbm"] == pytest.approx(-10.0, abs=EXACT)
    else:
        assert_fails(capsys, tmp_path, "IM3 .* does not clear the floor .* undecided")


@pytest.mark.parametrize("margin, passes", [(29.0, False), (31.0, True)])
def test_printed_floor_margin(tmp_path, capsys, margin, passes):
    # Six decimals in volts print to 1 uV, a floor of -110 dBm in 50 ohm
    im3 = -110.0 + margin
    write_level(iip3.level_file(tmp_path, 1), level(im3 + 60, im3), digits="%.6f")
    write_level(iip3.level_file(tmp_path, 2), level(im3 + 60 + RUN, im3 + 3 * RUN))
    if passes:
        code, captured, found = measure(capsys, tmp_path)
        assert code == 0, captured.err
        assert found["im3_dbc_1"] == pytest.approx(-60.0, abs=0.01)
    else:
        assert_fails(capsys, tmp_path, "IM3 .* does not clear the floor at -110 dBm")


def test_missing_im3_is_undecided(tmp_path, capsys):
    write_bench(tmp_path, {LOW: FUNDAMENTAL, HIGH: FUNDAMENTAL},
                {LOW: FUNDAMENTAL + RUN, HIGH: FUNDAMENTAL + RUN})
    assert_fails(capsys, tmp_path, "IM3 .* undecided")


def test_unsettled_output_is_undecided(tmp_path, capsys):
    write_slopes(tmp_path)
    write_level(iip3.level_file(tmp_path, 1), level(), tail=1e-3)
    assert_fails(capsys, tmp_path, "does not clear the floor")


# --------------------------------------------------------------------------
# Files that cannot be read
# --------------------------------------------------------------------------

def _edit_line(path, number, replace):
    lines = path.read_text().splitlines()
    lines[number] = replace(lines[number])
    path.write_text("\n".join(lines) + "\n")


def test_missing_file_fails(tmp_path, capsys):
    write_slopes(tmp_path)
    iip3.level_file(tmp_path, 2).unlink()
    assert_fails(capsys, tmp_path, "iip3_2.dat: missing")


def test_empty_file_fails(tmp_path, capsys):
    write_slopes(tmp_path)
    iip3.level_file(tmp_path, 1).write_text("")
    assert_fails(capsys, tmp_path, "header")


@pytest.mark.parametrize("header", [" time            v(rfin)        ",
                                    " time            v(rfout)      v(rfout)",
                                    " 1.00000000e-07  0.00000000e+00 "])
def test_garbled_header_fails(tmp_path, capsys, header):
    write_slopes(tmp_path)
    _edit_line(iip3.level_file(tmp_path, 1), 0, lambda line: header)
    assert_fails(capsys, tmp_path, "header")


@pytest.mark.parametrize("cell, message", [("4.1e-0O3", "non-numeric"),
                                           ("nan", "not finite"),
                                           ("", "1 columns")])
def test_garbled_cell_fails(tmp_path, capsys, cell, message):
    write_slopes(tmp_path)
    _edit_line(iip3.level_file(tmp_path, 2), 1200, lambda line: f"{line.split()[0]} {cell}")
    assert_fails(capsys, tmp_path, f"iip3_2.dat: line 1201 .*{message}")


@pytest.mark.parametrize("shift, passes", [(1.3e-3, False), (0.7e-3, True)])
def test_grid_uniformity(tmp_path, capsys, shift, passes):
    write_slopes(tmp_path)
    moved = START + 20000 * STEP + shift * STEP
    _edit_line(iip3.level_file(tmp_path, 1), 20001, lambda line: f"{moved: .8e} {line.split()[1]}")
    if passes:
        code, captured, _ = measure(capsys, tmp_path)
        assert code == 0, captured.err
    else:
        assert_fails(capsys, tmp_path, "time steps stray")


def test_raw_transient_grid_fails(tmp_path, capsys):
    write_slopes(tmp_path)
    _edit_line(iip3.level_file(tmp_path, 2), 301, lambda line: f"{START + 299.5 * STEP: .8e} {line.split()[1]}")
    assert_fails(capsys, tmp_path, "iip3_2.dat: time steps stray")


def test_window_of_another_length_fails(tmp_path, capsys):
    write_slopes(tmp_path)
    path = iip3.level_file(tmp_path, 1)
    path.write_text("\n".join(path.read_text().splitlines()[:-100]) + "\n")
    assert_fails(capsys, tmp_path, "iip3_1.dat: time steps stray")


def test_window_one_step_long_fails(tmp_path, capsys):
    write_slopes(tmp_path)
    path = iip3.level_file(tmp_path, 2)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([*lines, f"{START + (POINTS + 1) * STEP: .8e} {lines[2].split()[1]}"]) + "\n")
    assert_fails(capsys, tmp_path, "iip3_2.dat: 40002 points .* more than the window")


# --------------------------------------------------------------------------
# Coherence and arguments
# --------------------------------------------------------------------------

@pytest.mark.parametrize("cycles, passes", [(1.5e-6, False), (0.5e-6, True), (0.2, False)])
def test_coherence_limit(tmp_path, capsys, cycles, passes):
    write_slopes(tmp_path)
    tones = [str((LOW + cycles) / iip3.WINDOW), str(HIGH / iip3.WINDOW)]
    if passes:
        code, captured, _ = measure(capsys, tmp_path, "--tones", *tones)
        assert code == 0, captured.err
    else:
        assert_fails(capsys, tmp_path, "not coherent", "--tones", *tones)


def test_window_that_is_not_the_files_fails(tmp_path, capsys):
    write_slopes(tmp_path)
    assert_fails(capsys, tmp_path, "time steps stray", "--window", "400e-9")


def test_equal_levels_fail(tmp_path, capsys):
    write_slopes(tmp_path)
    assert_fails(capsys, tmp_path, "not two distinct", "--levels", "-40", "-40")


def test_run_folder_from_environment(tmp_path, capsys, monkeypatch):
    write_slopes(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iip3.main([]) == 0
    assert "iip3_dbm = " in capsys.readouterr().out


# --------------------------------------------------------------------------
# Cubic in ngspice against its hand intercept
# --------------------------------------------------------------------------

def _parameter(text, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M)
    assert len(found) == 1, name
    return float(found[0])


def test_cubic_against_hand_intercept(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = CASES / "iip3_cubic.sp"
    shutil.copy(deck, tmp_path)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]

    code, captured, found = measure(capsys, tmp_path)
    assert code == 0, captured.err

    # The input is matched, so each tone reaches the cubic at half its EMF. The
    # hand IM3 leaves out gain compression, 0.03 dB at -40 dBm.
    text = deck.read_text()
    a1, a3 = _parameter(text, "a1"), _parameter(text, "a3")
    intercept = math.sqrt(4 / 3 * a1 / a3)
    hand_iip3 = 10 * math.log10(intercept ** 2 / (2 * iip3.REFERENCE) / 1e-3)
    tone = amplitude(iip3.LEVELS[0])
    hand_im3 = 20 * math.log10(3 / 4 * a3 * tone ** 2 / a1)
    assert hand_iip3 == pytest.approx(-10.0, abs=1e-6)
    assert hand_im3 == pytest.approx(-60.0, abs=1e-6)

    assert abs(found["iip3_dbm"] - hand_iip3) <= SIMULATED, found
    assert abs(found["im3_dbc_1"] - hand_im3) <= SIMULATED, found
