# ==========================================================================
# sparams.py  S-parameters and edge stability of the sp bench
# ==========================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy
import skrf

from brila.measure import wrdata

# --------------------------------------------------------------------------
# Bench conventions
# --------------------------------------------------------------------------

REFERENCE   = 50.0              # ohm, port source resistance and z0
EMF         = 1.0               # V, AC amplitude of the driven port
SWEEPS      = ("band", "wide")
VECTORS     = ("v(rfin)", "v(rfout)")
COLUMNS     = 5                 # frequency, then re and im of two vectors

BAND_LOW    = 2.40e9            # Hz
BAND_HIGH   = 2.48e9
WIDE_LOW    = 0.1e9
WIDE_HIGH   = 30e9

FIGURES     = ("s11_max_db", "s21_min_db", "s22_max_db", "s12_max_db", "mu_min")


class SparamsError(RuntimeError):
    """A bench output cannot be read, or a figure cannot be found."""


# --------------------------------------------------------------------------
# Reading the port files
# --------------------------------------------------------------------------

def port_file(folder: Path, sweep: str, port: int) -> Path:
    return Path(folder) / f"sp_{sweep}_port{port}.dat"


def touchstone_file(folder: Path, sweep: str) -> Path:
    return Path(folder) / f"sp_{sweep}.s2p"


def read_port(path: Path):
    """Header words and an (N, 5) array of one wrdata file, read strictly."""
    path = Path(path)
    lines = wrdata.read_lines(path, SparamsError)

    # Header
    # The names are checked, not only counted, so that a bench writing
    # v(rfout) before v(rfin) is refused instead of read with its ports swapped.
    header = [word.lower() for word in lines[0].split()]
    expected = ["frequency", *(name for name in VECTORS for _ in range(2))]
    if header != expected:
        raise SparamsError(
            f"{path}: header '{lines[0].strip()}' is not '{' '.join(expected)}' "
            "(set wr_singlescale and wr_vecnames before wrdata)")

    # Rows
    rows = wrdata.read_rows(path, lines, COLUMNS, SparamsError)
    if len(rows) < 2:
        raise SparamsError(f"{path}: {len(rows)} data lines, at least 2 expected")

    data = numpy.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise SparamsError(f"{path}: frequencies are not positive and rising")
    return header, data


def read_sweep(folder: Path, sweep: str) -> skrf.Network:
    """The 2-port network of one sweep, from its port-1 and port-2 drive files."""
    first_path, second_path = port_file(folder, sweep, 1), port_file(folder, sweep, 2)
    first_header, first = read_port(first_path)
    second_header, second = read_port(second_path)
    if first_header != second_header:
        raise SparamsError(
            f"{second_path}: header {' '.join(second_header)} differs from {first_path.name}'s "
            f"{' '.join(first_header)}")
    if first.shape != second.shape or not numpy.array_equal(first[:, 0], second[:, 0]):
        raise SparamsError(f"{first_path.name} and {second_path.name} are not at the same frequencies")

    # The driven port's source is EMF behind z0, so a = EMF / (2 sqrt z0) there and
    # a = 0 at the terminated port. Then b = (2 V - EMF) / (2 sqrt z0) at the driven
    # port and b = 2 V / (2 sqrt z0) at the other.
    def node(data, vector):
        return data[:, 1 + 2 * vector] + 1j * data[:, 2 + 2 * vector]

    s = numpy.empty((len(first), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * node(first, 0) / EMF - 1
    s[:, 1, 0] = 2 * node(first, 1) / EMF
    s[:, 0, 1] = 2 * node(second, 0) / EMF
    s[:, 1, 1] = 2 * node(second, 1) / EMF - 1

    frequency = skrf.Frequency.from_f(first[:, 0], unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=REFERENCE, name=f"sp_{sweep}")


def write_touchstone(network: skrf.Network, folder: Path, sweep: str) -> Path:
    path = touchstone_file(folder, sweep)
    network.write_touchstone(filename=path.stem, dir=str(path.parent))
    return path


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def band_figures(band: skrf.Network, low: float = BAND_LOW, high: float = BAND_HIGH) -> dict:
    """Greatest |S11|, |S22|, |S12| and least |S21| in dB over low to high.

    A magnitude of exactly zero gives -inf here; figures() refuses it.
    """
    frequency = band.f
    wrdata.check_covered(frequency, low, high, "band", SparamsError)
    inside = wrdata.inside(frequency, low, high)
    if not inside.any():
        raise SparamsError(f"band sweep has no point in {low:.6g} to {high:.6g} Hz")
    with numpy.errstate(divide="ignore"):
        decibels = 20 * numpy.log10(numpy.abs(band.s[inside]))
    return {
        "s11_max_db": float(decibels[:, 0, 0].max()),
        "s21_min_db": float(decibels[:, 1, 0].min()),
        "s22_max_db": float(decibels[:, 1, 1].max()),
        "s12_max_db": float(decibels[:, 0, 1].max()),
    }


def edge_stability(network: skrf.Network):
    """Edwards-Sinsky mu at each frequency of the network."""
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = numpy.abs(s22 - numpy.conj(s11) * delta) + numpy.abs(s12 * s21)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        return (1 - numpy.abs(s11) ** 2) / denominator


def least_stability(wide: skrf.Network, band: skrf.Network,
                    low: float = WIDE_LOW, high: float = WIDE_HIGH) -> float:
    """Least mu over low to high, on the wide and band sweeps together."""
    wrdata.check_covered(wide.f, low, high, "wide", SparamsError)
    frequency = numpy.concatenate([wide.f, band.f])
    mu = numpy.concatenate([edge_stability(wide), edge_stability(band)])
    inside = wrdata.inside(frequency, low, high)
    undefined = inside & ~numpy.isfinite(mu)
    if undefined.any():
        raise SparamsError(f"mu is undefined at {frequency[undefined][0]:.6g} Hz")
    return float(mu[inside].min())


def figures(folder: Path, band_low: float = BAND_LOW, band_high: float = BAND_HIGH,
            wide_low: float = WIDE_LOW, wide_high: float = WIDE_HIGH) -> dict:
    """Read both sweeps, write their Touchstone files and return the figures."""
    folder = Path(folder)

    # Old Touchstone files go first, and new ones are written only once every
    # figure is found, so that a failed run leaves none behind.
    for sweep in SWEEPS:
        touchstone_file(folder, sweep).unlink(missing_ok=True)
    band = read_sweep(folder, "band")
    wide = read_sweep(folder, "wide")

    found = band_figures(band, band_low, band_high)
    found["mu_min"] = least_stability(wide, band, wide_low, wide_high)

    # signoff reads only plain numbers, so an infinite dB value cannot be reported.
    for name, value in found.items():
        if not math.isfinite(value):
            raise SparamsError(f"{name} is {value}: a magnitude is exactly zero in the band")

    # Touchstone
    write_touchstone(band, folder, "band")
    write_touchstone(wide, folder, "wide")
    return found


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brila.measure.sparams")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run folder; default $SIGNOFF_DIR, else the current folder")
    options = parser.parse_args(arguments)

    folder = wrdata.run_folder(options.dir)
    try:
        found = figures(folder)
    except (SparamsError, OSError) as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
