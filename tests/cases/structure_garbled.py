# ==========================================================================
# structure_garbled.py  GDS files the structure check must refuse
# ==========================================================================
"""python3 tests/cases/structure_garbled.py KIND SOURCE.gds OUT.gds

The first two kinds cut or overwrite a valid SOURCE. The others ignore it
and draw a file that reads cleanly but that the check cannot decide.
"""

import sys
from pathlib import Path

import klayout.db as db

from brila import pcell, route


def truncated(source, target) -> None:
    """The first half of the file, ending inside a record."""
    data = Path(source).read_bytes()
    Path(target).write_bytes(data[: len(data) // 2 + 1])


def overwritten(source, target) -> None:
    """A run of 0xFF bytes over the middle third, header intact."""
    data = bytearray(Path(source).read_bytes())
    third = len(data) // 3
    data[third: 2 * third] = b"\xff" * third
    Path(target).write_bytes(bytes(data))


def no_top(source, target) -> None:
    db.Layout().write(str(target))


def no_device(source, target) -> None:
    """One top cell holding a Metal1 box, with no unit and no tie."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("metal_only")
    route.Drawing(layout, cell).box("Metal1", 0, 0, 10, 2)
    layout.write(str(target))


def bare_unit(source, target) -> None:
    """A TRANS box holding an EmWind window, with no collector or base."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bare_unit")
    drawing = route.Drawing(layout, cell)
    drawing.box("TRANS", -2.45, -2.43, 2.45, 2.88)
    drawing.box("EmWind", -0.035, -0.45, 0.035, 0.45)
    layout.write(str(target))


def touching_units(source, target) -> None:
    """Two npn13G2 units placed so that their TRANS polygons share an edge."""
    layout = pcell.new_layout()
    cell = layout.create_cell("touching_units")
    unit = pcell.npn13g2(layout, 1)
    drawing = route.Drawing(layout, cell)
    body = db.Region(unit.begin_shapes_rec(drawing.index("TRANS"))).bbox().to_dtype(layout.dbu)
    for column in range(2):
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(column * body.width(), 0)))
    layout.write(str(target))


KINDS = {"truncated": truncated, "overwritten": overwritten, "no_top": no_top,
         "no_device": no_device, "bare_unit": bare_unit, "touching_units": touching_units}


if __name__ == "__main__":
    KINDS[sys.argv[1]](sys.argv[2], sys.argv[3])
    print(sys.argv[3])
