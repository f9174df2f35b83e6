# ==========================================================================
# settle.py  supply-current settling and collector-emitter peak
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

TIME        = "time"
CURRENT     = "idd"             # supply current, mA, positive into the circuit
VOLTAGE     = re.compile(r"vce_\w+$")

TOLERANCE   = 0.01              # settling band, fraction of the final current
UNDECIDED   = 0.9               # fraction of a segment after which idd must stay in the band

FIGURES     = ("settle_us", "vce_peak_v", "idd_ma")


class SettleError(RuntimeError):
    """A transient file cannot be read, or a figure cannot be decided."""


# --------------------------------------------------------------------------
# Reading the transient file
# --------------------------------------------------------------------------

def _number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_transient(path: Path):
    """Column names and an (N, columns) array of one wrdata file, read strictly."""
    path = Path(path)
    lines = wrdata.read_lines(path, SettleError)

    # Header
    names = lines[0].split()
    if not names or _number(names[0]):
        raise SettleError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if names[0].lower() != TIME or TIME in [name.lower() for name in names[1:]]:
        raise SettleError(
            f"{path}: header '{lines[0].strip()}' is not '{TIME}' followed by vectors "
            "(set wr_singlescale before wrdata)")
    if len(set(names)) != len(names):
        raise SettleError(f"{path}: header '{lines[0].strip()}' names a vector twice")
    for name in names[1:]:
        if name != CURRENT and not VOLTAGE.match(name):
            raise SettleError(f"{path}: column '{name}' is neither {CURRENT} nor vce_*")
    if CURRENT not in names:
        raise SettleError(f"{path}: header '{lines[0].strip()}' has no {CURRENT} column")

    # Rows
    rows = wrdata.read_rows(path, lines, len(names), SettleError)
    if len(rows) < 2:
        raise SettleError(f"{path}: {len(rows)} data lines, at least 2 expected")

    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise SettleError(f"{path}: time does not rise strictly")
    return names, data


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def settling_time(time, idd, start: float, end: float, tolerance: float = TOLERANCE) -> float:
    """Seconds from start to the last instant at which idd lies outside the band.

    The band is tolerance times the current at end, on either side of it. Between
    samples idd is taken as linear, and so is the crossing out of the band.
    """
    inner = (time > start) & (time < end)
    instants = numpy.concatenate([[start], time[inner], [end]])
    values = numpy.concatenate([[numpy.interp(start, time, idd)], idd[inner],
                                [numpy.interp(end, time, idd)]])

    final = values[-1]
    if final <= 0:
        raise SettleError(
            f"idd is {final:.6g} mA at {end:.6g} s, not a positive supply current")
    band = tolerance * final

    outside = numpy.flatnonzero(numpy.abs(values - final) > band)
    if len(outside) == 0:
        return 0.0

    # The sample after the last one outside is inside, so the line between them
    # meets the band edge on the side of the outside sample once.
    last = outside[-1]
    edge = final + math.copysign(band, values[last] - final)
    share = (edge - values[last]) / (values[last + 1] - values[last])
    instant = instants[last] + share * (instants[last + 1] - instants[last])

    if instant - start >= UNDECIDED * (end - start):
        raise SettleError(
            f"idd is outside {tolerance:.4g} of {final:.6g} mA until {instant:.6g} s, "
            f"within the last {1 - UNDECIDED:.0%} of {start:.6g} to {end:.6g} s; "
            "the segment is too short to tell whether it settles")
    return float(instant - start)


def figures(folder: Path, name: str, events, at=None, tolerance: float = TOLERANCE) -> dict:
    """Worst settling time, greatest collector-emitter voltage and idd at `at`."""
    path = Path(folder) / name
    if not (0 < tolerance < 1):
        raise SettleError(f"tolerance {tolerance!r} is not between 0 and 1")
    events = [float(event) for event in events]
    if not events:
        raise SettleError("no event given")
    names, data = read_transient(path)
    time, idd = data[:, 0], data[:, names.index(CURRENT)]

    # Events
    if not all(math.isfinite(event) for event in events):
        raise SettleError(f"an event time is not finite: {events}")
    if any(later <= earlier for earlier, later in zip(events, events[1:])):
        raise SettleError(f"event times {events} do not rise strictly")
    if events[0] < time[0] or events[-1] >= time[-1]:
        raise SettleError(
            f"event times {events} do not lie within {path.name}'s "
            f"{time[0]:.6g} to {time[-1]:.6g} s")

    # Settling, worst over the events
    ends = events[1:] + [float(time[-1])]
    settle = max(settling_time(time, idd, start, end, tolerance)
                 for start, end in zip(events, ends))
    found = {"settle_us": settle * 1e6}

    # Collector-emitter peak, greatest over every device group
    voltages = [index for index, column in enumerate(names) if VOLTAGE.match(column)]
    if not voltages:
        raise SettleError(f"{path}: no vce_* column")
    found["vce_peak_v"] = float(data[:, voltages].max())

    # Current at one instant
    if at is not None:
        if not (time[0] <= at <= time[-1]):
            raise SettleError(
                f"--at {at!r} s lies outside {path.name}'s {time[0]:.6g} to {time[-1]:.6g} s")
        found["idd_ma"] = float(numpy.interp(at, time, idd))
    return found


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brila.measure.settle")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run folder; default $SIGNOFF_DIR, else the current folder")
    parser.add_argument("--file", required=True, help="wrdata file in the run folder")
    parser.add_argument("--events", type=float, nargs="+", required=True,
                        help="instants, in s, at which the supply changes")
    parser.add_argument("--at", type=float, default=None,
                        help="instant, in s, at which to report idd_ma")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help="settling band as a fraction of the final current")
    options = parser.parse_args(arguments)

    folder = wrdata.run_folder(options.dir)
    try:
        found = figures(folder, options.file, options.events, options.at, options.tolerance)
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        if name in found:
            print(f"{name} = {found[name]!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
