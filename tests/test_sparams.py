# ==========================================================================
# test_sparams.py  S-parameter reader against ngspice and hand values
# ==========================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
import skrf

from brila.measure import sparams
from tolerance import assert_held, within

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")

# Both ngspice analyses print nine significant digits and agree to about
# 1e-9, far inside the smallest |S| of the test two-port (0.03), so a
# factor of 2 or a swapped port shows by orders of magnitude.
S_ABSOLUTE   = 1e-6
DB_ABSOLUTE  = 1e-5             # dB
MU_RELATIVE  = 1e-6

# The synthetic port voltages print exactly in nine figures, so this
# absorbs only float rounding.
HAND_DB      = 1e-6             # dB

PAIRS   = {"s11": (0, 0), "s21": (1, 0), "s12": (0, 1), "s22": (1, 1)}
FIGURE  = {"s11": "s11_max_db", "s21": "s21_min_db", "s22": "s22_max_db", "s12": "s12_max_db"}
HEADER  = ("frequency", "v(rfin)", "v(rfin)", "v(rfout)", "v(rfout)")

# Synthetic sweeps, 1 MHz and 100 MHz steps
BAND    = numpy.arange(2390, 2491) * 1e6
WIDE    = numpy.arange(1, 301) * 1e8

# Synthetic two-port, the same at every frequency
PLAIN   = {"s11": 0.1, "s21": 3.0, "s12": 0.05, "s22": 0.2}

# Hand values of PLAIN. The dB figures are 20 log10 of 0.1, 3, 0.2 and 0.05.
# For mu, delta = 0.1 * 0.2 - 0.05 * 3 = -0.13, |S22 - delta S11*| = 0.213
# and |S12 S21| = 0.15, so mu = (1 - 0.01) / 0.363 = 30 / 11.
PLAIN_FIGURES = {
    "s11_max_db": -20.0,
    "s21_min_db":   9.5424250944,
    "s22_max_db": -13.9794000867,
    "s12_max_db": -26.0205999133,
    "mu_min":      30 / 11,
}


# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

def hand_mu(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * numpy.conj(s11)) + abs(s12 * s21))


def run_ngspice(deck: Path, folder: Path) -> None:
    program = shutil.which("ngspice")
    assert program is not None, "ngspice is not on PATH"
    done = subprocess.run([program, "-b", "-n", str(deck)], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    complaints = [line for line in log.splitlines() if re.match(r"\s*(error|warning)", line, re.I)]
    assert not complaints, complaints


def reference(folder: Path, sweep: str):
    """Frequencies and S-parameters of ngspice's own sp analysis."""
    path = folder / f"sp_check_{sweep}.dat"
    words = path.read_text().split("\n", 1)[0].lower().split()
    assert words == ["frequency", "s_1_1", "s_1_1", "s_2_1", "s_2_1",
                     "s_1_2", "s_1_2", "s_2_2", "s_2_2"], words
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    values = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
              for index, name in enumerate(("s11", "s21", "s12", "s22"))}
    return data[:, 0], values


def printed(text: str) -> dict:
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    assert list(found) == list(sparams.FIGURES)
    return found


def measure(folder: Path, capsys) -> dict:
    code = sparams.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    return printed(captured.out)


def assert_refused(folder: Path, capsys) -> None:
    code = sparams.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert captured.err.startswith("sparams: ")
    assert not list(folder.glob("*.s2p"))


# Synthetic bench files

def plain(frequency) -> numpy.ndarray:
    s = numpy.empty((len(frequency), 2, 2), dtype=complex)
    for name, (row, column) in PAIRS.items():
        s[:, row, column] = PLAIN[name]
    return s


def write_sweep(folder: Path, sweep: str, frequency, s) -> None:
    """Both port files of one sweep, laid out as ngspice's wrdata writes them."""
    emf = sparams.EMF
    drives = {
        1: ((1 + s[:, 0, 0]) * emf / 2, s[:, 1, 0] * emf / 2),
        2: (s[:, 0, 1] * emf / 2, (1 + s[:, 1, 1]) * emf / 2),
    }
    for port, (rfin, rfout) in drives.items():
        lines = ["".join(f" {word:<15}" for word in HEADER)]
        for point, first, second in zip(frequency, rfin, rfout):
            cells = (point, first.real, first.imag, second.real, second.imag)
            lines.append("".join(f" {value: .8e}" for value in cells) + " ")
        sparams.port_file(folder, sweep, port).write_text("\n".join(lines) + "\n")


