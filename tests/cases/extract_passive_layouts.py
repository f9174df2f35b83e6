# ==========================================================================
# extract_passive_layouts.py  kit resistor and cmim units for the extractor
# ==========================================================================
"""Each function draws one cell into `folder` and returns (gds, schematic).

The units are the kit's rppd, rsil and cmim PCells. A garbled unit is the
PCell flattened into the cell with one of its layers cut back. The kit's
rsil PCell draws no bends, so a bent rsil is the bent rppd PCell's drawing
with its pSD, SalBlock and label taken off and RES laid over its PolyRes
body.
"""

from pathlib import Path

import klayout.db as db

from brila import pcell, route, tech
from brila.cells import guard_ring
from cases import extract_mos_layouts as mos_layouts
from cases.extract_mos_layouts import _drawing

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

RSIL_WIDTH   = 0.5          # the LNA's R1, um
RSIL_LENGTH  = 20.0         # um
RSIL_STRAP   = 0.4          # Metal1 strap of the rsil, narrower than its 0.46 um pad
BENT_PITCH   = 3.0          # between the extents of neighbouring bent units, um
BENT_STRAP   = 10.0         # Metal1 strap, pad to the pin's outer edge, um

MIM_SIDE     = 10.0         # um
LARGE_SIDE   = 50.0         # the LNA's Cin unit, um
PLATE_STRAP  = 4.0          # width of the TopMetal1 and Metal5 straps, um
PLATE_LENGTH = 10.0         # strap length off the plate, um
TAB          = 3.0          # a cmim dummy's TopMetal1 and Metal5 tab, um
SLOT         = 3.0          # side of a square hole in the TopMetal1 plate, um


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def _write(drawing: route.Drawing, folder: Path, ports: list, calls: list) -> tuple:
    return mos_layouts._write(drawing, folder, ports, calls, "extract_passive_layouts.py")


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

    _straps(drawing, low, high, RPPD_WIDTH, STRAP_WIDTH, ring)
    ports = ["A", "B", "SUB"] if ring else ["A", "B"]
    return _write(drawing, folder, ports, [rppd_call("XR1", ["A", "B", "SUB"])])


def _straps(drawing: route.Drawing, low: db.DBox, high: db.DBox, width: float,
            strap: float, ring: bool = True) -> None:
    """Metal1 straps from the lower pad down to pin A and from the upper pad
    up to pin B, both centred on a body of `width` at the origin, and the
    ring around them."""
    middle = width / 2
    left, right = middle - strap / 2, middle + strap / 2
    bottom = low.bottom - LOW_STRAP - PIN
    top = high.top + HIGH_STRAP + PIN
    drawing.box("Metal1", left, bottom, right, low.bottom)
    drawing.box("Metal1", left, high.top, right, top)
    drawing.label("Metal1", "A", db.DBox(left, bottom, right, bottom + PIN))
    drawing.label("Metal1", "B", db.DBox(left, top - PIN, right, top))
    if ring:
        _ring(drawing, db.DBox(0, bottom, width, top))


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
# rsil
# --------------------------------------------------------------------------

def rsil_call(name: str, nets: list) -> str:
    return f"{name} {' '.join(nets)} rsil w={RSIL_WIDTH:g}u l={RSIL_LENGTH:g}u"


def rsil_single(folder: Path) -> tuple:
    """One straight rsil unit in a ptap ring, strapped as rppd_single's."""
    drawing = _drawing("extract_rsil")
    device = _place(drawing, "rsil", {"w": f"{RSIL_WIDTH:g}u", "l": f"{RSIL_LENGTH:g}u"}, 0.0)
    pads = boxes(drawing.layout, device, "Metal1")
    if len(pads) != 2:
        raise RuntimeError(f"rsil: {len(pads)} Metal1 pads")
    _straps(drawing, *pads, RSIL_WIDTH, RSIL_STRAP)
    return _write(drawing, folder, ["A", "B", "SUB"], [rsil_call("XR1", ["A", "B", "SUB"])])


# --------------------------------------------------------------------------
# Bent resistors
# --------------------------------------------------------------------------

# Bent units side by side: name, class, w, l, b, and the ps given to the
# PCell and written in the call, None for the call's default
BENT = [
    ("XR1", "rppd", 1.0, 7.47, 1, None),
    ("XR2", "rppd", 1.0, 7.47, 2, 0.18),
    ("XR3", "rsil", 0.5, 20.0, 1, 0.3),
    ("XR4", "rsil", 0.5, 20.0, 2, None),
]


def bent_call(name: str, kind: str, width: float, length: float, bends: int, space) -> str:
    number = name[2:]
    text = f"{name} A{number} B{number} SUB {kind} w={width:g}u l={length:g}u b={bends}"
    return text if space is None else f"{text} ps={space:g}u"


def _bent_unit(layout: db.Layout, kind: str, width: float, length: float, bends: int,
               space) -> db.Cell:
    parameters = {"w": f"{width:g}u", "l": f"{length:g}u", "b": bends}
    if space is not None:
        parameters["ps"] = f"{space:g}u"
    device = pcell.pcell(layout, "rppd", parameters)
    if kind == "rppd":
        return device

    # rsil from the rppd drawing
    unit = layout.create_cell(f"rsil_bent_{length:g}_{bends}")
    unit.copy_tree(device)
    for name in ("pSD", "SalBlock", "TEXT"):
        unit.shapes(layout.layer(*tech.layer(name))).clear()
    body = db.Region(unit.shapes(layout.layer(*tech.layer("PolyRes"))))
    unit.shapes(layout.layer(*tech.layer("RES"))).insert(body)
    return unit


def bent(folder: Path) -> tuple:
    """The BENT units side by side in one ptap ring, each end strapped
    straight down or up from its pad to its pin, A below or B above."""
    drawing = _drawing("extract_bent")
    layout = drawing.layout
    units, x = [], 0.0
    for name, kind, width, length, bends, space in BENT:
        unit = _bent_unit(layout, kind, width, length, bends, space)
        extent = unit.dbbox()
        shift = db.DVector(x - extent.left, 0.0)
        drawing.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(shift)))
        pads = [box.moved(shift) for box in boxes(layout, unit, "Metal1")]
        if len(pads) != 2:
            raise RuntimeError(f"{name}: {len(pads)} Metal1 pads")
        units.append((name, extent.center().y, pads))
        x += extent.width() + BENT_PITCH

    # Straps, the lower or left pad of each unit to A and the other to B
    low = min(box.bottom for *_, pads in units for box in pads) - BENT_STRAP
    high = max(box.top for *_, pads in units for box in pads) + BENT_STRAP
    for name, middle, pads in units:
        for pin, pad in zip("AB", sorted(pads, key=lambda box: (box.bottom, box.left))):
            text = f"{pin}{name[2:]}"
            if pad.center().y < middle:
                drawing.box("Metal1", pad.left, low, pad.right, pad.bottom)
                drawing.label("Metal1", text, db.DBox(pad.left, low, pad.right, low + PIN))
            else:
                drawing.box("Metal1", pad.left, pad.top, pad.right, high)
                drawing.label("Metal1", text, db.DBox(pad.left, high - PIN, pad.right, high))
    _ring(drawing, db.DBox(0, low, x - BENT_PITCH, high))
    ports = [f"{pin}{name[2:]}" for name, *_ in BENT for pin in "AB"] + ["SUB"]
    return _write(drawing, folder, ports, [bent_call(*unit) for unit in BENT])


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
