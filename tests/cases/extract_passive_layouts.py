# ==========================================================================
# extract_passive_layouts.py  kit rppd and cmim units for the extractor
# ==========================================================================
"""Each function draws one cell into `folder` and returns (gds, schematic).

The units are the kit's rppd and cmim PCells. A garbled unit is the PCell
flattened into the cell with one of its layers cut back.
"""

from pathlib import Path

import klayout.db as db

from brila import pcell, route, tech
from brila.cells import guard_ring

RPPD_WIDTH   = 2.0          # um
RPPD_LENGTH  = 5.4          # um
RPPD_LONGER  = 7.47         # the second unit of a pair, um
LOW_STRAP    = 20.0         # Metal1 strap, pin edge to the lower head's pad, um
HIGH_STRAP   = 30.0         # Metal1 strap, pad of the upper head to the pin edge, um
STRAP_WIDTH  = 1.0          # um
PIN          = 0.5          # pin box along a strap, um
PAIR_PITCH   = 5.0          # between the origins of a pair's units, um
BAR          = 1.0          # Metal1 bar joining a pair's ends, um
RING_MARGIN  = 1.5          # drawn routing to the ring's inner edge, um
RING_OVERLAP = 0.4          # a dummy's tie onto the ring's Metal1, um

MIM_SIDE     = 10.0         # um
LARGE_SIDE   = 50.0         # the LNA's Cin unit, um
PLATE_STRAP  = 4.0          # width of the TopMetal1 and Metal5 straps, um
PLATE_LENGTH = 10.0         # strap length off the plate, um
TAB          = 3.0          # a cmim dummy's TopMetal1 and Metal5 tab, um
SLOT         = 3.0          # side of a square hole in the TopMetal1 plate, um


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def _drawing(name: str) -> route.Drawing:
    layout = pcell.new_layout()
    return route.Drawing(layout, layout.create_cell(name))


def _write(drawing: route.Drawing, folder: Path, ports: list, calls: list) -> tuple:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = drawing.cell.name
    gds = folder / f"{name}.gds"
    schematic = folder / f"{name}.spice"
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(drawing.cell.cell_index())
    drawing.layout.write(str(gds), options)
    lines = [f"* {name}  drawn by tests/cases/extract_passive_layouts.py",
             f".subckt {name} {' '.join(ports)}", *calls, f".ends {name}"]
    schematic.write_text("\n".join(lines) + "\n")
    return gds, schematic


def boxes(layout: db.Layout, cell: db.Cell, name: str) -> list:
    """Merged shapes of one layer as DBoxes, bottom up."""
    number, datatype = tech.layer(name)
    region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda box: (box.bottom, box.left))


def _place(drawing: route.Drawing, name: str, parameters: dict, x: float) -> db.Cell:
    device = pcell.pcell(drawing.layout, name, parameters)
    drawing.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, 0.0))))
    return device


def _cut_back(drawing: route.Drawing, name: str, keep) -> None:
    """Flatten the cell and keep only the shapes of one layer that `keep` accepts."""
    drawing.cell.flatten(True)
    index = drawing.index(name)
    shapes = drawing.cell.shapes(index)
    kept = [polygon for polygon in db.Region(shapes).each()
            if keep(polygon.bbox().to_dtype(drawing.layout.dbu))]
    shapes.clear()
    for polygon in kept:
        shapes.insert(polygon)


def _ring(drawing: route.Drawing, extent: db.DBox) -> db.DBox:
    inner = extent.enlarged(RING_MARGIN, RING_MARGIN)
    guard_ring.draw(drawing, inner)
    guard_ring.label(drawing, inner)
    return inner


# --------------------------------------------------------------------------
# rppd
# --------------------------------------------------------------------------

def rppd_call(name: str, nets: list, length: float = RPPD_LENGTH) -> str:
    return f"{name} {' '.join(nets)} rppd w={RPPD_WIDTH:g}u l={length:g}u"


def _rppd(drawing: route.Drawing, x: float, length: float = RPPD_LENGTH) -> list:
    """The unit at x and its two Metal1 head pads, lower first."""
    device = _place(drawing, "rppd", {"w": f"{RPPD_WIDTH:g}u", "l": f"{length:g}u", "b": 0}, x)
    pads = [box.moved(db.DVector(x, 0)) for box in boxes(drawing.layout, device, "Metal1")]
    if len(pads) != 2:
        raise RuntimeError(f"rppd: {len(pads)} Metal1 pads")
    return pads


