# ==========================================================================
# structure_passives.py  ringed rppd rows and cmim grids with chosen dummies
# ==========================================================================
"""python3 tests/cases/structure_passives.py OUT.gds rppd|cmim ROW [ROW ...]

Units are kit PCell instances, one letter a unit, and rows are drawn from
the first one up. A and B are active units whose terminals are left on
their own pads. D is a dummy tied to the ptap ring. An rppd O dummy has
its two heads joined to each other only, and an H dummy has no Cont in
its upper head. A cmim S dummy has its plates shorted but not tied to the
ring, a T dummy has its top plate tied to the ring through a Metal5
island beside its own plate, which floats, and an M dummy has its bottom
plate tied to the ring and TopVia1 cuts over its MIM.

The ring is a guard_ring ptap ring unless `ring` is "gap", which cuts its
top side at the middle by one grid step, or "none".
"""

import sys
from pathlib import Path

import klayout.db as db

from brila import pcell, route, tech
from brila.cells import guard_ring

RPPD = {"w": 1.0, "l": 7.47}          # um
RPPD_GAP = 1.00             # body to body along a row, um, as rppd_array draws it
CMIM_SIZE = 10.0            # MIM side, um
CMIM_GAP = 2.00             # Metal5 plate to plate, um
CLEARANCE = 1.00            # units and ties to the ring's inner edge, um
OVERLAP = 0.10              # tie strap onto the ring's Metal1, um
TAB = 2.00                  # side of a cmim dummy's tie tab, um
ISLAND_SPACE = 1.00         # plate to the Metal5 island of a T dummy, um
VMIM = route.CutRule("Vmim", 0.42, 0.84, 0.40, 0.40)   # size and pitch of the kit's cmim PCell


# --------------------------------------------------------------------------
# Units
# --------------------------------------------------------------------------

def boxes(cell: db.Cell, name: str) -> list:
    """Merged boxes of one layer in um, bottom first."""
    layout = cell.layout()
    index = route.Drawing(layout, cell).index(name)
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda box: (box.bottom, box.left))


def rppd(layout: db.Layout, width: float, length: float) -> db.Cell:
    return pcell.pcell(layout, "rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0})


def cmim(layout: db.Layout, size: float) -> db.Cell:
    return pcell.pcell(layout, "cmim", {"w": f"{size:g}u", "l": f"{size:g}u"})


def variant(source: db.Cell, name: str, dropped: str, above: float) -> db.Cell:
    """A flat copy of `source` without its `dropped` shapes above height `above` um."""
    layout = source.layout()
    cell = layout.create_cell(name)
    drop = route.Drawing(layout, cell).index(dropped)
    for index in layout.layer_indexes():
        for polygon in db.Region(source.begin_shapes_rec(index)).each():
            if index != drop or polygon.bbox().bottom * layout.dbu < above:
                cell.shapes(index).insert(polygon)
    return cell


# --------------------------------------------------------------------------
# rppd rows
# --------------------------------------------------------------------------

def write_rppd(path, pattern: str = "DABABD", **options) -> dict:
    """Draw one rppd row, write it to `path` and return its geometry in um."""
    layout = pcell.new_layout()
    cell = layout.create_cell(f"rppd_{pattern}")
    drawn = draw_rppd(route.Drawing(layout, cell), pattern, **options)
    layout.write(str(path))
    return drawn


def draw_rppd(drawing: route.Drawing, pattern: str, width: float = RPPD["w"],
              length: float = RPPD["l"], gaps=None, ring: str = "closed") -> dict:
    """A row of `pattern`, bodies `gaps` apart (RPPD_GAP each by default)."""
    layout = drawing.layout
    shape = rppd(layout, width, length)
    opened = variant(shape, "rppd_open_head", "Cont", length / 2) if "H" in pattern else None
    [body] = boxes(shape, "PolyRes")
    low, high = boxes(shape, "Metal1")
    gaps = list(gaps) if gaps is not None else [RPPD_GAP] * (len(pattern) - 1)

    # Units and their extent
    places = []
    extent = db.DBox()
    x = 0.0
    for column, letter in enumerate(pattern):
        unit = opened if letter == "H" else shape
        drawing.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, 0))))
        places.append((letter, x))
        extent += shape.dbbox().moved(db.DVector(x, 0))
        if column < len(gaps):
            x += body.width() + gaps[column]
    inner = extent.enlarged(CLEARANCE, CLEARANCE)
    gap = _ring(drawing, inner, ring)

    # Dummy ties, each head straight out to the ring's bottom or top side
    for letter, x in places:
        lower, upper = low.moved(db.DVector(x, 0)), high.moved(db.DVector(x, 0))
        if letter in "DH":
            drawing.box("Metal1", lower.left, inner.bottom - OVERLAP, lower.right, lower.top)
            drawing.box("Metal1", upper.left, upper.bottom, upper.right, inner.top + OVERLAP)
        if letter == "O":
            drawing.box("Metal1", lower.left, lower.bottom, lower.right, upper.top)

    centres = [body.moved(db.DVector(x, 0)).center() for _, x in places]
    return {"centres": centres, "body": body, "inner": inner, "gap": gap}


