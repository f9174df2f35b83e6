# ==========================================================================
# structure_mos.py  ringed MOS unit rows with chosen dummies
# ==========================================================================
"""python3 tests/cases/structure_mos.py OUT.gds nmos|pmos ROW [ROW ...]

Rows are drawn from the first one up, each unit a kit PCell instance of
UNIT's size, one letter a unit. A is an active unit with its gate landed
on its own Metal1 pad, and U one without a gate landing. D is a dummy
tied to the nearest ring side, G a dummy whose gate pad stays off the
ring, and S a pmos dummy tied through Metal2 to the outer ptap ring.

The ring is ptap for nmos and ntap in an NWell for pmos unless `ring`
names the other kind or none. A gap cuts the ring's top side at its
middle, and a well gap splits the NWell between the ntap ring and the
units by a slit of that width.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from brila import pcell, route, tech

UNIT = {"w": "4u", "l": "2u", "ng": 2}
DEVICES = {("nmos", "hv"): "nmosHV", ("pmos", "hv"): "pmosHV",
           ("nmos", "lv"): "nmos", ("pmos", "lv"): "pmos"}

SPACE = 1.50                # Activ to Activ along a row, um
ROW_SPACE = 1.50            # between the landing pads of one row and the bars of the next, um
LANDING = 0.50              # gate landing bar height, um
BAR = 0.60                  # source and drain tie bar height below Activ, um
OVERLAP = 0.10              # tie bar onto a strip or ring side, um
CLEARANCE = 1.50            # row extent to the ring's inner edge, um
WIDTH = 0.80                # ring side, um
SPINE = 0.60                # width of an S dummy's Metal1 spine, um
SPINE_OFFSET = 0.30         # ring's inner edge to an S dummy's spine, um
SUBSTRATE_SPACE = 1.00      # NWell edge to the outer ptap ring, um
NEST_SPACE = 1.00           # between an inner ring and the next ring out, um


@dataclass(frozen=True)
class Unit:
    cell: db.Cell
    activ: db.DBox
    fingers: list           # GatPoly boxes
    strips: list            # Metal1 source and drain strips, left to right


def unit(layout: db.Layout, device: str, oxide: str = "hv") -> Unit:
    cell = pcell.pcell(layout, DEVICES[device, oxide], UNIT)
    drawing = route.Drawing(layout, cell)

    def boxes(name):
        region = db.Region(cell.begin_shapes_rec(drawing.index(name))).merged()
        return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                      key=lambda box: box.left)

    [activ] = boxes("Activ")
    return Unit(cell, activ, boxes("GatPoly"), boxes("Metal1"))


# --------------------------------------------------------------------------
# Case
# --------------------------------------------------------------------------

def write(path, device: str = "nmos", pattern=("DAAD",), **options) -> dict:
    """Draw the case, write it to `path` and return its geometry in um."""
    layout = pcell.new_layout()
    ring = options.get("ring") or ("ptap" if device == "nmos" else "ntap")
    cell = layout.create_cell(f"{device}_{ring}_" + "_".join(pattern))
    drawn = draw(route.Drawing(layout, cell), device, pattern, **options)
    layout.write(str(path))
    return drawn


def draw(drawing: route.Drawing, device: str, pattern, ring: str = None, gap: float = 0.0,
         well_gap: float = 0.0, substrate: bool = False, oxide: str = "hv",
         loop: bool = False, space: float = SPACE, origin: float = 0.0,
         crossbar: bool = False) -> dict:
    """Rows of `pattern` from x = `origin` up, with their ring and well.

    A crossbar joins the ring's bottom and top sides in the gap after the
    middle column of the first row, so the ring has two compartments.
    """
    ring = ring or ("ptap" if device == "nmos" else "ntap")
    layout = drawing.layout
    shape = unit(layout, device, oxide)
    pitch = shape.activ.width() + space
    row_pitch = shape.activ.height() + LANDING + BAR + 2 * tech.rule("Gat_c") + ROW_SPACE

    # Units and their extent
    places = []
    extent = db.DBox()
    for row, letters in enumerate(pattern):
        for column, letter in enumerate(letters):
            x, y = origin + column * pitch, row * row_pitch
            drawing.cell.insert(db.DCellInstArray(shape.cell.cell_index(), db.DTrans(x, y)))
            places.append((letter, x, y, column == 0))
            extent += db.DBox(x + shape.activ.left, y + shape.activ.bottom - BAR,
                              x + shape.activ.right,
                              y + shape.activ.top + tech.rule("Gat_c") + LANDING)
    inner = extent.enlarged(CLEARANCE, CLEARANCE)
    outer = inner.enlarged(WIDTH, WIDTH)

    # Rings and wells
    well = None
    if device == "nmos" and ring == "ntap":
        grow = tech.rule("NW_c")
        drawing.region("NWell", _box(layout, outer.enlarged(grow, grow))
                       - _box(layout, inner.enlarged(-grow, -grow)))
    if device == "pmos":
        grow = tech.rule("NW_c")
        well = outer.enlarged(grow, grow) if ring == "ntap" else \
            extent.enlarged(CLEARANCE / 2, CLEARANCE / 2)
        region = _box(layout, well)
        if well_gap:
            slit = inner.enlarged(-CLEARANCE / 2, -CLEARANCE / 2)
            region -= _box(layout, slit) - _box(layout, slit.enlarged(-well_gap, -well_gap))
        drawing.region("NWell", region)
    if ring in ("ptap", "ntap"):
        draw_ring(drawing, inner, ring, gap)
    if crossbar:
        middle = origin + (len(pattern[0]) // 2) * pitch - space / 2
        _crossbar(drawing, db.DBox(middle - WIDTH / 2, inner.bottom, middle + WIDTH / 2,
                                   inner.top), ring)
    outer_ring = None
    if substrate:
        outer_ring = well.enlarged(SUBSTRATE_SPACE, SUBSTRATE_SPACE)
        draw_ring(drawing, outer_ring, "ptap")

    # Gates and dummy ties
    for letter, x, y, left in places:
        _wire(drawing, shape, x, y, letter, left, inner, outer_ring, loop)

    return {"pitch": pitch, "row_pitch": row_pitch, "activ": shape.activ, "inner": inner,
            "outer": outer, "well": well}


def nested(path, patterns) -> dict:
    """Two ringed nmos groups side by side inside one more ptap ring."""
    layout = pcell.new_layout()
    cell = layout.create_cell("nested_" + "_".join(patterns))
    drawing = route.Drawing(layout, cell)
    origin = 0.0
    boxes = []
    for pattern in patterns:
        drawn = draw(drawing, "nmos", [pattern], origin=origin)
        boxes.append(drawn["outer"])
        origin = drawn["outer"].right + NEST_SPACE + CLEARANCE + WIDTH
    inner = boxes[0] + boxes[-1]
    draw_ring(drawing, inner.enlarged(NEST_SPACE, NEST_SPACE), "ptap")
    layout.write(str(path))
    return {"rings": boxes}


def draw_ring(drawing: route.Drawing, inner: db.DBox, kind: str, gap: float = 0.0) -> None:
    """Closed ptap or ntap ring, cut at the top side's middle by `gap`."""
    layout = drawing.layout
    outer = inner.enlarged(WIDTH, WIDTH)
    middle = round(inner.center().x / tech.grid()) * tech.grid()
    slot = _box(layout, db.DBox(middle, inner.top - 1, middle + gap, outer.top + 1)) \
        if gap else db.Region()
    ring = _box(layout, outer) - _box(layout, inner) - slot
    drawing.region("Activ", ring)
    drawing.region("Metal1", ring)
    if kind == "ptap":
        implant = tech.rule("pSD_c")
        drawing.region("pSD", _box(layout, outer.enlarged(implant, implant))
                       - _box(layout, inner.enlarged(-implant, -implant)) - slot)

    # Contacts on the two upright sides only, clear of the cut
    rule = route.contact_rule()
    drawing.cuts(rule, db.DBox(outer.left, inner.bottom, inner.left, inner.top))
    drawing.cuts(rule, db.DBox(inner.right, inner.bottom, outer.right, inner.top))


