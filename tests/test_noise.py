# ==========================================================================
# test_noise.py  noise figure of the noise bench
# ==========================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from brila.design.tfd import BOLTZMANN, KELVIN
from brila.measure import noise
from tolerance import assert_held

ROOT = Path(__file__).resolve().parents[1]
ATTENUATOR = ROOT / "tests" / "cases" / "noise_attenuator.sp"

LOSS_DB = 6.0                   # design loss of the pi attenuator
LOSS = 10 ** (LOSS_DB / 10)
OHMS = 50.0

# The brief's bar between nf_max_db and its hand value. A factor of 2 in F
# is 3 dB, and a source taken off at 290 K instead of 85 degC is 0.2 dB.
HAND_DB = 0.02

# inoise by hand, on resistor values typed to seven figures
DENSITY = 1e-4

# A figure read back from a file written here, at wrdata's nine figures
READ_BACK_DB = 1e-6

# Files written here stand for ngspice 45 output, so they take its k (CODATA
# 2014). The hand values above take the SI value from tfd.py.
NGSPICE_BOLTZMANN = 1.38064852e-23

BAND = [2.40e9 + 5e6 * step for step in range(17)]


@pytest.fixture(autouse=True)
def _clean_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def _run(arguments, capsys):
    code = noise.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def _figure(out):
    found = re.fullmatch(r"nf_max_db = (\S+)\n", out)
    assert found, out
    return float(found.group(1))


# --------------------------------------------------------------------------
# Attenuator on the bench, in ngspice
# --------------------------------------------------------------------------

