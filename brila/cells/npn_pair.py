# ==========================================================================
# npn_pair.py  matched npn13G2 pair with dummies and ring
# ==========================================================================
"""Two devices of N npn13G2 units each, every unit its own instance.

One row holds an ABBA pattern, two rows a common-centroid pattern in which
every column holds one unit of each side. A dummy ends every row, and a
ptap ring closes the cell.
"""

from brila import pcell, place, route
from brila.cells import guard_ring, npn_rows
from brila.cells.built import Built

PORTS = ["CA", "CB", "BA", "BB", "E", "SUB"]
NETS = {"A": ("CA", "BA"), "B": ("CB", "BB")}
TRUNK = 1.00                # Metal3 trunk width, um
RING_CLEARANCE = 1.00       # contents to the ring's inner edge, um


def check(units: int, nx: int) -> None:
    pcell.check_integer("units", units, 1)
    pcell.check_integer("nx", nx, *pcell.NPN_NX_RANGE)


def rows_for(units: int) -> int:
    return 2 if units >= 4 else 1


def name(units: int, nx: int = 1) -> str:
    return f"npn_pair_n{units}" + (f"_nx{nx}" if nx != 1 else "")


def build(units: int, nx: int = 1) -> Built:
    check(units, nx)
    layout = pcell.new_layout()
    cell = layout.create_cell(name(units, nx))
    drawing = route.Drawing(layout, cell)

    pattern = place.with_dummies(place.pair(units, rows_for(units)))
    rows = npn_rows.draw(drawing, nx, pattern, NETS, "E", TRUNK)

    inner = rows.extent.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    guard_ring.draw(drawing, inner)
    guard_ring.label(drawing, inner)
    rows.tie_dummies(inner, guard_ring.WIDTH)

    netlist = rows.netlist(cell.name, PORTS)
    return Built(layout, cell, PORTS, netlist, {"units": units, "nx": nx,
                                                "pattern": "/".join(pattern)})