def write_bench(folder: Path, band=BAND, band_s=None, wide=WIDE, wide_s=None) -> None:
    write_sweep(folder, "band", band, plain(band) if band_s is None else band_s)
    write_sweep(folder, "wide", wide, plain(wide) if wide_s is None else wide_s)


def edit_line(path: Path, number: int, change) -> None:
    """Replace line `number` (0 is the header) by change(line), or drop it for None."""
    lines = path.read_text().split("\n")
    replaced = change(lines[number])
    lines[number:number + 1] = [] if replaced is None else [replaced]
    path.write_text("\n".join(lines))


def at(frequency, value) -> int:
    return int(numpy.flatnonzero(frequency == value)[0])


# --------------------------------------------------------------------------
# Cross-check against ngspice's sp analysis
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sparams")
    run_ngspice(CASES / "sparams_ports.sp", folder)
    run_ngspice(CASES / "sparams_sp.sp", folder)
    return folder


@pytest.mark.parametrize("sweep", sparams.SWEEPS)
def test_two_port_shows_a_swap_or_a_factor_of_two(simulated, sweep):
    _, values = reference(simulated, sweep)
    assert numpy.abs(values["s11"] - values["s22"]).min() > 0.05
    assert numpy.abs(values["s21"] - values["s12"]).min() > 0.05
    for name in PAIRS:
        assert numpy.abs(values[name]).min() > 0.02, name


@pytest.mark.parametrize("sweep", sparams.SWEEPS)
def test_port_runs_match_sp_analysis(simulated, sweep):
    network = sparams.read_sweep(simulated, sweep)
    frequency, values = reference(simulated, sweep)
    assert numpy.array_equal(network.f, frequency)
    for name, (row, column) in PAIRS.items():
        error = numpy.abs(network.s[:, row, column] - values[name]).max()
        assert error <= S_ABSOLUTE, (name, error)


def test_figures_match_sp_analysis(simulated, capsys):
    found = measure(simulated, capsys)
    band_frequency, band = reference(simulated, "band")
    _, wide = reference(simulated, "wide")
    assert band_frequency[0] == sparams.BAND_LOW and band_frequency[-1] == sparams.BAND_HIGH

    decibels = {name: 20 * numpy.log10(numpy.abs(band[name])) for name in PAIRS}
    assert abs(found["s11_max_db"] - decibels["s11"].max()) <= DB_ABSOLUTE
    assert abs(found["s21_min_db"] - decibels["s21"].min()) <= DB_ABSOLUTE
    assert abs(found["s22_max_db"] - decibels["s22"].max()) <= DB_ABSOLUTE
    assert abs(found["s12_max_db"] - decibels["s12"].max()) <= DB_ABSOLUTE

    mu = numpy.concatenate([hand_mu(**wide), hand_mu(**band)])
    assert_held(found["mu_min"], mu.min(), MU_RELATIVE)


def test_mu_at_band_centre_by_hand(simulated):
    frequency, values = reference(simulated, "band")
    index = at(frequency, 2.44e9)
    s11, s21, s12, s22 = (complex(values[name][index]) for name in ("s11", "s21", "s12", "s22"))

    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))
    mu_output_side = (1 - abs(s22) ** 2) / (abs(s11 - delta * s22.conjugate()) + abs(s12 * s21))

    found = sparams.edge_stability(sparams.read_sweep(simulated, "band"))[index]
    assert_held(found, mu, MU_RELATIVE)
    assert not within(found, mu_output_side, 0.1)


def test_touchstone_holds_the_same_values(simulated, capsys):
    measure(simulated, capsys)
    for sweep in sparams.SWEEPS:
        frequency, values = reference(simulated, sweep)
        network = skrf.Network(str(sparams.touchstone_file(simulated, sweep)))
        assert network.nports == 2
        assert numpy.array_equal(network.f, frequency)
        assert numpy.all(network.z0 == sparams.REFERENCE)
        assert numpy.array_equal(network.s, sparams.read_sweep(simulated, sweep).s)
        for name, (row, column) in PAIRS.items():
            assert numpy.abs(network.s[:, row, column] - values[name]).max() <= S_ABSOLUTE, name