def rppd_single(folder: Path, head_contact: bool = True, head: bool = True,
                ring: bool = True) -> tuple:
    """One unit in a ptap ring, its lower end strapped down to pin A and its
    upper end up to pin B. Without head_contact the lower head has no Cont,
    without head the lower head's GatPoly is gone, and without ring no ptap
    ties the substrate and SUB is no port."""
    suffix = (("" if head_contact else "_open_head") + ("" if head else "_no_head")
              + ("" if ring else "_no_ring"))
    drawing = _drawing(f"extract_rppd{suffix}")
    low, high = _rppd(drawing, 0.0)
    if not head_contact:
        _cut_back(drawing, "Cont", lambda box: box.bottom > 0)
    if not head:
        _cut_back(drawing, "GatPoly", lambda box: box.bottom >= 0)

    middle = RPPD_WIDTH / 2
    left, right = middle - STRAP_WIDTH / 2, middle + STRAP_WIDTH / 2
    bottom = low.bottom - LOW_STRAP - PIN
    top = high.top + HIGH_STRAP + PIN
    drawing.box("Metal1", left, bottom, right, low.bottom)
    drawing.box("Metal1", left, high.top, right, top)
    drawing.label("Metal1", "A", db.DBox(left, bottom, right, bottom + PIN))
    drawing.label("Metal1", "B", db.DBox(left, top - PIN, right, top))
    if ring:
        _ring(drawing, db.DBox(0, bottom, RPPD_WIDTH, top))
    ports = ["A", "B", "SUB"] if ring else ["A", "B"]
    return _write(drawing, folder, ports, [rppd_call("XR1", ["A", "B", "SUB"])])


def rppd_pair(folder: Path, longer_first: bool = False) -> tuple:
    """Units of RPPD_LENGTH and RPPD_LONGER side by side, both from A below
    to B above, with the longer unit's call listed first if asked."""
    drawing = _drawing("extract_rppd_pair" + ("_longer_first" if longer_first else ""))
    pads = [_rppd(drawing, 0.0), _rppd(drawing, PAIR_PITCH, RPPD_LONGER)]
    right = PAIR_PITCH + RPPD_WIDTH
    low = min(pad[0].bottom for pad in pads) - BAR
    high = max(pad[1].top for pad in pads) + BAR
    drawing.box("Metal1", 0, low - BAR, right, low)
    drawing.box("Metal1", 0, high, right, high + BAR)
    for lower, upper in pads:
        drawing.box("Metal1", lower.left, low - BAR / 2, lower.right, lower.bottom)
        drawing.box("Metal1", upper.left, upper.top, upper.right, high + BAR / 2)
    drawing.label("Metal1", "A", db.DBox(0, low - BAR, PIN, low))
    drawing.label("Metal1", "B", db.DBox(0, high, PIN, high + BAR))
    _ring(drawing, db.DBox(0, low - BAR, right, high + BAR))
    calls = [rppd_call("XR1", ["A", "B", "SUB"]),
             rppd_call("XR2", ["A", "B", "SUB"], RPPD_LONGER)]
    return _write(drawing, folder, ["A", "B", "SUB"], calls[::-1] if longer_first else calls)


# --------------------------------------------------------------------------
# cmim
# --------------------------------------------------------------------------

def cmim_call(name: str, nets: list, side: float = MIM_SIDE) -> str:
    return f"{name} {' '.join(nets)} cap_cmim w={side:g}u l={side:g}u"


