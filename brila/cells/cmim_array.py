# ==========================================================================
# cmim_array.py  common-centroid cap_cmim pair in a dummy ring
# ==========================================================================
"""Two matched cap_cmim capacitors of N equal units each.

Every unit is its own instance of the kit's cmim PCell. The core holds two
rows in the pair's ABBA and BAAB pattern, so every column holds one unit of
each half, and a ring of dummy units with shorted plates surrounds it.
Between the core rows runs a channel with each half's top-plate bus on
TopMetal2 and its bottom-plate bus on Metal4, reached by TopMetal1 and
Metal5 stubs from the units. Half B's buses and the upper row's stubs are
half A's buses and the lower row's stubs turned through 180 degrees about
the array's centre, which maps every A unit onto a B unit, so both halves
see the same wiring. A ptap ring closes the cell, and every dummy is tied
to it through a via stack beside its plate.
"""

from dataclasses import dataclass

import klayout.db as db

from brila import pcell, place, route, tech
from brila.cells import guard_ring
from brila.cells.built import Built, size_label

PORTS = ["TA", "BA", "TB", "BB", "SUB"]
UNITS_RANGE = (4, 16)               # a multiple of four, see check()
SIDE_RANGE = (6.0, 30.0)            # um, room for two stubs up to the slit-free width

UNIT_GAP = 2.00             # MIM to MIM between neighbours, um
PLATE_MARGIN = 0.60         # the PCell's Metal5 beyond its MIM, um
COVER_MARGIN = 0.04         # TopMetal1 cover beyond each MIM, um
BUS = 3.00                  # TopMetal2 and Metal4 bus width, um
BUS_SPACE = 2.00            # between the two bus levels, the TopMetal2 space, um
PLATE_CLEARANCE = 1.70      # TopMetal1 plate to the nearest bus, above its 1.64 um space
TOP_STUB = 1.90             # TopMetal1 stub, holds one TopVia2 with its enclosures, um
BOTTOM_STUB = 0.60          # Metal5 stub width, um
STUB_SPACE = 0.30           # TopMetal1 stub to Metal5 stub, um
PORT_REACH = 3.00           # bus run past the grid to its pin, um
TAB = 2.00                  # depth of a dummy's tie tab beyond its Metal5 plate, um
TAB_WIDTH = 3.00            # width of that tab along the plate's edge, um
TIE = 1.00                  # Metal1 tie from a tab to the ring, um
RING_CLEARANCE = 1.00       # contents to the ring's inner edge, um


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

def check(units: int, side: float) -> None:
    pcell.check_integer("units", units, *UNITS_RANGE)

    # Turned end for end, ABBA..ABBA reads BAAB..BAAB only when its length
    # is a multiple of four, which the turned routing needs.
    if units % 4:
        raise ValueError(f"units must be a multiple of 4 from {UNITS_RANGE[0]} to "
                         f"{UNITS_RANGE[1]}, so that the turned core swaps the halves; "
                         f"got {units}")
    if isinstance(side, bool) or not isinstance(side, (int, float)):
        raise ValueError(f"side must be a number of um, got {side!r}")
    if not SIDE_RANGE[0] <= side <= SIDE_RANGE[1]:
        raise ValueError(f"side must be from {SIDE_RANGE[0]} to {SIDE_RANGE[1]} um, got {side}")
    if abs(tech.snap(side) - side) > 1e-9:
        raise ValueError(f"side {side} um is off the {tech.grid()} um grid")


def name(units: int, side: float) -> str:
    return f"cmim_array_n{units}_w{size_label(side)}"


# --------------------------------------------------------------------------
# Unit geometry
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    cell: db.Cell
    mim: db.DBox            # unit-local um


