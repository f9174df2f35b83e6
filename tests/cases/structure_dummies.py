# ==========================================================================
# structure_dummies.py  ringed npn13G2 array with a chosen pattern
# ==========================================================================
"""python3 tests/cases/structure_dummies.py OUT.gds ROW [ROW ...]

The array is drawn as npn_array draws it, from the first row up, but the
pattern is taken as given, so a row may lack the dummy at either end.
"""

import sys
from pathlib import Path

from brila import pcell, route
from brila.cells import guard_ring, npn_array, npn_rows

NX = 1


def write(path, pattern: list) -> list:
    """Draw the array of `pattern`, write it to `path` and return the pattern."""
    layout = pcell.new_layout()
    cell = layout.create_cell("array_" + "_".join(pattern))
    drawing = route.Drawing(layout, cell)
    rows = npn_rows.draw(drawing, NX, pattern, npn_array.NETS, "E", npn_array.TRUNK)
    inner = rows.extent.enlarged(npn_array.RING_CLEARANCE, npn_array.RING_CLEARANCE)
    guard_ring.draw(drawing, inner)
    rows.tie_dummies(inner, guard_ring.WIDTH)
    layout.write(str(path))
    return pattern


if __name__ == "__main__":
    target = Path(sys.argv[1])
    write(target, sys.argv[2:] or ["DAAD"])
    print(target)