def one_head(path) -> None:
    """A ringed rppd whose upper GatPoly head is left out."""
    layout = pcell.new_layout()
    cell = layout.create_cell("rppd_one_head")
    drawing = route.Drawing(layout, cell)
    shape = variant(rppd(layout, RPPD["w"], RPPD["l"]), "rppd_one_head_unit", "GatPoly",
                    RPPD["l"] / 2)
    cell.insert(db.DCellInstArray(shape.cell_index(), db.DTrans()))
    _ring(drawing, shape.dbbox().enlarged(CLEARANCE, CLEARANCE), "closed")
    layout.write(str(path))


# --------------------------------------------------------------------------
# cmim grids
# --------------------------------------------------------------------------

def write_cmim(path, pattern=("DDDD", "DAAD", "DAAD", "DDDD"), **options) -> dict:
    """Draw one cmim grid, write it to `path` and return its geometry in um."""
    layout = pcell.new_layout()
    cell = layout.create_cell("cmim_" + "_".join(pattern))
    drawn = draw_cmim(route.Drawing(layout, cell), pattern, **options)
    layout.write(str(path))
    return drawn


def draw_cmim(drawing: route.Drawing, pattern, size: float = CMIM_SIZE,
              gap: float = CMIM_GAP, channel: float = None, ring: str = "closed") -> dict:
    """Rows of `pattern`, plates `gap` apart and `channel` apart between the middle rows."""
    layout = drawing.layout
    shape = cmim(layout, size)
    [plate] = boxes(shape, "Metal5")
    channel = gap if channel is None else channel
    pitch = plate.width() + gap
    middle = len(pattern) // 2

    # Units, with the channel above the lower half's rows
    places = []
    extent = db.DBox()
    for row, letters in enumerate(pattern):
        y = row * pitch + (channel - gap if row >= middle else 0.0)
        for column, letter in enumerate(letters):
            x = column * pitch
            drawing.cell.insert(db.DCellInstArray(shape.cell_index(),
                                                  db.DTrans(db.DVector(x, y))))
            side = _outward(row, column, pattern)
            places.append((letter, x, y, side, (row, column)))
            extent += plate.moved(db.DVector(x, y))
            if letter in "DSTM":
                extent += _tab(plate.moved(db.DVector(x, y)), side, letter == "T")
    inner = extent.enlarged(CLEARANCE, CLEARANCE)
    gap = _ring(drawing, inner, ring)

    for letter, x, y, side, _ in places:
        if letter in "DSTM":
            _tie_plates(drawing, plate.moved(db.DVector(x, y)), side, letter, inner)

    centres = {place: db.DPoint(x + size / 2, y + size / 2) for _, x, y, _, place in places}
    return {"centres": centres, "plate": plate, "inner": inner, "gap": gap}


def _outward(row: int, column: int, pattern) -> str:
    if row == 0:
        return "bottom"
    if row == len(pattern) - 1:
        return "top"
    return "left" if column == 0 else "right" if column == len(pattern[row]) - 1 else ""


def _tab(plate: db.DBox, side: str, island: bool) -> db.DBox:
    """The tie tab beside a plate, centred on the plate's `side`."""
    if not side:
        raise ValueError("a cmim dummy must stand on the grid's outline")
    space = ISLAND_SPACE if island else 0.0
    centre = plate.center()
    if side in ("bottom", "top"):
        edge = plate.bottom - space if side == "bottom" else plate.top + space
        reach = -TAB if side == "bottom" else TAB
        return db.DBox(centre.x - TAB / 2, min(edge, edge + reach),
                       centre.x + TAB / 2, max(edge, edge + reach))
    edge = plate.left - space if side == "left" else plate.right + space
    reach = -TAB if side == "left" else TAB
    return db.DBox(min(edge, edge + reach), centre.y - TAB / 2,
                   max(edge, edge + reach), centre.y + TAB / 2)


