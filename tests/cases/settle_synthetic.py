# ==========================================================================
# settle_synthetic.py  wrdata transient files for the settling tests
# ==========================================================================
import math
from pathlib import Path

# --------------------------------------------------------------------------
# Layout of an ngspice wrdata file
# --------------------------------------------------------------------------

STEP        = 0.1e-6            # s, sample spacing unless stated
OUTSIDE     = 1.5               # held current, times the final current


def _header(names) -> str:
    return "".join(f" {name:<15}" for name in names) + "\n"


def _row(values) -> str:
    return "".join(f" {value: .8e}" for value in values) + " \n"


def write(folder, name, names, rows, header=True) -> str:
    """One file as ngspice writes it with wr_singlescale and wr_vecnames."""
    text = (_header(names) if header else "") + "".join(_row(row) for row in rows)
    (Path(folder) / name).write_text(text)
    return name


def _times(count, step=STEP):
    return [index * step for index in range(count)]


# --------------------------------------------------------------------------
# Files that read cleanly
# --------------------------------------------------------------------------

def tail(folder, excess, sense) -> str:
    """idd falls from 2 to 1 mA over 0 to 1 us, then leaves 1 mA by excess over 5 to 6 us.

    The file runs to 10 us with one event at 0. Sense +1 puts the tail above
    the final current, -1 below.
    """
    rows = []
    for index, time in enumerate(_times(101)):
        if index <= 10:
            current = 2.0 - index / 10
        elif 50 <= index <= 60:
            current = 1.0 + sense * excess
        else:
            current = 1.0
        rows.append((time, current, 1.2))
    return write(folder, "settle_tail.dat", ["time", "idd", "vce_1"], rows)


def held(folder, events, holds, finals, length, step=STEP) -> str:
    """idd at OUTSIDE times the final current from each event to event + hold, then final.

    The sample at an event belongs to the segment before it, except at the start.
    """
    rows = []
    for time in _times(round(length / step) + 1, step):
        segment = max(0, sum(1 for event in events if event < time - step / 2) - 1)
        start, final = events[segment], finals[segment]
        current = OUTSIDE * final if time <= start + holds[segment] + step / 2 else final
        rows.append((time, current, 1.2))
    return write(folder, "settle_held.dat", ["time", "idd", "vce_1"], rows)


def groups(folder, first_peak, second_peak) -> str:
    """Two vce groups, the first peaking at 3 us and the second at 7 us; idd as in tail()."""
    rows = []
    for index, time in enumerate(_times(101)):
        current = 2.0 - index / 10 if index <= 10 else 1.0
        first = first_peak if index == 30 else 1.0
        second = second_peak if index == 70 else 1.0
        rows.append((time, current, first, second))
    return write(folder, "settle_groups.dat", ["time", "idd", "vce_1", "vce_2"], rows)


def still_moving(folder) -> str:
    """idd = 1 + exp(-t / 5 us) mA over 0 to 10 us, outside 1 % of its last value until 9.6 us."""
    rows = [(time, 1.0 + math.exp(-time / 5e-6), 1.2) for time in _times(101)]
    return write(folder, "settle_moving.dat", ["time", "idd", "vce_1"], rows)


def reversed_sense(folder) -> str:
    """The tail() current with its sign turned, as a bench that leaves out the minus."""
    rows = [(time, -(2.0 - index / 10 if index <= 10 else 1.0), 1.2)
            for index, time in enumerate(_times(101))]
    return write(folder, "settle_sense.dat", ["time", "idd", "vce_1"], rows)


# --------------------------------------------------------------------------
# Files that must be refused
# --------------------------------------------------------------------------

_ROWS = [(0.0, 0.0, 0.0, 0.0), (1e-7, 0.5, 0.1, 0.05), (2e-7, 0.9, 0.3, 0.2),
         (3e-7, 1.0, 0.6, 0.4), (4e-7, 1.0, 0.9, 0.7)]


def no_names(folder) -> str:
    """wr_vecnames left out, so the first line holds numbers."""
    return write(folder, "settle_no_names.dat", [], _ROWS, header=False)


def not_single(folder) -> str:
    """wr_singlescale left out, so time comes before every vector."""
    rows = [(row[0], row[1], row[0], row[2], row[0], row[3]) for row in _ROWS]
    return write(folder, "settle_not_single.dat",
                 ["time", "idd", "time", "vce_1", "time", "vce_2"], rows)


def garbled_header(folder) -> str:
    """Header cut after three names, the last of them part of vce_1."""
    return write(folder, "settle_garbled_header.dat", ["time", "idd", "vce"], _ROWS)


def non_numeric(folder) -> str:
    """A letter O in place of a zero on the third data line."""
    name = write(folder, "settle_non_numeric.dat", ["time", "idd", "vce_1", "vce_2"], _ROWS)
    path = Path(folder) / name
    path.write_text(path.read_text().replace(" 9.00000000e-01", " 9.0000000Oe-01", 1))
    return name


def no_current(folder) -> str:
    rows = [(row[0], row[2], row[3]) for row in _ROWS]
    return write(folder, "settle_no_idd.dat", ["time", "vce_1", "vce_2"], rows)


def no_voltage(folder) -> str:
    rows = [(row[0], row[1]) for row in _ROWS]
    return write(folder, "settle_no_vce.dat", ["time", "idd"], rows)


def missing(folder) -> str:
    return "settle_absent.dat"


REFUSED = {
    "no_names":       no_names,
    "not_single":     not_single,
    "garbled_header": garbled_header,
    "non_numeric":    non_numeric,
    "no_current":     no_current,
    "no_voltage":     no_voltage,
    "missing":        missing,
}
