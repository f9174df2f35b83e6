# ==========================================================================
# wrdata.py  strict reading of ngspice wrdata files
# ==========================================================================
import math
import os
from pathlib import Path

# ngspice's wrdata prints nine significant digits, so an edge frequency
# printed from the sweep may sit up to 5e-9 off the set value.
EDGE_SLACK = 1e-8


# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

def read_lines(path: Path, error) -> list:
    """The lines of one file, the trailing blank ones dropped."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: unreadable ({problem})") from None
    return text.rstrip().split("\n")


def read_rows(path: Path, lines: list, columns: int, error) -> list:
    """The numeric rows under the header line, each of columns finite values."""
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != columns:
            raise error(f"{path}: line {number} has {len(cells)} columns, {columns} expected")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise error(f"{path}: line {number} holds a non-numeric cell: '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}: line {number} holds a value that is not finite: '{line.strip()}'")
        rows.append(values)
    return rows


def run_folder(option) -> Path:
    """The folder named on the command line, else $SIGNOFF_DIR, else here.

    signoff starts a post script in the project's root, not in the run folder.
    """
    return option or Path(os.environ.get("SIGNOFF_DIR") or ".")


# --------------------------------------------------------------------------
# Frequency bands
# --------------------------------------------------------------------------

def check_covered(frequency, low: float, high: float, what: str, error):
    if frequency[0] > low * (1 + EDGE_SLACK) or frequency[-1] < high * (1 - EDGE_SLACK):
        raise error(
            f"{what} sweep spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz "
            f"and does not cover {low:.6g} to {high:.6g} Hz")


def inside(frequency, low: float, high: float):
    return (frequency >= low * (1 - EDGE_SLACK)) & (frequency <= high * (1 + EDGE_SLACK))