def _simulate(folder: Path, celsius: float, noisy_load: bool = False) -> Path:
    """The attenuator bench at celsius, run with ngspice -b in folder."""
    program = shutil.which("ngspice")
    assert program is not None, "ngspice is not on PATH"
    lines = ATTENUATOR.read_text().splitlines()
    if noisy_load:
        loads = [number for number, line in enumerate(lines) if line.startswith("rload")]
        assert len(loads) == 1
        lines[loads[0]] = lines[loads[0]].replace(" noisy=0", "")
    lines.insert(1, f".temp {celsius}")
    folder.mkdir(parents=True)
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run([program, "-b", "-n", "bench.sp"], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert (folder / noise.DATA_FILE).is_file(), done.stdout[-2000:]
    return folder


def _attenuator_db(celsius):
    """F = 1 + (L - 1) T / 290 of a matched passive two-port at T."""
    return 10 * math.log10(1 + (LOSS - 1) * (celsius + KELVIN) / 290)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    work = tmp_path_factory.mktemp("attenuator")
    return {
        16.85: _simulate(work / "standard", 16.85),
        85.0:  _simulate(work / "hot", 85.0),
        -40.0: _simulate(work / "cold", -40.0),
    }


def test_attenuator_at_290_k_reads_its_loss(runs, capsys):
    code, out, _ = _run(["--dir", runs[16.85], "--temp", 16.85], capsys)
    assert code == 0
    assert abs(_figure(out) - LOSS_DB) <= HAND_DB


@pytest.mark.parametrize("celsius", [85.0, -40.0])
def test_attenuator_away_from_290_k(runs, capsys, celsius):
    code, out, _ = _run(["--dir", runs[celsius], "--temp", celsius], capsys)
    assert code == 0
    figure = _figure(out)
    assert abs(figure - _attenuator_db(celsius)) <= HAND_DB
    assert abs(figure - LOSS_DB) > 10 * HAND_DB


def test_attenuator_density_by_hand(runs):
    # Source and attenuator both at 85 degC: inoise^2 = 4 k T R_S L.
    frequency, density = noise.read_noise(runs[85.0] / noise.DATA_FILE)
    middle = list(frequency).index(2.44e9)
    hand = math.sqrt(4 * BOLTZMANN * (85.0 + KELVIN) * OHMS * LOSS)
    assert_held(density[middle], hand, DENSITY)


def test_noisy_load_is_counted(tmp_path, capsys):
    # The load's noise enters as a second stage with F - 1 = 1 and gain 1/L,
    # so F reads 2 L. This is why the bench gives rload noisy=0.
    folder = _simulate(tmp_path / "run", 16.85, noisy_load=True)
    code, out, _ = _run(["--dir", folder, "--temp", 16.85], capsys)
    assert code == 0
    assert abs(_figure(out) - 10 * math.log10(2 * LOSS)) <= HAND_DB


def test_module_runs_from_signoff_environment(runs):
    environment = dict(os.environ, SIGNOFF_DIR=str(runs[85.0]), SIGNOFF_TEMP="85")
    done = subprocess.run([sys.executable, "-m", "brila.measure.noise"], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    assert abs(_figure(done.stdout) - _attenuator_db(85.0)) <= HAND_DB


# --------------------------------------------------------------------------
# Noise files written here
# --------------------------------------------------------------------------

def _density(factor, celsius=27.0, ohms=OHMS):
    return math.sqrt(4 * NGSPICE_BOLTZMANN * ohms * ((celsius + KELVIN) + (factor - 1) * 290))


def _write(folder, points, celsius=27.0, ohms=OHMS, header="frequency       inoise_spectrum"):
    """noise.dat as wrdata prints it, from (frequency, F) pairs."""
    lines = [f" {header}"]
    lines += [f" {frequency:.8e}  {_density(factor, celsius, ohms):.8e} " for frequency, factor in points]
    (Path(folder) / noise.DATA_FILE).write_text("\n".join(lines) + "\n")


def _flat(factor=1.5, frequencies=BAND):
    return [(frequency, factor) for frequency in frequencies]


def _read_back(folder, capsys, celsius=27.0, *more):
    code, out, err = _run(["--dir", folder, "--temp", celsius, *more], capsys)
    assert code == 0, err
    return _figure(out)


def _db(factor):
    return 10 * math.log10(factor)


# --------------------------------------------------------------------------
# Band edges
# --------------------------------------------------------------------------

@pytest.mark.parametrize("outside", [2.399e9, 2.481e9])
def test_point_just_outside_the_band_is_left_out(tmp_path, capsys, outside):
    points = sorted(_flat() + [(outside, 10.0)])
    _write(tmp_path, points)
    assert abs(_read_back(tmp_path, capsys) - _db(1.5)) <= READ_BACK_DB


@pytest.mark.parametrize("edge", [2.400e9, 2.480e9])
def test_point_on_the_band_edge_counts(tmp_path, capsys, edge):
    points = [(frequency, 10.0 if frequency == edge else 1.5) for frequency in BAND]
    points = sorted(points + [(2.399e9, 1.5), (2.481e9, 1.5)])
    _write(tmp_path, points)
    assert abs(_read_back(tmp_path, capsys) - 10.0) <= READ_BACK_DB


@pytest.mark.parametrize("first, second", [(1.5, 2.0), (2.0, 1.5)])
def test_greatest_in_band_value_either_order(tmp_path, capsys, first, second):
    values = {2.42e9: first, 2.46e9: second}
    _write(tmp_path, [(frequency, values.get(frequency, 1.2)) for frequency in BAND])
    assert abs(_read_back(tmp_path, capsys) - _db(2.0)) <= READ_BACK_DB


# --------------------------------------------------------------------------
# Temperature, source resistance and folder
# --------------------------------------------------------------------------

def test_temperature_from_environment(tmp_path, capsys, monkeypatch):
    _write(tmp_path, _flat(), celsius=85.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    code, out, _ = _run(["--dir", tmp_path], capsys)
    assert code == 0
    assert abs(_figure(out) - _db(1.5)) <= READ_BACK_DB


def test_temperature_option_before_environment(tmp_path, capsys, monkeypatch):
    _write(tmp_path, _flat(), celsius=-40.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert abs(_read_back(tmp_path, capsys, -40.0) - _db(1.5)) <= READ_BACK_DB


def test_wrong_temperature_moves_the_figure(tmp_path, capsys):
    # Read at 27 degC, a file from an 85 degC run keeps 58 K of source noise.
    _write(tmp_path, _flat(), celsius=85.0)
    assert abs(_read_back(tmp_path, capsys, 27.0) - _db(1.5 + 58 / 290)) <= READ_BACK_DB


def test_source_resistance_option(tmp_path, capsys):
    _write(tmp_path, _flat(), ohms=75.0)
    assert abs(_read_back(tmp_path, capsys, 27.0, "--source-ohms", 75) - _db(1.5)) <= READ_BACK_DB


def test_folder_from_environment(tmp_path, capsys, monkeypatch):
    _write(tmp_path, _flat())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, _ = _run(["--temp", 27], capsys)
    assert code == 0
    assert abs(_figure(out) - _db(1.5)) <= READ_BACK_DB


def test_factor_just_above_the_floor_reads_zero(tmp_path, capsys):
    _write(tmp_path, _flat(1 - 2e-7))
    assert _read_back(tmp_path, capsys) == 0.0


# --------------------------------------------------------------------------
# Inputs that give no figure
# --------------------------------------------------------------------------

def _rows(text):
    def write(folder):
        (Path(folder) / noise.DATA_FILE).write_text(text)
    return write


def _header(header):
    return lambda folder: _write(folder, _flat(), header=header)


def _points(points):
    return lambda folder: _write(folder, points)


def _no_file(folder):
    pass


GOOD_ROW = " 2.44000000e+09  1.00000000e-09 \n"

BROKEN = {
    "missing file":          _no_file,
    "empty file":            _rows(""),
    "header only":           _rows(" frequency       inoise_spectrum\n"),
    "output vector":         _header("frequency       onoise_spectrum"),
    "no vector names":       _rows(GOOD_ROW * 3),
    "extra vector":          _header("frequency inoise_spectrum onoise_spectrum"),
    "non-numeric cell":      _rows(" frequency inoise_spectrum\n 2.40000000e+09  1.0e-09x \n"),
    "nan cell":              _rows(" frequency inoise_spectrum\n 2.40000000e+09  nan \n"),
    "infinite cell":         _rows(" frequency inoise_spectrum\n 2.40000000e+09  inf \n"),
    "negative density":      _rows(" frequency inoise_spectrum\n 2.40000000e+09  -2.0e-09 \n"
                                   " 2.48000000e+09  2.0e-09 \n"),
    "three columns":         _rows(" frequency inoise_spectrum\n 2.40000000e+09  2.0e-09  1.0 \n"
                                   " 2.48000000e+09  2.0e-09 \n"),
    "blank line":            _rows(" frequency inoise_spectrum\n 2.40000000e+09  2.0e-09 \n\n"
                                   " 2.48000000e+09  2.0e-09 \n"),
    "falling frequency":     _points(list(reversed(_flat()))),
    "stops short":           _points(_flat(frequencies=BAND[:-1])),
    "starts late":           _points(_flat(frequencies=BAND[1:])),
    "stops just short":      _points(_flat(frequencies=BAND[:-1] + [2.4799e9])),
    "starts just late":      _points(_flat(frequencies=[2.4001e9] + BAND[1:])),
    "factor below 1":        _points(_flat(1 - 2e-6)),
    "factor below 1 outside": _points(sorted(_flat() + [(2.399e9, 0.5)])),
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_file_gives_no_figure(tmp_path, capsys, name):
    BROKEN[name](tmp_path)
    code, out, err = _run(["--dir", tmp_path, "--temp", 27], capsys)
    assert code != 0
    assert out == ""
    assert err.startswith("noise: ")


@pytest.mark.parametrize("environment, arguments", [
    (None,          []),
    ("",            []),
    ("hot",         []),
    ("nan",         []),
    (None,          ["--temp", "-300"]),
    (None,          ["--temp", "inf"]),
    ("27",          ["--source-ohms", "0"]),
    ("27",          ["--source-ohms", "-50"]),
])
def test_bad_temperature_or_source_gives_no_figure(tmp_path, capsys, monkeypatch, environment, arguments):
    _write(tmp_path, _flat())
    if environment is not None:
        monkeypatch.setenv("SIGNOFF_TEMP", environment)
    code, out, err = _run(["--dir", tmp_path, *arguments], capsys)
    assert code != 0
    assert out == ""
    assert err.startswith("noise: ")


def test_unreadable_option_gives_no_figure(tmp_path, capsys):
    _write(tmp_path, _flat())
    with pytest.raises(SystemExit) as stop:
        noise.main(["--dir", str(tmp_path), "--temp", "27", "--source-ohms", "fifty"])
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""