def _crossbar(drawing: route.Drawing, bar: db.DBox, kind: str) -> None:
    drawing.box("Activ", bar.left, bar.bottom, bar.right, bar.top)
    drawing.box("Metal1", bar.left, bar.bottom, bar.right, bar.top)
    if kind == "ptap":
        implant = tech.rule("pSD_c")
        drawing.box("pSD", bar.left - implant, bar.bottom, bar.right + implant, bar.top)
    drawing.cuts(route.contact_rule(), bar)


def _wire(drawing, shape: Unit, x: float, y: float, letter: str, left: bool,
          inner: db.DBox, outer_ring, loop: bool) -> None:
    activ = shape.activ.moved(x, y)
    fingers = [finger.moved(x, y) for finger in shape.fingers]
    strips = [strip.moved(x, y) for strip in shape.strips]

    # Gate landing
    pad = None
    if letter != "U":
        pad = db.DBox(fingers[0].left, fingers[0].top, fingers[-1].right,
                      fingers[0].top + LANDING)
        drawing.box("GatPoly", pad.left, pad.bottom, pad.right, pad.top)
        drawing.box("Metal1", pad.left, pad.bottom, pad.right, pad.top)
        drawing.cuts(route.contact_rule(), pad)
    if letter not in "DGS":
        return

    # Reach of the ties, onto the ring side or onto an S dummy's spine
    outward = -1 if left else 1
    side = inner.left if left else inner.right
    reach = side + outward * OVERLAP
    if letter == "S":
        reach = side - outward * SPINE_OFFSET
        spine = _span(reach, reach - outward * SPINE, activ.bottom - BAR, pad.top)
        drawing.box("Metal1", spine.left, spine.bottom, spine.right, spine.top)
        rule = route.cut_rule("Metal1", "Metal2")
        drawing.cuts(rule, spine)
        centre = (outer_ring.left if left else outer_ring.right) + outward * WIDTH / 2
        landing = _span(centre - SPINE / 2, centre + SPINE / 2,
                        spine.center().y - SPINE / 2, spine.center().y + SPINE / 2)
        drawing.cuts(rule, landing)
        strap = _span(min(landing.left, spine.left), max(landing.right, spine.right),
                      landing.bottom, landing.top)
        drawing.box("Metal2", strap.left, strap.bottom, strap.right, strap.top)

    # Source and drain bar below the Activ, gate bar beside the landing
    bar = _span(reach, strips[-1].right if left else strips[0].left,
                activ.bottom - BAR, activ.bottom + OVERLAP)
    drawing.box("Metal1", bar.left, bar.bottom, bar.right, bar.top)
    if letter != "G":
        tie = _span(reach, pad.right if left else pad.left, pad.bottom, pad.top)
        drawing.box("Metal1", tie.left, tie.bottom, tie.right, tie.top)
    if loop:
        strip = strips[0] if left else strips[-1]
        drawing.box("Metal1", strip.left, strip.top - OVERLAP, strip.right, pad.bottom + OVERLAP)