def unit(layout: db.Layout, side: float) -> Unit:
    cell = pcell.pcell(layout, "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
    drawing = route.Drawing(layout, cell)
    mim, plate, cover = (drawing.merged_boxes(layer) for layer in ("MIM", "Metal5", "TopMetal1"))
    if len(mim) != 1 or len(plate) != 1 or len(cover) != 1:
        raise RuntimeError(f"cmim: expected one MIM, Metal5 and TopMetal1 shape, found "
                           f"{len(mim)}, {len(plate)} and {len(cover)}")
    if abs(mim[0].left - plate[0].left - PLATE_MARGIN) > 1e-6:
        raise RuntimeError(f"cmim: the Metal5 plate reaches {mim[0].left - plate[0].left:g} um "
                           f"past the MIM, the generator assumes {PLATE_MARGIN} um")
    return Unit(cell, mim[0])


# --------------------------------------------------------------------------
# Lower half, turned for the upper half
# --------------------------------------------------------------------------

class Half:
    """Shapes of the lower half, drawn as given and turned about a centre."""

    def __init__(self):
        self.boxes = []         # (layer, DBox)
        self.stacks = []        # (DBox, lower metal, upper metal)
        self.cuts = []          # (DBox, lower metal, upper metal) of one cut layer
        self.pins = []          # (port, metal, DBox)

    def box(self, layer: str, box: db.DBox) -> None:
        self.boxes.append((layer, box))

    def draw(self, drawing: route.Drawing, turn: db.DTrans, names: dict) -> None:
        for layer, box in self.boxes:
            moved = box.transformed(turn)
            drawing.box(layer, moved.left, moved.bottom, moved.right, moved.top)
        for area, lower, upper in self.stacks:
            drawing.stack(area.transformed(turn), lower, upper)
        for area, lower, upper in self.cuts:
            drawing.cuts(route.cut_rule(lower, upper), area.transformed(turn))
        for port, metal, box in self.pins:
            drawing.label(metal, names[port], box.transformed(turn))


# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------

def build(units: int, side: float) -> Built:
    check(units, side)
    layout = pcell.new_layout()
    cell = layout.create_cell(name(units, side))
    drawing = route.Drawing(layout, cell)
    unit_ = unit(layout, side)
    pattern = place.with_dummy_ring(place.pair(units, 2))
    columns = len(pattern[0])

    # Row heights of the MIMs, the bus channel between the core rows
    pitch = side + UNIT_GAP
    cover_top = side + COVER_MARGIN
    levels = []
    cursor = pitch + cover_top + PLATE_CLEARANCE
    for _ in range(2):
        levels.append((cursor, cursor + BUS))
        cursor += BUS + BUS_SPACE
    channel_top = levels[-1][1] + PLATE_CLEARANCE + COVER_MARGIN
    bottoms = [0.0, pitch, channel_top, channel_top + pitch]

    # Units, bottom row first
    mims = []
    for row, letters in enumerate(pattern):
        mims.append([])
        for column in range(columns):
            x, y = column * pitch, bottoms[row]
            shift = db.DVector(x - unit_.mim.left, y - unit_.mim.bottom)
            cell.insert(db.DCellInstArray(unit_.cell.cell_index(), db.DTrans(shift)))
            mim = unit_.mim.moved(shift)
            mims[row].append(mim)

            # The PCell's own cover shrinks to its Vmim array for some sides, and
            # a stub that crossed the MIM's edge beside it would break MIM.e.
            cover = mim.enlarged(COVER_MARGIN, COVER_MARGIN)
            drawing.box("TopMetal1", cover.left, cover.bottom, cover.right, cover.top)
    grid = db.DBox(mims[0][0].p1, mims[-1][-1].p2)
    centre = grid.center()
    turn = db.DTrans(2, False, db.DVector(2 * centre.x, 2 * centre.y))

    half = Half()

    # Stubs of the lower core row, on the left of each unit
    bus_level = {"A": levels[1], "B": levels[0]}
    for column, letter in enumerate(pattern[1]):
        if letter == place.DUMMY:
            continue
        mim = mims[1][column]
        low, high = bus_level[letter]
        top_left = mim.left - COVER_MARGIN
        stub = db.DBox(top_left, mim.top, top_left + TOP_STUB, high)
        half.box("TopMetal1", stub)
        half.cuts.append((db.DBox(stub.left, low, stub.right, high), "TopMetal1", "TopMetal2"))
        bottom_left = stub.right + STUB_SPACE
        stub = db.DBox(bottom_left, mim.top, bottom_left + BOTTOM_STUB, high)
        half.box("Metal5", stub)
        half.cuts.append((db.DBox(stub.left, low, stub.right, high), "Metal4", "Metal5"))

    # Half A's buses, out to the left
    core_right = mims[1][-2].right
    left = grid.left - PORT_REACH
    low, high = bus_level["A"]
    for metal, port in (("TopMetal2", "TA"), ("Metal4", "BA")):
        half.box(metal, db.DBox(left, low, core_right, high))
        half.pins.append((port, metal, db.DBox(left, low, left + BUS, high)))

    # Dummies of the lower half, each tied outward
    for row in (0, 1):
        for column in range(columns):
            if pattern[row][column] != place.DUMMY:
                continue
            if row == 0:
                direction = (0, -1)
            else:
                direction = (-1, 0) if column == 0 else (1, 0)
            _tie_dummy(half, mims[row][column], direction)

    # Both halves
    half.draw(drawing, db.DTrans(), {"TA": "TA", "BA": "BA"})
    half.draw(drawing, turn, {"TA": "TB", "BA": "BB"})

    # Ring, then every tab's Metal1 out to it
    extent = db.DBox()
    for row in mims:
        for mim in row:
            extent += mim.enlarged(PLATE_MARGIN, PLATE_MARGIN)
    for _, box in half.boxes:
        extent += box
        extent += box.transformed(turn)
    inner = extent.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    guard_ring.draw(drawing, inner)
    guard_ring.label(drawing, inner)
    reach = guard_ring.WIDTH / 2
    for layer, box in half.boxes:
        if layer != "Metal1":
            continue
        for tab in (box, box.transformed(turn)):
            _reach_ring(drawing, tab, inner, reach)

    # Netlist, rows bottom up and each row left to right
    size = f"w={side:g}u l={side:g}u"
    plates = {"A": ("TA", "BA"), "B": ("TB", "BB"), place.DUMMY: ("SUB", "SUB")}
    netlist = [f".subckt {cell.name} {' '.join(PORTS)}"]
    counters = {}
    for letters in pattern:
        for letter in letters:
            counters[letter] = counters.get(letter, 0) + 1
            top, bottom = plates[letter]
            netlist.append(f"X{letter}{counters[letter]} {top} {bottom} cap_cmim {size}")
    netlist.append(f".ends {cell.name}")
    return Built(layout, cell, PORTS, netlist, {
        "units": units, "w": f"{side:g}u", "l": f"{side:g}u",
        "pattern": "/".join(pattern)})


def _tie_dummy(half: Half, mim: db.DBox, direction: tuple) -> None:
    """Short a dummy's plates in a tab beyond its plate and stack down to Metal1."""
    dx, dy = direction
    middle = mim.center()
    if dx:
        edge = mim.left - PLATE_MARGIN if dx < 0 else mim.right + PLATE_MARGIN
        start, end = sorted((edge, edge + dx * TAB))
        tab = db.DBox(start, middle.y - TAB_WIDTH / 2, end, middle.y + TAB_WIDTH / 2)
        cover = db.DBox(min(start, mim.left), tab.bottom, max(end, mim.right), tab.top)
        plate = db.DBox(min(start, mim.left - PLATE_MARGIN), tab.bottom,
                        max(end, mim.right + PLATE_MARGIN), tab.top)
    else:
        edge = mim.bottom - PLATE_MARGIN if dy < 0 else mim.top + PLATE_MARGIN
        start, end = sorted((edge, edge + dy * TAB))
        tab = db.DBox(middle.x - TAB_WIDTH / 2, start, middle.x + TAB_WIDTH / 2, end)
        cover = db.DBox(tab.left, min(start, mim.bottom), tab.right, max(end, mim.top))
        plate = db.DBox(tab.left, min(start, mim.bottom - PLATE_MARGIN), tab.right,
                        max(end, mim.top + PLATE_MARGIN))

    # The cover and plate pieces run back over the unit to join its own plates.
    half.box("TopMetal1", cover)
    half.box("Metal5", plate)
    half.cuts.append((tab, "Metal5", "TopMetal1"))
    half.box("Metal1", tab)
    half.stacks.append((tab, "Metal1", "Metal5"))


def _reach_ring(drawing: route.Drawing, tab: db.DBox, inner: db.DBox, reach: float) -> None:
    """Metal1 from a tab straight out to the nearest side of the ring."""
    distances = {"left": tab.left - inner.left, "right": inner.right - tab.right,
                 "bottom": tab.bottom - inner.bottom, "top": inner.top - tab.top}
    side = min(distances, key=distances.get)
    middle = tab.center()
    low_x, high_x = middle.x - TIE / 2, middle.x + TIE / 2
    low_y, high_y = middle.y - TIE / 2, middle.y + TIE / 2
    if side == "left":
        drawing.box("Metal1", inner.left - reach, low_y, tab.left, high_y)
    elif side == "right":
        drawing.box("Metal1", tab.right, low_y, inner.right + reach, high_y)
    elif side == "bottom":
        drawing.box("Metal1", low_x, inner.bottom - reach, high_x, tab.bottom)
    else:
        drawing.box("Metal1", low_x, tab.top, high_x, inner.top + reach)
