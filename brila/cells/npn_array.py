# ==========================================================================
# npn_array.py  strapped npn13G2 array with dummy columns and ring
# ==========================================================================
"""M npn13G2 units strapped into one device, each unit its own instance."""

from brila import pcell, place, route
from brila.cells import guard_ring, npn_rows
from brila.cells.built import Built

PORTS = ["C", "B", "E", "SUB"]
NETS = {"A": ("C", "B")}
TRUNK = 2.00                # Metal3 trunk width, um
RING_CLEARANCE = 1.00       # contents to the ring's inner edge, um


def check(units: int, nx: int, rows: int) -> None:
    pcell.check_integer("units", units, 1)
    pcell.check_integer("nx", nx, *pcell.NPN_NX_RANGE)
    pcell.check_integer("rows", rows, 1, 2)
    if units % rows:
        raise ValueError(f"rows must divide units ({units}), got {rows}")


def name(units: int, nx: int, rows: int = 1) -> str:
    return f"npn_array_m{units}_nx{nx}" + (f"_r{rows}" if rows != 1 else "")


def build(units: int, nx: int, rows: int = 1) -> Built:
    check(units, nx, rows)
    layout = pcell.new_layout()
    cell = layout.create_cell(name(units, nx, rows))
    drawing = route.Drawing(layout, cell)

    pattern = place.with_dummies(place.array(units, rows))
    placed = npn_rows.draw(drawing, nx, pattern, NETS, "E", TRUNK)

    inner = placed.extent.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    guard_ring.draw(drawing, inner)
    guard_ring.label(drawing, inner)
    placed.tie_dummies(inner, guard_ring.WIDTH)

    netlist = placed.netlist(cell.name, PORTS)
    return Built(layout, cell, PORTS, netlist, {"units": units, "nx": nx, "rows": rows})
