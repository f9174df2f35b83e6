# ==========================================================================
# iip3.py  input intercept from a coherent two-tone FFT
# ==========================================================================
import argparse
import math
import re
import sys
from pathlib import Path

import numpy

from brila.measure import wrdata

# --------------------------------------------------------------------------
# Bench conventions
# --------------------------------------------------------------------------

REFERENCE   = 50.0              # ohm, source and load
LEVELS      = (-40.0, -35.0)    # dBm available a tone, one file a level
TONES       = (2.435e9, 2.445e9)
WINDOW      = 200e-9            # s, saved part of each transient
HEADER      = ("time", "v(rfout)")

# wrdata prints nine significant digits, so a printed time near 300 ns may
# sit 0.5e-15 s off the grid and a step may be 1e-15 s off, 2e-4 of 5 ps.
STEP_SLACK  = 1e-3              # of the step

# A tone 1e-6 cycles off the window leaks 126 dB under itself into a bin
# two away, far under any IM3 worth reporting.
CYCLE_SLACK = 1e-6              # cycles in the window

FUNDAMENTAL_SLOPE = (0.9, 1.1)  # dB/dB between the levels
IM3_SLOPE         = (2.7, 3.3)

# IM3 must clear the greatest free bin by 30 dB. Leakage at that level moves
# IM3 by at most 0.27 dB and the intercept by half of that.
FLOOR_MARGIN = 30.0             # dB
FLOOR_REACH  = 10               # bins beyond the IM3 products

FIGURES     = ("iip3_dbm", "im3_dbc_1", "im3_dbc_2")

NUMBER      = re.compile(r"[+-]?\d*\.?(\d*)(?:[eE]([+-]?\d+))?")


class Iip3Error(RuntimeError):
    """A bench output cannot be read, or the intercept cannot be decided."""


# --------------------------------------------------------------------------
# Reading the level files
# --------------------------------------------------------------------------

def level_file(folder: Path, index: int) -> Path:
    return Path(folder) / f"iip3_{index}.dat"


def read_wave(path: Path, window: float = WINDOW):
    """The output samples of one window period, and their print resolution.

    A trailing row one window after the first is the periodic repeat of the
    first and is dropped.
    """
    path = Path(path)
    lines = wrdata.read_lines(path, Iip3Error)

    # Header
    if tuple(lines[0].split()) != HEADER:
        raise Iip3Error(
            f"{path}: header '{lines[0].strip()}' is not '{' '.join(HEADER)}' "
            "(set wr_singlescale and wr_vecnames before wrdata)")

    # Rows, and the coarsest printed digit of the output
    rows = wrdata.read_rows(path, lines, len(HEADER), Iip3Error)
    resolution = 0.0
    for number, line in enumerate(lines[1:], start=2):
        printed = NUMBER.fullmatch(line.split()[1])
        if printed is None:
            raise Iip3Error(f"{path}: line {number} holds a non-numeric cell: '{line.strip()}'")
        decimals, exponent = printed.groups()
        resolution = max(resolution, 10.0 ** (int(exponent or 0) - len(decimals)))
    if len(rows) < 3:
        raise Iip3Error(f"{path}: {len(rows)} data lines, too few for a window")
    data = numpy.array(rows)
    time, samples = data[:, 0], data[:, 1]

    # Grid
    span = time[-1] - time[0]
    if span <= 0:
        raise Iip3Error(f"{path}: time does not rise")
    if abs(span - window) <= 0.5 * span / (len(time) - 1):
        time, samples = time[:-1], samples[:-1]
    count = len(time)
    step = window / count
    deviation = numpy.abs(numpy.diff(time) - step).max()
    if deviation > STEP_SLACK * step:
        raise Iip3Error(
            f"{path}: time steps stray {deviation:.3g} s from {step:.6g} s, the window "
            f"{window:.6g} s over {count} points (linearize before wrdata)")

    # Steps within the slack may still add up to a window a step too long.
    excess = time[-1] - time[0] - (count - 1) * step
    if abs(excess) > STEP_SLACK * step:
        raise Iip3Error(
            f"{path}: {count} points at {step:.6g} s span {excess:+.3g} s more than the "
            f"window of {window:.6g} s, less one step")
    return samples, resolution


# --------------------------------------------------------------------------
# Spectrum
# --------------------------------------------------------------------------

