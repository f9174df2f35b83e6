# ==========================================================================
# extract_mos_layouts.py  hv MOS units drawn for the extractor's tests
# ==========================================================================
"""Each function draws one cell into `folder` and returns (gds, schematic).

The PCell draws no gate contact, so each unit's fingers are joined by a
GatPoly bar that ends right of the Activ in a head with Cont and Metal1.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from brila import pcell, route, tech
from brila.cells import guard_ring

WIDTH          = 4.0        # total gate width of a unit, um
LENGTH         = 2.0        # gate length, um
BAR            = 0.40       # GatPoly bar over the fingers and its head, um
HEAD_GAP       = 0.40       # Activ edge to the gate head, um
RAIL           = 0.50       # Metal1 rails and gate line, um
RAIL_GAP       = 0.60       # bar or Activ to the nearest rail, um
PIN            = 0.50       # side of a pin box, um
UNIT_PITCH     = 10.0       # between unit origins, um
RING_MARGIN    = 1.50       # drawn routing to the ring's inner edge, um
RING_WIDTH     = 0.80       # um
WELL_ENCLOSURE = 0.62       # NWell around the ntap ring's Activ, um
STRAP_LENGTH   = 60.0       # source strap, pin edge to the source strip, um
STRAP_WIDTH    = 1.0        # um

MODELS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}
BODY   = {"nmosHV": "SUB", "pmosHV": "NW"}


# --------------------------------------------------------------------------
# One unit
# --------------------------------------------------------------------------

@dataclass
class Unit:
    sources: list               # Metal1 strips, DBox in the cell
    drains: list
    pad: db.DBox                # Metal1 over the gate head
    activ: db.DBox
    bar_top: float


def _boxes(layout: db.Layout, cell: db.Cell, name: str) -> list:
    number, datatype = tech.layer(name)
    region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda box: box.left)


def unit(drawing: route.Drawing, kind: str, x: float, ng: int,
         gate_contact: bool = True) -> Unit:
    layout = drawing.layout
    device = pcell.pcell(layout, kind, {"w": f"{WIDTH:g}u", "l": f"{LENGTH:g}u", "ng": ng})
    drawing.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, 0)))
    shift = db.DVector(x, 0)
    strips = [box.moved(shift) for box in _boxes(layout, device, "Metal1")]
    fingers = [box.moved(shift) for box in _boxes(layout, device, "GatPoly")]
    activ = _boxes(layout, device, "Activ")[0].moved(shift)
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise RuntimeError(f"{kind} ng={ng}: {len(strips)} Metal1 strips, "
                           f"{len(fingers)} gate fingers")

    # Gate bar and head
    bottom = fingers[0].top
    head_left = activ.right + HEAD_GAP
    drawing.box("GatPoly", fingers[0].left, bottom, head_left + BAR, bottom + BAR)
    head = db.DBox(head_left, bottom, head_left + BAR, bottom + BAR)
    if gate_contact:
        drawing.cuts(route.contact_rule(), head)
    drawing.box("Metal1", head.left, head.bottom, head.right, head.top)
    return Unit(strips[0::2], strips[1::2], head, activ, bottom + BAR)


def _rails(drawing: route.Drawing, item: Unit) -> dict:
    """Source rail below, drain rail above, gate line up from the pad."""
    low = item.activ.bottom - RAIL_GAP - RAIL
    high = item.bar_top + RAIL_GAP
    rails = {}
    if len(item.sources) > 1:
        rails["S"] = drawing.box("Metal1", item.sources[0].left, low,
                                 item.sources[-1].right, low + RAIL)
        for strip in item.sources:
            drawing.box("Metal1", strip.left, low, strip.right, strip.bottom)
    else:
        strip = item.sources[0]
        rails["S"] = drawing.box("Metal1", strip.left - RAIL, low, strip.right, low + RAIL)
        drawing.box("Metal1", strip.left, low, strip.right, strip.bottom)
    rails["D"] = drawing.box("Metal1", item.drains[0].left - RAIL / 2, high,
                             item.drains[-1].right + RAIL / 2, high + RAIL)
    for strip in item.drains:
        drawing.box("Metal1", strip.left, strip.top, strip.right, high)
    top = high + RAIL + RAIL_GAP + RAIL
    rails["G"] = drawing.box("Metal1", item.pad.left, item.pad.bottom,
                             item.pad.left + RAIL, top)
    return rails


def _label(drawing: route.Drawing, text: str, box: db.DBox, at_top: bool = False) -> None:
    y = box.top - PIN if at_top else box.bottom
    drawing.label("Metal1", text, db.DBox(box.left, y, box.left + PIN, y + PIN))


# --------------------------------------------------------------------------
# Body rings
# --------------------------------------------------------------------------

def _ring(drawing: route.Drawing, kind: str, inner: db.DBox, taps: bool = True,
          well_label: bool = False) -> db.DBox:
    if kind == "nmosHV":
        outer = guard_ring.draw(drawing, inner, RING_WIDTH)
        guard_ring.label(drawing, inner, RING_WIDTH)
        return outer

    # ntap: N+ Activ in NWell, with Cont and Metal1
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    dbu = drawing.layout.dbu
    ring = db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
    drawing.region("Activ", ring)
    drawing.region("Metal1", ring)
    well = outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
    drawing.box("NWell", well.left, well.bottom, well.right, well.top)
    if well_label:
        drawing.cell.shapes(drawing.index("NWell.text")).insert(
            db.DText(BODY[kind], db.DTrans(well.left + PIN, well.bottom + PIN)))
    rule = route.contact_rule()
    gap = rule.space
    if taps:
        drawing.cuts(rule, db.DBox(outer.left, outer.bottom, outer.right, inner.bottom))
        drawing.cuts(rule, db.DBox(outer.left, inner.top, outer.right, outer.top))
        drawing.cuts(rule, db.DBox(outer.left, inner.bottom + gap, inner.left, inner.top - gap))
        drawing.cuts(rule, db.DBox(inner.right, inner.bottom + gap, outer.right, inner.top - gap))
    drawing.label("Metal1", BODY[kind], db.DBox(inner.left - RING_WIDTH, inner.bottom,
                                                inner.left, inner.bottom + RING_WIDTH))
    return outer


def _tie(drawing: route.Drawing, rails: dict, inner: db.DBox) -> None:
    """A dummy's rails and gate line run straight to the ring."""
    source, drain, gate = rails["S"], rails["D"], rails["G"]
    drawing.box("Metal1", source.left, inner.bottom, source.left + RAIL, source.bottom)
    drawing.box("Metal1", drain.left, drain.top, drain.left + RAIL, inner.top)
    drawing.box("Metal1", gate.left, gate.top, gate.right, inner.top)


# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

def _drawing(name: str) -> route.Drawing:
    layout = pcell.new_layout()
    return route.Drawing(layout, layout.create_cell(name))


def _write(drawing: route.Drawing, folder: Path, ports: list, calls: list,
           source: str = "extract_mos_layouts.py") -> tuple:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = drawing.cell.name
    gds = folder / f"{name}.gds"
    schematic = folder / f"{name}.spice"
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(drawing.cell.cell_index())
    drawing.layout.write(str(gds), options)
    lines = [f"* {name}  drawn by tests/cases/{source}",
             f".subckt {name} {' '.join(ports)}", *calls, f".ends {name}"]
    schematic.write_text("\n".join(lines) + "\n")
    return gds, schematic


def call(name: str, nets: list, kind: str, ng: int, width: float = WIDTH) -> str:
    return f"{name} {' '.join(nets)} {MODELS[kind]} w={width:g}u l={LENGTH:g}u ng={ng}"


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------

def single(folder: Path, kind: str, ng: int, schematic_width: float = WIDTH,
           gate_contact: bool = True, well_taps: bool = True,
           well_label: bool = False) -> tuple:
    """One unit with labelled D, G and S, inside its body ring. Without
    gate_contact its gate head has no Cont, without well_taps an ntap ring
    has no Cont, and well_label names the NWell itself after the body."""
    suffix = (("" if gate_contact else "_open_gate") + ("" if well_taps else "_open_well")
              + ("_named_well" if well_label else ""))
    drawing = _drawing(f"extract_{kind.lower()}_ng{ng}{suffix}")
    item = unit(drawing, kind, 0.0, ng, gate_contact)
    rails = _rails(drawing, item)
    _label(drawing, "D", rails["D"])
    _label(drawing, "G", rails["G"], at_top=True)
    _label(drawing, "S", rails["S"])
    extent = db.DBox(rails["S"].left, rails["S"].bottom, rails["G"].right, rails["G"].top)
    _ring(drawing, kind, extent.enlarged(RING_MARGIN, RING_MARGIN), well_taps, well_label)
    body = BODY[kind]
    return _write(drawing, folder, ["D", "G", "S", body],
                  [call("XM1", ["D", "G", "S", body], kind, ng, schematic_width)])


