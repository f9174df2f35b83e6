# ==========================================================================
# noise.py  in-band noise figure of the noise bench
# ==========================================================================
import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from brila.measure import wrdata

# --------------------------------------------------------------------------
# Bench conventions
# --------------------------------------------------------------------------

DATA_FILE   = "noise.dat"
HEADER      = ("frequency", "inoise_spectrum")
SOURCE_OHMS = 50.0              # ohm, rsrc in series with vsrc

BAND_LOW    = 2.40e9            # Hz
BAND_HIGH   = 2.48e9

STANDARD    = 290.0             # K, source temperature of the noise figure
KELVIN      = 273.15

# ngspice 45 computes thermal noise with k = 1.38064852e-23 (CODATA 2014).
# The source's own noise is taken off with the same value, so that a
# noiseless two-port reads F = 1 to the printed precision.
BOLTZMANN   = 1.38064852e-23    # J/K

# F below 1 by no more than this is print rounding and reads as F = 1.
# Anything lower is a broken noise model, not a quiet amplifier.
FLOOR_SLACK = 1e-6

FIGURES     = ("nf_max_db",)


class NoiseError(RuntimeError):
    """The noise bench output cannot be read, or the figure cannot be found."""


# --------------------------------------------------------------------------
# Reading the noise file
# --------------------------------------------------------------------------

def read_noise(path: Path):
    """Frequency and input-referred noise density of one wrdata file, read strictly."""
    path = Path(path)
    lines = wrdata.read_lines(path, NoiseError)

    # Header
    header = tuple(lines[0].split())
    if header != HEADER:
        raise NoiseError(
            f"{path}: header '{lines[0].strip()}' is not '{' '.join(HEADER)}' "
            "(set wr_singlescale and wr_vecnames before wrdata, in the noise1 plot)")

    # Rows
    rows = wrdata.read_rows(path, lines, len(HEADER), NoiseError)
    for number, values in enumerate(rows, start=2):
        if values[1] < 0:
            raise NoiseError(f"{path}: line {number} holds a negative noise density: '{lines[number - 1].strip()}'")
    if not rows:
        raise NoiseError(f"{path}: no data lines")

    data = numpy.array(rows)
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies are not positive and rising")
    return frequency, density


# --------------------------------------------------------------------------
# Noise factor
# --------------------------------------------------------------------------

def noise_factor(density, celsius: float, source_ohms: float = SOURCE_OHMS):
    """Noise factor against a 290 K source, from inoise of a bench at celsius.

    inoise holds the source resistor's own noise at the circuit temperature.
    That part is replaced by the noise of the same resistor at 290 K.
    """
    kelvin = celsius + KELVIN
    squared = numpy.asarray(density, dtype=float) ** 2
    return 1 + (squared - 4 * BOLTZMANN * kelvin * source_ohms) / (4 * BOLTZMANN * STANDARD * source_ohms)


def greatest_figure(frequency, factor, low: float = BAND_LOW, high: float = BAND_HIGH) -> float:
    """Greatest 10 log10 F over low to high, in dB."""
    frequency = numpy.asarray(frequency, dtype=float)
    factor = numpy.asarray(factor, dtype=float)

    # Coverage
    wrdata.check_covered(frequency, low, high, "noise", NoiseError)
    inside = wrdata.inside(frequency, low, high)
    if not inside.any():
        raise NoiseError(f"noise sweep has no point in {low:.6g} to {high:.6g} Hz")

    # Floor, over the whole sweep
    below = factor < 1 - FLOOR_SLACK
    if below.any():
        first = numpy.flatnonzero(below)[0]
        raise NoiseError(
            f"noise factor {factor[first]:.9g} at {frequency[first]:.6g} Hz is below 1 "
            "(source temperature or source resistance wrong, or a device with negative noise)")

    greatest = max(float(factor[inside].max()), 1.0)
    return 10 * math.log10(greatest)


def figures(folder: Path, celsius: float, source_ohms: float = SOURCE_OHMS,
            low: float = BAND_LOW, high: float = BAND_HIGH) -> dict:
    """Read the noise file of one run and return nf_max_db."""
    if not (math.isfinite(celsius) and celsius + KELVIN > 0):
        raise NoiseError(f"circuit temperature {celsius!r} degC is not a temperature")
    if not (math.isfinite(source_ohms) and source_ohms > 0):
        raise NoiseError(f"source resistance {source_ohms!r} ohm is not positive")
    frequency, density = read_noise(Path(folder) / DATA_FILE)
    factor = noise_factor(density, celsius, source_ohms)
    return {"nf_max_db": greatest_figure(frequency, factor, low, high)}


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def circuit_temperature(given: str | None) -> float:
    """The corner's temperature in degC, from --temp or else $SIGNOFF_TEMP."""
    text, origin = given, "--temp"
    if text is None:
        text, origin = os.environ.get("SIGNOFF_TEMP"), "SIGNOFF_TEMP"
    if text is None or not text.strip():
        raise NoiseError("circuit temperature unknown: give --temp DEGC or set SIGNOFF_TEMP")
    try:
        return float(text)
    except ValueError:
        raise NoiseError(f"{origin} '{text}' is not a number of degC") from None


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brila.measure.noise")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run folder; default $SIGNOFF_DIR, else the current folder")
    parser.add_argument("--temp", default=None, metavar="DEGC",
                        help="circuit temperature of the bench; default $SIGNOFF_TEMP")
    parser.add_argument("--source-ohms", type=float, default=SOURCE_OHMS,
                        help=f"source resistance rsrc; default {SOURCE_OHMS:g}")
    options = parser.parse_args(arguments)

    folder = wrdata.run_folder(options.dir)
    try:
        celsius = circuit_temperature(options.temp)
        found = figures(folder, celsius, options.source_ohms)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