def tone_bins(tones, window: float = WINDOW):
    """FFT bins of the two tones, each a whole number of cycles in the window."""
    bins = []
    for tone in tones:
        cycles = tone * window
        whole = round(cycles)
        if whole < 1 or abs(cycles - whole) > CYCLE_SLACK:
            raise Iip3Error(
                f"tone {tone:.9g} Hz runs {cycles:.9g} cycles in {window:.6g} s, "
                "not a whole number, so the window is not coherent")
        bins.append(int(whole))
    low, high = sorted(bins)
    if low == high:
        raise Iip3Error(f"both tones fall on bin {low}")
    if 2 * low - high < 1:
        raise Iip3Error(f"the lower IM3 product of bins {low} and {high} lies at or below zero")
    return low, high


def power_dbm(samples):
    """Power of each bin's sine into the reference load, in dBm."""
    spectrum = numpy.fft.rfft(samples)
    amplitude = 2 * numpy.abs(spectrum) / len(samples)
    with numpy.errstate(divide="ignore"):
        return 10 * numpy.log10(amplitude ** 2 / (2 * REFERENCE) / 1e-3)


def floor_bins(low: int, high: int, last: int):
    """Bins near the tones that no product of the form m f1 + n f2, m + n = 1, reaches."""
    spacing = high - low
    first = max(1, 2 * low - high - FLOOR_REACH)
    final = min(last, 2 * high - low + FLOOR_REACH)
    return [k for k in range(first, final + 1) if (k - low) % spacing]


def level_powers(samples, low: int, high: int, resolution: float = 0.0) -> dict:
    """Mean fundamental and greater IM3 of one level in dBm, each clear of the floor."""
    power = power_dbm(samples)
    last = len(power) - 2
    if 2 * high - low > last:
        raise Iip3Error(
            f"the upper IM3 product on bin {2 * high - low} lies past the last bin {last}, "
            "the time step is too coarse")
    free = floor_bins(low, high, last)
    if not free:
        raise Iip3Error(f"no bin near tones on bins {low} and {high} is free of products for the floor")

    # Rounding to the printed digits follows the signal, so it lands on the
    # product bins and misses the free ones. It sums to at most one printed
    # step in amplitude, which is taken as a second floor.
    printed = 10 * math.log10(resolution ** 2 / (2 * REFERENCE) / 1e-3) if resolution > 0 else -math.inf
    floor = max(power[free].max(), printed)

    fundamental = (power[low] + power[high]) / 2
    im3 = max(power[2 * low - high], power[2 * high - low])
    for name, value in (("fundamental", min(power[low], power[high])), ("IM3", im3)):
        if not (math.isfinite(value) and value >= floor + FLOOR_MARGIN):
            raise Iip3Error(
                f"{name} at {value:.4g} dBm does not clear the floor at {floor:.4g} dBm "
                f"by {FLOOR_MARGIN:g} dB, so the intercept is undecided")
    return {"fundamental": float(fundamental), "im3": float(im3)}


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def _slope(name, first, second, run, limits):
    slope = (second - first) / run
    low, high = limits
    if not low <= slope <= high:
        raise Iip3Error(f"{name} rises {slope:.4g} dB/dB between the levels, not {low:g} to {high:g}")


def figures(folder: Path, levels=LEVELS, tones=TONES, window: float = WINDOW) -> dict:
    """Least intercept of the two levels, and IM3 in dBc at each."""
    folder = Path(folder)
    if len(levels) != 2 or levels[0] == levels[1]:
        raise Iip3Error(f"levels {list(levels)} are not two distinct powers")
    low, high = tone_bins(tones, window)

    measured = []
    for index, level in enumerate(levels, start=1):
        samples, resolution = read_wave(level_file(folder, index), window)
        measured.append(level_powers(samples, low, high, resolution))
    first, second = measured

    # Slopes
    run = levels[1] - levels[0]
    _slope("fundamental", first["fundamental"], second["fundamental"], run, FUNDAMENTAL_SLOPE)
    _slope("greater IM3", first["im3"], second["im3"], run, IM3_SLOPE)

    # Intercepts
    intercepts = [level + (powers["fundamental"] - powers["im3"]) / 2
                  for level, powers in zip(levels, measured)]
    found = {"iip3_dbm": min(intercepts)}
    for index, powers in enumerate(measured, start=1):
        found[f"im3_dbc_{index}"] = powers["im3"] - powers["fundamental"]
    return found


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brila.measure.iip3")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run folder; default $SIGNOFF_DIR, else the current folder")
    parser.add_argument("--levels", type=float, nargs=2, default=list(LEVELS),
                        help="available power a tone of iip3_1.dat and iip3_2.dat, dBm")
    parser.add_argument("--tones", type=float, nargs=2, default=list(TONES), help="Hz")
    parser.add_argument("--window", type=float, default=WINDOW, help="saved length, s")
    options = parser.parse_args(arguments)

    folder = wrdata.run_folder(options.dir)
    try:
        found = figures(folder, options.levels, options.tones, options.window)
    except Iip3Error as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
