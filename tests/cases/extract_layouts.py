# ==========================================================================
# extract_layouts.py  small layouts with hand-known parasitics
# ==========================================================================
"""Each function draws one cell into `folder` and returns (gds, schematic)."""

from pathlib import Path

import klayout.db as db

from brila import route, tech

STRAP_LENGTH = 100.0        # Metal2 strap, um
STRAP_WIDTH  = 1.0          # um
PIN          = 1.0          # side of a pin box, um
PLATE_SIDE   = 200.0        # Metal1 plate, um
NEAR         = 1            # spacing of the coupled lines, in Mn_b
FAR          = 4            # spacing of the distant lines, in Mn_b
LINE_OFFSET  = 50.0         # between the two line pairs, um


def _drawing(name: str) -> route.Drawing:
    layout = db.Layout()
    layout.dbu = 0.001
    return route.Drawing(layout, layout.create_cell(name))


def _write(drawing: route.Drawing, folder: Path, ports: list) -> tuple:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = drawing.cell.name
    gds = folder / f"{name}.gds"
    schematic = folder / f"{name}.spice"
    drawing.layout.write(str(gds))
    schematic.write_text(f"* {name}\n.subckt {name} {' '.join(ports)}\n.ends {name}\n")
    return gds, schematic


def strap(folder: Path) -> tuple:
    """A straight Metal2 strap with pins A and B at its two ends."""
    drawing = _drawing("extract_strap")
    drawing.box("Metal2", 0, 0, STRAP_LENGTH, STRAP_WIDTH)
    drawing.label("Metal2", "A", db.DBox(0, 0, PIN, STRAP_WIDTH))
    drawing.label("Metal2", "B", db.DBox(STRAP_LENGTH - PIN, 0, STRAP_LENGTH, STRAP_WIDTH))
    return _write(drawing, folder, ["A", "B"])


def plate(folder: Path) -> tuple:
    """A square Metal1 plate with the one pin P in a corner."""
    drawing = _drawing("extract_plate")
    drawing.box("Metal1", 0, 0, PLATE_SIDE, PLATE_SIDE)
    drawing.label("Metal1", "P", db.DBox(0, 0, PIN, PIN))
    return _write(drawing, folder, ["P"])


def lines(folder: Path) -> tuple:
    """Metal2 lines A and B at NEAR spacings, C and D at FAR spacings."""
    drawing = _drawing("extract_lines")
    space = tech.rule("Mn_b")
    for index, (first, second, spacings) in enumerate((("A", "B", NEAR), ("C", "D", FAR))):
        bottom = index * LINE_OFFSET
        top = bottom + STRAP_WIDTH
        upper = top + spacings * space
        drawing.box("Metal2", 0, bottom, STRAP_LENGTH, top)
        drawing.box("Metal2", 0, upper, STRAP_LENGTH, upper + STRAP_WIDTH)
        drawing.label("Metal2", first, db.DBox(0, bottom, PIN, top))
        drawing.label("Metal2", second, db.DBox(0, upper, PIN, upper + STRAP_WIDTH))
    return _write(drawing, folder, ["A", "B", "C", "D"])


def garbled(folder: Path) -> tuple:
    """The strap's GDS cut off halfway, under the strap's own name."""
    gds, schematic = strap(folder)
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    return gds, schematic