def cmim_boxes(side: float = MIM_SIDE) -> dict:
    """MIM, Metal5 and TopMetal1 of the PCell at the origin, as DBoxes."""
    layout = pcell.new_layout()
    device = pcell.pcell(layout, "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
    return {name: boxes(layout, device, name)[0] for name in ("MIM", "Metal5", "TopMetal1")}


def cmim_single(folder: Path, side: float = MIM_SIDE, vias: bool = True,
                bottom: bool = True, slot: bool = False) -> tuple:
    """One unit with a TopMetal1 strap up to pin T and a Metal5 strap down
    to pin BOT, without a ring. Without vias the MIM has no Vmim, without
    bottom the Metal5 plate under the MIM is gone, and a slot takes a
    square out of the TopMetal1 plate's middle with the Vmim under it."""
    suffix = (("" if vias else "_no_vmim") + ("" if bottom else "_no_plate")
              + ("_slot" if slot else ""))
    drawing = _drawing(f"extract_cmim_{side:g}{suffix}")
    _place(drawing, "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, 0.0)
    plates = cmim_boxes(side)
    if not vias:
        _cut_back(drawing, "Vmim", lambda box: False)
    if not bottom:
        _cut_back(drawing, "Metal5", lambda box: False)
    if slot:
        hole = db.DBox(side / 2 - SLOT / 2, side / 2 - SLOT / 2,
                       side / 2 + SLOT / 2, side / 2 + SLOT / 2)
        _cut_back(drawing, "Vmim", lambda box: not box.overlaps(hole))
        index = drawing.index("TopMetal1")
        plate = db.Region(drawing.cell.shapes(index)) - db.Region(hole.to_itype(drawing.layout.dbu))
        drawing.cell.shapes(index).clear()
        drawing.region("TopMetal1", plate)

    left, right = side / 2 - PLATE_STRAP / 2, side / 2 + PLATE_STRAP / 2
    top = plates["TopMetal1"].top + PLATE_LENGTH
    low = plates["Metal5"].bottom - PLATE_LENGTH
    drawing.box("TopMetal1", left, plates["TopMetal1"].top, right, top)
    drawing.box("Metal5", left, low, right, plates["Metal5"].bottom)
    drawing.label("TopMetal1", "T", db.DBox(left, top - PIN, right, top))
    drawing.label("Metal5", "BOT", db.DBox(left, low, right, low + PIN))
    return _write(drawing, folder, ["T", "BOT"], [cmim_call("XC1", ["T", "BOT"], side)])


# --------------------------------------------------------------------------
# Dummies
# --------------------------------------------------------------------------

def dummy(folder: Path, kind: str) -> tuple:
    """One rppd or cmim dummy in a ptap ring, every terminal on the ring.

    The rppd's pads run straight down and up to the ring. The cmim's top
    plate meets its bottom plate through TopVia1 in a tab right of the MIM,
    and a via stack takes the tab down to a Metal1 strap to the ring.
    """
    drawing = _drawing(f"extract_{kind}_dummy")
    if kind == "rppd":
        low, high = _rppd(drawing, 0.0)
        inner = _ring(drawing, db.DBox(0, low.bottom, RPPD_WIDTH, high.top))
        drawing.box("Metal1", low.left, inner.bottom - RING_OVERLAP, low.right, low.bottom)
        drawing.box("Metal1", high.left, high.top, high.right, inner.top + RING_OVERLAP)
        return _write(drawing, folder, ["SUB"], [rppd_call("XD1", ["SUB"] * 3)])

    _place(drawing, "cmim", {"w": f"{MIM_SIDE:g}u", "l": f"{MIM_SIDE:g}u"}, 0.0)
    plates = cmim_boxes()
    middle = MIM_SIDE / 2
    tab = db.DBox(plates["Metal5"].right, middle - TAB / 2,
                  plates["Metal5"].right + TAB, middle + TAB / 2)
    drawing.box("Metal5", tab.left - TAB, tab.bottom, tab.right, tab.top)
    drawing.box("TopMetal1", plates["TopMetal1"].right - TAB, tab.bottom, tab.right, tab.top)
    drawing.cuts(route.cut_rule("Metal5", "TopMetal1"), tab)
    drawing.stack(tab, "Metal1", "Metal5")
    drawing.box("Metal1", tab.left, tab.bottom, tab.right, tab.top)
    inner = _ring(drawing, db.DBox(plates["Metal5"].left, plates["Metal5"].bottom,
                                   tab.right, plates["Metal5"].top))
    drawing.box("Metal1", tab.right, tab.bottom, inner.right + RING_OVERLAP, tab.top)
    return _write(drawing, folder, ["SUB"], [cmim_call("XD1", ["SUB"] * 2)])