def test_module_entry_on_the_simulated_folder(simulated, capsys):
    expected = measure(simulated, capsys)
    done = subprocess.run([sys.executable, "-m", "brila.measure.sparams", "--dir", str(simulated)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == expected


def test_module_entry_fails_without_stdout(tmp_path):
    done = subprocess.run([sys.executable, "-m", "brila.measure.sparams", "--dir", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "missing" in done.stderr


# --------------------------------------------------------------------------
# Synthetic figures against hand values
# --------------------------------------------------------------------------

def test_plain_figures_by_hand(tmp_path, capsys):
    write_bench(tmp_path)
    found = measure(tmp_path, capsys)
    for name in sparams.FIGURES[:4]:
        assert abs(found[name] - PLAIN_FIGURES[name]) <= HAND_DB, name
    assert_held(found["mu_min"], PLAIN_FIGURES["mu_min"], MU_RELATIVE)


BAD = {"s11": 0.9, "s21": 0.5, "s22": 0.9, "s12": 0.5}

BAND_EDGES = [
    (2.399e9, False),
    (2.400e9, True),
    (2.480e9, True),
    (2.481e9, False),
]


@pytest.mark.parametrize("name", list(BAD))
@pytest.mark.parametrize("frequency, counted", BAND_EDGES)
def test_band_edges(tmp_path, capsys, name, frequency, counted):
    s = plain(BAND)
    row, column = PAIRS[name]
    s[at(BAND, frequency), row, column] = BAD[name]
    write_bench(tmp_path, band_s=s)
    expected = 20 * math.log10(BAD[name] if counted else PLAIN[name])
    assert abs(measure(tmp_path, capsys)[FIGURE[name]] - expected) <= HAND_DB


# EDGE_SLACK counts a point 10 Hz outside a band edge, and not one 30 Hz outside.
ROUNDED_EDGES = [
    (2.39999997e9, False),
    (2.39999999e9, True),
    (2.48000001e9, True),
    (2.48000003e9, False),
]


@pytest.mark.parametrize("frequency, counted", ROUNDED_EDGES)
def test_band_edges_within_print_rounding(tmp_path, capsys, frequency, counted):
    band = numpy.sort(numpy.append(BAND, frequency))
    s = plain(band)
    s[at(band, frequency), 0, 0] = BAD["s11"]
    write_bench(tmp_path, band=band, band_s=s)
    expected = 20 * math.log10(BAD["s11"] if counted else PLAIN["s11"])
    assert abs(measure(tmp_path, capsys)["s11_max_db"] - expected) <= HAND_DB


WIDE_PAST = numpy.concatenate([[0.09e9], WIDE, [30.01e9]])

WIDE_EDGES = [
    (0.09e9,  False),
    (0.10e9,  True),
    (30.00e9, True),
    (30.01e9, False),
]


@pytest.mark.parametrize("frequency, counted", WIDE_EDGES)
def test_stability_edges(tmp_path, capsys, frequency, counted):
    s = plain(WIDE_PAST)
    s[at(WIDE_PAST, frequency), 1, 0] = 30.0
    write_bench(tmp_path, wide=WIDE_PAST, wide_s=s)
    unstable = hand_mu(PLAIN["s11"], 30.0, PLAIN["s12"], PLAIN["s22"])
    assert unstable < 1
    expected = unstable if counted else PLAIN_FIGURES["mu_min"]
    assert_held(measure(tmp_path, capsys)["mu_min"], expected, MU_RELATIVE)


# Two in-band points, worse second
WORST = {"s11": (0.3, 0.5), "s21": (2.0, 1.5), "s22": (0.3, 0.5), "s12": (0.10, 0.15)}


@pytest.mark.parametrize("name", list(WORST))
@pytest.mark.parametrize("order", [1, -1])
def test_worst_band_point_in_both_orders(tmp_path, capsys, name, order):
    s = plain(BAND)
    row, column = PAIRS[name]
    for frequency, value in zip((2.42e9, 2.46e9), WORST[name][::order]):
        s[at(BAND, frequency), row, column] = value
    write_bench(tmp_path, band_s=s)
    expected = 20 * math.log10(WORST[name][1])
    assert abs(measure(tmp_path, capsys)[FIGURE[name]] - expected) <= HAND_DB


@pytest.mark.parametrize("order", [1, -1])
def test_least_mu_in_both_orders(tmp_path, capsys, order):
    s = plain(WIDE)
    for frequency, gain in zip((5e9, 20e9), (10.0, 20.0)[::order]):
        s[at(WIDE, frequency), 1, 0] = gain
    write_bench(tmp_path, wide_s=s)
    least = hand_mu(PLAIN["s11"], 20.0, PLAIN["s12"], PLAIN["s22"])
    assert least < hand_mu(PLAIN["s11"], 10.0, PLAIN["s12"], PLAIN["s22"])
    assert_held(measure(tmp_path, capsys)["mu_min"], least, MU_RELATIVE)


# --------------------------------------------------------------------------
# Sweep coverage
# --------------------------------------------------------------------------

# EDGE_SLACK allows 24 Hz at 2.4 GHz for the nine printed figures.
BAND_SPANS = [
    (2.400e9,       2.480e9,       True),
    (2.40000001e9,  2.47999999e9,  True),
    (2.40000003e9,  2.480e9,       False),
    (2.400e9,       2.47999997e9,  False),
    (2.401e9,       2.480e9,       False),
    (2.400e9,       2.479e9,       False),
]


@pytest.mark.parametrize("low, high, covered", BAND_SPANS)
def test_band_coverage(tmp_path, capsys, low, high, covered):
    band = numpy.concatenate([[low], numpy.arange(2402, 2479) * 1e6, [high]])
    write_bench(tmp_path, band=band)
    if covered:
        measure(tmp_path, capsys)
    else:
        assert_refused(tmp_path, capsys)


WIDE_SPANS = [
    (0.1e9,  30e9,   True),
    (0.2e9,  30e9,   False),
    (0.1e9,  29.9e9, False),
]


@pytest.mark.parametrize("low, high, covered", WIDE_SPANS)
def test_wide_coverage(tmp_path, capsys, low, high, covered):
    wide = WIDE[(WIDE >= low) & (WIDE <= high)]
    write_bench(tmp_path, wide=wide)
    if covered:
        measure(tmp_path, capsys)
    else:
        assert_refused(tmp_path, capsys)


# --------------------------------------------------------------------------
# Inputs that must fail
# --------------------------------------------------------------------------

PORT_FILES = ["sp_band_port1.dat", "sp_band_port2.dat", "sp_wide_port1.dat", "sp_wide_port2.dat"]


@pytest.mark.parametrize("name", PORT_FILES)
def test_missing_port_file(tmp_path, capsys, name):
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    assert_refused(tmp_path, capsys)


GARBLED_HEADERS = {
    "no names":          None,
    "frequency twice":   " frequency v(rfin) v(rfin) frequency v(rfout) v(rfout)",
    "ports swapped":     " frequency v(rfout) v(rfout) v(rfin) v(rfin)",
    "one vector":        " frequency v(rfin) v(rfin)",
    "other node":        " frequency v(in) v(in) v(rfout) v(rfout)",
    "no frequency":      " time v(rfin) v(rfin) v(rfout) v(rfout)",
}


# One file alone, or both files of a sweep alike as a bench fault would write them
GARBLED_FILES = {
    "band port 1":  ["sp_band_port1.dat"],
    "wide port 2":  ["sp_wide_port2.dat"],
    "band both":    ["sp_band_port1.dat", "sp_band_port2.dat"],
    "wide both":    ["sp_wide_port1.dat", "sp_wide_port2.dat"],
}


@pytest.mark.parametrize("files", list(GARBLED_FILES))
@pytest.mark.parametrize("header", list(GARBLED_HEADERS))
def test_garbled_header(tmp_path, capsys, files, header):
    write_bench(tmp_path)
    for name in GARBLED_FILES[files]:
        edit_line(tmp_path / name, 0, lambda line: GARBLED_HEADERS[header])
    assert_refused(tmp_path, capsys)


def test_empty_port_file(tmp_path, capsys):
    write_bench(tmp_path)
    (tmp_path / "sp_wide_port1.dat").write_text("")
    assert_refused(tmp_path, capsys)


@pytest.mark.parametrize("cell", ["abc", "1.2.3", "0.5j", "nan", "inf", "-inf"])
def test_non_numeric_cell(tmp_path, capsys, cell):
    write_bench(tmp_path)

    def garble(line):
        cells = line.split()
        cells[2] = cell
        return " ".join(cells)
    edit_line(tmp_path / "sp_band_port2.dat", 10, garble)
    assert_refused(tmp_path, capsys)


ROW_FAULTS = {
    "short row":        lambda line: " ".join(line.split()[:-1]),
    "long row":         lambda line: line + " 0.00000000e+00",
    "blank line":       lambda line: "",
    "row dropped":      lambda line: None,
    "log line":         lambda line: line + "\nNote: Simulation executed from .control section",
    "repeated row":     lambda line: line + "\n" + line,
}


@pytest.mark.parametrize("fault", list(ROW_FAULTS))
def test_row_faults(tmp_path, capsys, fault):
    write_bench(tmp_path)
    edit_line(tmp_path / "sp_wide_port1.dat", 20, ROW_FAULTS[fault])
    assert_refused(tmp_path, capsys)


def test_single_row(tmp_path, capsys):
    write_bench(tmp_path, band=numpy.array([2.44e9]))
    assert_refused(tmp_path, capsys)


MISMATCHES = {
    "shifted point":    lambda line: line.replace("2.43000000e+09", "2.43000100e+09"),
    "last point gone":  lambda line: None,
}


@pytest.mark.parametrize("mismatch", list(MISMATCHES))
def test_port_files_at_other_frequencies(tmp_path, capsys, mismatch):
    write_bench(tmp_path)
    number = {"shifted point": 41, "last point gone": len(BAND)}[mismatch]
    path = tmp_path / "sp_band_port2.dat"
    edit_line(path, number, MISMATCHES[mismatch])
    assert path.read_text() != sparams.port_file(tmp_path, "band", 1).read_text()
    assert_refused(tmp_path, capsys)


def test_zero_transmission_in_band(tmp_path, capsys):
    s = plain(BAND)
    s[at(BAND, 2.44e9), 1, 0] = 0
    write_bench(tmp_path, band_s=s)
    assert_refused(tmp_path, capsys)


def test_undefined_mu(tmp_path, capsys):
    s = plain(WIDE)
    s[at(WIDE, 10e9), 0, 1] = 0
    s[at(WIDE, 10e9), 1, 1] = 0
    write_bench(tmp_path, wide_s=s)
    assert_refused(tmp_path, capsys)


def test_failed_run_removes_old_touchstone(tmp_path, capsys):
    write_bench(tmp_path)
    measure(tmp_path, capsys)
    assert len(list(tmp_path.glob("*.s2p"))) == 2
    sparams.port_file(tmp_path, "wide", 2).unlink()
    assert_refused(tmp_path, capsys)


# --------------------------------------------------------------------------
# Run folder
# --------------------------------------------------------------------------

def test_folder_from_signoff_dir(tmp_path, capsys, monkeypatch):
    run, other = tmp_path / "run", tmp_path / "other"
    run.mkdir()
    other.mkdir()
    write_bench(run)
    monkeypatch.chdir(other)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert sparams.main([]) == 0
    assert printed(capsys.readouterr().out) == pytest.approx(PLAIN_FIGURES, abs=HAND_DB)


def test_signoff_dir_before_current_folder(tmp_path, capsys, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    write_bench(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(empty))
    assert sparams.main([]) != 0
    assert capsys.readouterr().out == ""
    assert not list(tmp_path.glob("*.s2p"))


def test_current_folder_without_signoff_dir(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sparams.main([]) == 0
    assert printed(capsys.readouterr().out) == pytest.approx(PLAIN_FIGURES, abs=HAND_DB)
