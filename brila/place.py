# ==========================================================================
# place.py  unit patterns for matched devices
# ==========================================================================
"""Unit patterns on a grid of equal units, with a dummy at each row end.

A pattern is a list of rows, bottom row first, each a string of device
letters read left to right. 'D' is a dummy. Positions are in unit pitches.
"""

from brila.pcell import check_integer

DUMMY = "D"


# --------------------------------------------------------------------------
# Patterns
# --------------------------------------------------------------------------

def abba(length: int, first: str = "A", second: str = "B") -> str:
    """The first `length` letters of ABBAABBA..."""
    cycle = first + second + second + first
    return (cycle * (length // 4 + 1))[:length]


def complement(row: str, first: str = "A", second: str = "B") -> str:
    swap = {first: second, second: first}
    return "".join(swap.get(letter, letter) for letter in row)


def pair(units: int, rows: int = 1) -> list:
    """Two devices of `units` units each, ABBA in one row or 2-D in two.

    In two rows the second row is the complement of the first, so every
    column holds one unit of each device.
    """
    check_integer("units", units, 1)
    check_integer("rows", rows, 1, 2)
    if rows == 1:
        return [abba(2 * units)]
    first = abba(units)
    return [first, complement(first)]


def array(units: int, rows: int = 1) -> list:
    """One device of `units` units in equal rows."""
    check_integer("units", units, 1)
    check_integer("rows", rows, 1, units)
    if units % rows:
        raise ValueError(f"rows must divide units ({units}), got {rows}")
    return ["A" * (units // rows)] * rows


def ratio(units: int, factor: int, rows: int = 2) -> list:
    """Device A of `units` units and B of `factor` times as many, in equal rows.

    A 1:1 ratio takes the pair's pattern. Otherwise A's units are spread
    evenly through each row, symmetric about its middle where the counts
    allow; where they do not, the second row is the first turned end for
    end, which puts both centroids on the array's centre.
    """
    check_integer("units", units, 1)
    check_integer("factor", factor, 1)
    check_integer("rows", rows, 1, 2)
    if factor == 1:
        return pair(units, rows)
    total = units * (factor + 1)
    if total % rows or units % rows:
        raise ValueError(f"no common-centroid pattern holds 1:{factor} with {units} input "
                         f"units in {rows} rows; units must be a multiple of {rows}")
    length = total // rows
    row = _spread(length, units // rows)
    if row != row[::-1] and rows == 1:
        raise ValueError(f"no common-centroid pattern holds 1:{factor} with {units} input "
                         f"units in one row of {length}; use two rows")
    return [row] if rows == 1 else [row, row[::-1]]


def _spread(length: int, count: int) -> str:
    """`count` A's evenly through a row of B's, mirrored about its middle."""
    slots = ["B"] * length
    half = count // 2
    for index in range(half):
        spot = int((index + 0.5) * length / count)
        slots[spot] = "A"
        slots[length - 1 - spot] = "A"
    if count % 2:
        slots[length // 2] = "A"
    return "".join(slots)


def interleaved(units: int, first: str = "A", second: str = "B") -> list:
    """Two devices of `units` units each, alternating in one row.

    Turned end for end, the row reads with the devices swapped, so a
    routing that is point-symmetric about the row's centre serves both
    devices alike.
    """
    check_integer("units", units, 1)
    return [(first + second) * units]


def with_dummies(pattern: list) -> list:
    """A dummy unit at each end of every row."""
    return [DUMMY + row + DUMMY for row in pattern]


def with_dummy_ring(pattern: list) -> list:
    """A dummy at each end of every row and a row of dummies below and above."""
    width = max(len(row) for row in pattern)
    if any(len(row) != width for row in pattern):
        raise ValueError("a dummy ring needs rows of equal length")
    edge = DUMMY * (width + 2)
    return [edge] + with_dummies(pattern) + [edge]


# --------------------------------------------------------------------------
# Positions and centroids
# --------------------------------------------------------------------------

def positions(pattern: list, device: str) -> list:
    return [(column, row_index)
            for row_index, row in enumerate(pattern)
            for column, letter in enumerate(row) if letter == device]


def centroid(pattern: list, device: str) -> tuple:
    spots = positions(pattern, device)
    if not spots:
        raise ValueError(f"device {device!r} is not in the pattern")
    return (sum(x for x, _ in spots) / len(spots),
            sum(y for _, y in spots) / len(spots))


def centre(pattern: list) -> tuple:
    width = max(len(row) for row in pattern)
    return ((width - 1) / 2, (len(pattern) - 1) / 2)


def devices(pattern: list) -> list:
    return sorted({letter for row in pattern for letter in row} - {DUMMY})
