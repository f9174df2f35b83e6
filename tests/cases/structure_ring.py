# ==========================================================================
# structure_ring.py  lone npn13G2 unit inside a split ring
# ==========================================================================
"""python3 tests/cases/structure_ring.py OUT.gds [closed|gap|none] [LAYER ...]

The ring is drawn as a left and a right half of Activ, pSD and Metal1.
Closed, the halves meet exactly on the top and bottom sides. With a gap,
the right half of each named layer starts one grid step further right.
With none, the unit keeps only the PCell's own Activ and pSD ring.
"""

import sys
from pathlib import Path

import klayout.db as db

from brila import pcell, route, tech

CLEARANCE = 1.00            # unit box to the ring's inner edge, um
WIDTH = 0.80                # ring side, um
RING_LAYERS = ("Activ", "pSD", "Metal1")


def write(path, kind: str = "closed", gap_layers=RING_LAYERS) -> dict:
    """Draw the case, write it to `path` and return its geometry in um."""
    layout = pcell.new_layout()
    cell = layout.create_cell(f"ring_{kind}")
    drawing = route.Drawing(layout, cell)
    unit = pcell.npn13g2(layout, 1)
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))
    gap = tech.grid() if kind == "gap" else 0.0

    inner = unit.dbbox().enlarged(CLEARANCE, CLEARANCE)
    outer = inner.enlarged(WIDTH, WIDTH)
    middle = round(inner.center().x / tech.grid()) * tech.grid()
    if kind != "none":
        implant = tech.rule("pSD_c")
        for name in RING_LAYERS:
            grow = implant if name == "pSD" else 0.0
            shift = gap if name in gap_layers else 0.0
            _half(drawing, name, outer.enlarged(grow, grow), inner.enlarged(-grow, -grow),
                  middle, shift)

        # Contacts on the two upright sides only, clear of the split
        rule = route.contact_rule()
        drawing.cuts(rule, db.DBox(outer.left, inner.bottom, inner.left, inner.top))
        drawing.cuts(rule, db.DBox(inner.right, inner.bottom, outer.right, inner.top))

    layout.write(str(path))
    return {"inner": inner, "outer": outer, "middle": middle, "gap": gap}


def _half(drawing, name, outer, inner, middle, shift) -> None:
    """Left half up to `middle`, right half from `middle + shift`."""
    drawing.box(name, outer.left, outer.bottom, inner.left, outer.top)
    drawing.box(name, inner.left, outer.bottom, middle, inner.bottom)
    drawing.box(name, inner.left, inner.top, middle, outer.top)
    drawing.box(name, inner.right, outer.bottom, outer.right, outer.top)
    drawing.box(name, middle + shift, outer.bottom, inner.right, inner.bottom)
    drawing.box(name, middle + shift, inner.top, inner.right, outer.top)


if __name__ == "__main__":
    target = Path(sys.argv[1])
    write(target, *(sys.argv[2:3] or ["closed"]), tuple(sys.argv[3:]) or RING_LAYERS)
    print(target)