def _span(first: float, second: float, bottom: float, top: float) -> db.DBox:
    return db.DBox(min(first, second), bottom, max(first, second), top)


def _box(layout: db.Layout, box: db.DBox) -> db.Region:
    return db.Region(box.to_itype(layout.dbu))


def lone_dummy(path, floating: bool = False) -> None:
    """A hand-drawn hv nmos of two fingers tied to its ptap ring.

    With `floating`, the source and drain piece between the fingers gets
    no Cont.
    """
    layout = pcell.new_layout()
    cell = layout.create_cell("lone_dummy")
    drawing = route.Drawing(layout, cell)
    rule = route.contact_rule()
    inner = db.DBox(-1.5, -1.5, 6.5, 4.2)
    drawing.box("Activ", 0, 0, 5, 2)
    for left in (1.0, 3.0):
        drawing.box("GatPoly", left, -0.18, left + 1, 2.18)
    drawing.box("GatPoly", 1, 2.18, 4, 2.68)
    drawing.box("Metal1", inner.left - OVERLAP, 2.18, 4, 2.68)
    drawing.cuts(rule, db.DBox(1, 2.18, 4, 2.68))
    for left in (0.2, 2.2, 4.2):
        drawing.box("Metal1", left, 0, left + 0.6, 2)
        if not (floating and left == 2.2):
            drawing.cuts(rule, db.DBox(left, 0, left + 0.6, 2))
    drawing.box("Metal1", inner.left - OVERLAP, -BAR, 4.8, OVERLAP)
    drawing.box("ThickGateOx", -0.5, -0.8, 5.5, 3.2)
    draw_ring(drawing, inner, "ptap")
    layout.write(str(path))