def strapped_source(folder: Path) -> tuple:
    """One nmosHV unit of one finger whose source strip is fed only by a long
    Metal1 strap from the left, with the S pin at the strap's far end."""
    kind = "nmosHV"
    drawing = _drawing("extract_nmos_strap")
    item = unit(drawing, kind, 0.0, 1)
    drain, source = item.drains[0], item.sources[0]
    high = item.bar_top + RAIL_GAP
    rail = drawing.box("Metal1", drain.left - RAIL / 2, high, drain.right + RAIL / 2, high + RAIL)
    drawing.box("Metal1", drain.left, drain.top, drain.right, high)
    top = high + RAIL + RAIL_GAP + RAIL
    gate = drawing.box("Metal1", item.pad.left, item.pad.bottom, item.pad.left + RAIL, top)

    middle = item.activ.center().y
    left = source.left - STRAP_LENGTH - PIN
    strap = drawing.box("Metal1", left, middle - STRAP_WIDTH / 2, source.left,
                        middle + STRAP_WIDTH / 2)
    drawing.label("Metal1", "S", db.DBox(left, strap.bottom, left + PIN, strap.top))
    _label(drawing, "D", rail)
    _label(drawing, "G", gate, at_top=True)
    extent = db.DBox(left, item.activ.bottom - RAIL_GAP, gate.right, gate.top)
    _ring(drawing, kind, extent.enlarged(RING_MARGIN, RING_MARGIN))
    return _write(drawing, folder, ["D", "G", "S", "SUB"],
                  [call("XM1", ["D", "G", "S", "SUB"], kind, 1)])


def with_dummy(folder: Path, kind: str, ng: int = 2) -> tuple:
    """An active unit and a dummy beside it, whose d, g and s sit on the body."""
    drawing = _drawing(f"extract_{kind.lower()}_dummy")
    body = BODY[kind]
    active = _rails(drawing, unit(drawing, kind, 0.0, ng))
    dummy = _rails(drawing, unit(drawing, kind, UNIT_PITCH, ng))
    _label(drawing, "D", active["D"])
    _label(drawing, "G", active["G"], at_top=True)
    _label(drawing, "S", active["S"])
    extent = db.DBox(active["S"].left, active["S"].bottom, dummy["G"].right, dummy["G"].top)
    inner = extent.enlarged(RING_MARGIN, RING_MARGIN)
    _ring(drawing, kind, inner)
    _tie(drawing, dummy, inner)
    return _write(drawing, folder, ["D", "G", "S", body],
                  [call("XM1", ["D", "G", "S", body], kind, ng),
                   call("XM2", [body, body, body, body], kind, ng)])