def _tie_plates(drawing: route.Drawing, plate: db.DBox, side: str, letter: str,
                inner: db.DBox) -> None:
    tab = _tab(plate, side, letter == "T")
    mim = plate.enlarged(-tech.rule("Mim_c"), -tech.rule("Mim_c"))

    # Metal5 tab and its stack down to a Metal1 pad
    drawing.box("Metal5", tab.left, tab.bottom, tab.right, tab.top)
    drawing.box("Metal1", tab.left, tab.bottom, tab.right, tab.top)
    drawing.stack(tab, "Metal1", "Metal5")

    # Top plate onto the tab through TopVia1 beside the MIM
    if letter != "M":
        bridge = tab + _toward(tab, mim, side)
        drawing.box("TopMetal1", bridge.left, bridge.bottom, bridge.right, bridge.top)
        drawing.cuts(route.cut_rule("Metal5", "TopMetal1"), tab)
    else:
        middle = mim.center()
        drawing.cuts(route.cut_rule("Metal5", "TopMetal1"),
                     db.DBox(middle.x - TAB / 2, middle.y - TAB / 2,
                             middle.x + TAB / 2, middle.y + TAB / 2))

    # Metal1 strap out to the ring side
    if letter == "S":
        return
    if side == "bottom":
        drawing.box("Metal1", tab.left, inner.bottom - OVERLAP, tab.right, tab.top)
    elif side == "top":
        drawing.box("Metal1", tab.left, tab.bottom, tab.right, inner.top + OVERLAP)
    elif side == "left":
        drawing.box("Metal1", inner.left - OVERLAP, tab.bottom, tab.right, tab.top)
    else:
        drawing.box("Metal1", tab.left, tab.bottom, inner.right + OVERLAP, tab.top)


def _toward(tab: db.DBox, mim: db.DBox, side: str) -> db.DBox:
    """TopMetal1 from the tab's inner edge one TAB into the MIM."""
    if side == "bottom":
        return db.DBox(tab.left, tab.top, tab.right, mim.bottom + TAB)
    if side == "top":
        return db.DBox(tab.left, mim.top - TAB, tab.right, tab.bottom)
    if side == "left":
        return db.DBox(tab.right, tab.bottom, mim.left + TAB, tab.top)
    return db.DBox(mim.right - TAB, tab.bottom, tab.left, tab.top)


# --------------------------------------------------------------------------
# Ring
# --------------------------------------------------------------------------

def _ring(drawing: route.Drawing, inner: db.DBox, ring: str) -> float:
    """guard_ring's ptap ring, cut at its top side's middle for "gap"; the cut in um."""
    if ring == "none":
        return 0.0
    guard_ring.draw(drawing, inner)
    guard_ring.label(drawing, inner)
    if ring == "closed":
        return 0.0
    layout = drawing.layout
    step = tech.grid()
    middle = round(inner.center().x / step) * step
    implant = tech.rule("pSD_c")
    slot = db.Region(db.DBox(middle, inner.top - implant - step, middle + step,
                             inner.top + guard_ring.WIDTH + implant + step).to_itype(layout.dbu))
    for name in ("Activ", "pSD", "Metal1"):
        shapes = drawing.cell.shapes(drawing.index(name))
        region = db.Region(shapes) - slot
        shapes.clear()
        shapes.insert(region)
    cuts = drawing.cell.shapes(drawing.index("Cont"))
    kept = db.Region(cuts).not_interacting(slot)
    cuts.clear()
    cuts.insert(kept)
    return step


# --------------------------------------------------------------------------
# Files the check must refuse
# --------------------------------------------------------------------------

def truncated_rppd(path) -> None:
    """The closed rppd row cut after half its bytes."""
    write_rppd(path)
    data = Path(path).read_bytes()
    Path(path).write_bytes(data[: len(data) // 2 + 1])


def truncated_cmim(path) -> None:
    """The closed cmim grid cut after half its bytes."""
    write_cmim(path)
    data = Path(path).read_bytes()
    Path(path).write_bytes(data[: len(data) // 2 + 1])


def bare_mim(path) -> None:
    """A ringed MIM over its Metal5 plate with no TopMetal1."""
    _plates(path, "bare_mim", 0.6, False)


def uncovered_mim(path) -> None:
    """A ringed MIM under TopMetal1 whose Metal5 plate stops short of one edge."""
    _plates(path, "uncovered_mim", -0.5, True)


def _plates(path, name: str, margin: float, top: bool) -> None:
    layout = pcell.new_layout()
    cell = layout.create_cell(name)
    drawing = route.Drawing(layout, cell)
    drawing.box("MIM", 0, 0, 10, 10)
    drawing.box("Metal5", -0.6, -0.6, 10 + margin, 10.6)
    if top:
        drawing.box("TopMetal1", 0, 0, 10, 10)
        drawing.cuts(VMIM, db.DBox(0, 0, 10, 10))
    _ring(drawing, db.DBox(-2, -2, 12, 12), "closed")
    layout.write(str(path))


REFUSED = {"truncated_rppd": truncated_rppd, "truncated_cmim": truncated_cmim,
           "one_head": one_head, "bare_mim": bare_mim, "uncovered_mim": uncovered_mim}


if __name__ == "__main__":
    target = Path(sys.argv[1])
    if sys.argv[2] == "rppd":
        write_rppd(target, *(sys.argv[3:4] or ["DABABD"]))
    else:
        write_cmim(target, sys.argv[3:] or ["DDDD", "DAAD", "DAAD", "DDDD"])
    print(target)