# --------------------------------------------------------------------------
# Files the check must refuse
# --------------------------------------------------------------------------

def truncated(path) -> None:
    """The closed nmos case cut after half its bytes."""
    write(path)
    data = Path(path).read_bytes()
    Path(path).write_bytes(data[: len(data) // 2 + 1])


def uncontacted(path) -> None:
    """A hand-drawn hv nmos with a landed gate and no Cont on its Activ."""
    _bare(path, "uncontacted", False, db.DBox(-0.5, -0.5, 3.5, 3.2))


def half_oxide(path) -> None:
    """A hand-drawn nmos whose channel is half under ThickGateOx."""
    _bare(path, "half_oxide", True, db.DBox(-0.5, -0.5, 1.5, 3.2))


def _bare(path, name: str, contacted: bool, oxide: db.DBox) -> None:
    layout = pcell.new_layout()
    cell = layout.create_cell(name)
    drawing = route.Drawing(layout, cell)
    rule = route.contact_rule()
    drawing.box("Activ", 0, 0, 3, 2)
    drawing.box("GatPoly", 1, -0.18, 2, 2.18)
    drawing.box("GatPoly", 1, 2.18, 2, 2.68)
    drawing.box("Metal1", 1, 2.18, 2, 2.68)
    drawing.cuts(rule, db.DBox(1, 2.18, 2, 2.68))
    if contacted:
        for left in (0.0, 2.4):
            drawing.box("Metal1", left, 0, left + 0.6, 2)
            drawing.cuts(rule, db.DBox(left, 0, left + 0.6, 2))
    drawing.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    draw_ring(drawing, db.DBox(-1.5, -1.5, 4.5, 4.2), "ptap")
    layout.write(str(path))


def unlanded(path) -> None:
    """The closed nmos case with one active unit's gate left without a landing."""
    write(path, "nmos", ["DAUD"])


def straddling(path) -> None:
    """An hv nmos whose Activ runs half into an NWell."""
    layout = pcell.new_layout()
    cell = layout.create_cell("straddling")
    drawing = route.Drawing(layout, cell)
    shape = unit(layout, "nmos")
    cell.insert(db.DCellInstArray(shape.cell.cell_index(), db.DTrans()))
    _wire(drawing, shape, 0, 0, "A", True, shape.activ, None, False)
    middle = shape.activ.center().x
    drawing.box("NWell", middle, -3, middle + 10, 5)
    layout.write(str(path))


REFUSED = {"truncated": truncated, "uncontacted": uncontacted, "half_oxide": half_oxide,
           "unlanded": unlanded, "straddling": straddling}


if __name__ == "__main__":
    target = Path(sys.argv[1])
    write(target, sys.argv[2] if len(sys.argv) > 2 else "nmos", sys.argv[3:] or ["DAAD"])
    print(target)
