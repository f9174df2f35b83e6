# ==========================================================================
# hv_mirror.py  common-centroid sg13_hv current mirror
# ==========================================================================
"""A 1:K current mirror of sg13_hv_nmos or sg13_hv_pmos units.

Every unit is its own two-finger instance of equal W and L, with its
source strips outside and its drain strip in the middle. The input side A
is diode-connected. The first row has its gates up, the second is turned
upside down, so both rows share one gate trunk between them and keep their
source and drain trunks outside. A dummy ends every row, and a ptap ring
(nmos) or an ntap ring in one NWell (pmos) closes the cell.
"""

from dataclasses import dataclass

import klayout.db as db

from brila import pcell, place, route, tech
from brila.cells import guard_ring
from brila.cells.built import Built, size_label

KINDS = {
    "nmos": {"pcell": "nmosHV", "model": "sg13_hv_nmos", "body": "SUB", "ring": "ptap"},
    "pmos": {"pcell": "pmosHV", "model": "sg13_hv_pmos", "body": "WELL", "ring": "ntap"},
}
FINGERS = 2
WIDTH_RANGE = (1.0, 20.0)           # total unit width, um
LENGTH_RANGE = (0.5, 10.0)          # um, above the kit's 0.45 um nmos minimum
DEFAULT_UNITS = {1: 4}              # input units when the ratio names none

UNIT_GAP = 1.00             # Activ to Activ between units, um
TRUNK = 1.00                # Metal3 trunk and Metal4 column width, um
TRUNK_SPACE = 0.60          # between trunks and between columns, um
CLEARANCE = 0.60            # gate head or Activ edge to the nearest trunk, um
STRAP = 0.50                # source and drain strap width below the Activ, um
RISER = 0.50                # gate riser width, um
HEAD_POLY = (0.10, 0.60)    # GatPoly head, above the Activ's top edge, um
HEAD_METAL = (0.20, 0.60)   # its Metal1, clear of the source and drain strips, um
TIE = 0.80                  # height of a dummy's Metal1 tie to the ring, um
RING_CLEARANCE = 1.00       # contents to the ring's inner edge, um
GATE_OXIDE = 0.62           # ThickGateOx past the Activ of every unit, um


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

def check(kind: str, factor: int, units: int, width: float, length: float) -> None:
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, got {kind!r}")
    pcell.check_integer("factor", factor, 1, 8)
    pcell.check_integer("units", units, 1, 8)
    for name, value, (low, high) in (("width", width, WIDTH_RANGE),
                                     ("length", length, LENGTH_RANGE)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} must be a number of um, got {value!r}")
        if not low <= value <= high:
            raise ValueError(f"{name} must be from {low} to {high} um, got {value}")
        if abs(tech.snap(value) - value) > 1e-9 or abs(tech.snap(value / FINGERS)
                                                       - value / FINGERS) > 1e-9:
            raise ValueError(f"{name} {value} um does not split onto the "
                             f"{tech.grid()} um grid")
    place.ratio(units, factor, 2)


def default_units(factor: int) -> int:
    return DEFAULT_UNITS.get(factor, 2)


def name(kind: str, factor: int, units: int = None, width: float = 6.0,
         length: float = 2.0) -> str:
    units = default_units(factor) if units is None else units
    text = f"hv_{kind[0]}mirror_1to{factor}"
    if units != default_units(factor):
        text += f"_u{units}"
    if (width, length) != (6.0, 2.0):
        text += f"_w{size_label(width)}_l{size_label(length)}"
    return text


# --------------------------------------------------------------------------
# Unit geometry
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    cell: db.Cell
    activ: db.DBox          # unit-local um
    strips: list            # Metal1 source and drain strips, left to right
    fingers: list           # GatPoly fingers, left to right


def unit(layout: db.Layout, kind: str, width: float, length: float) -> Unit:
    cell = pcell.pcell(layout, KINDS[kind]["pcell"], {
        "w": f"{width:g}u", "l": f"{length:g}u", "ng": FINGERS})
    drawing = route.Drawing(layout, cell)
    activ, strips, fingers = (drawing.merged_boxes(layer, key=lambda box: box.left)
                              for layer in ("Activ", "Metal1", "GatPoly"))
    if len(activ) != 1 or len(strips) != FINGERS + 1 or len(fingers) != FINGERS:
        raise RuntimeError(f"{KINDS[kind]['pcell']}: expected one Activ, {FINGERS + 1} "
                           f"Metal1 strips and {FINGERS} fingers, found {len(activ)}, "
                           f"{len(strips)} and {len(fingers)}")
    return Unit(cell, activ[0], strips, fingers)


# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------

class Row:
    """One row of units; local y runs from the sources toward the gates."""

    def __init__(self, drawing: route.Drawing, unit_: Unit, base: float, sign: int):
        self.drawing = drawing
        self.unit = unit_
        self.base = base
        self.sign = sign

    def y(self, local: float) -> float:
        return self.base + self.sign * local

    def box(self, layer: str, left: float, low: float, right: float, high: float) -> db.DBox:
        first, second = sorted((self.y(low), self.y(high)))
        return self.drawing.box(layer, left, first, right, second)

    def span(self, left: float, low: float, right: float, high: float) -> db.DBox:
        first, second = sorted((self.y(low), self.y(high)))
        return db.DBox(left, first, right, second)

    def place(self, x: float) -> None:
        activ = self.unit.activ
        if self.sign > 0:
            trans = db.DTrans(x - activ.left, self.base - activ.bottom)
        else:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x - activ.left, self.base + activ.bottom))
        self.drawing.cell.insert(db.DCellInstArray(self.unit.cell.cell_index(), trans))


def _rows_layout(unit_: Unit) -> dict:
    """Local heights of the trunks, measured from the Activ's bottom edge."""
    height = unit_.activ.height()
    pitch = TRUNK + TRUNK_SPACE
    gate_low = height + HEAD_METAL[1] + CLEARANCE
    return {
        "height": height,
        "gate": (gate_low, gate_low + TRUNK),
        "S":    (-CLEARANCE - TRUNK, -CLEARANCE),
        "IN":   (-CLEARANCE - TRUNK - pitch, -CLEARANCE - pitch),
        "OUT":  (-CLEARANCE - TRUNK - 2 * pitch, -CLEARANCE - 2 * pitch),
    }


# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------

def build(kind: str, factor: int, units: int = None, width: float = 6.0,
          length: float = 2.0) -> Built:
    units = default_units(factor) if units is None else units
    check(kind, factor, units, width, length)
    settings = KINDS[kind]
    body = settings["body"]
    ports = ["IN", "OUT", "S", body]
    drain = {"A": "IN", "B": "OUT"}

    layout = pcell.new_layout()
    cell = layout.create_cell(name(kind, factor, units, width, length))
    drawing = route.Drawing(layout, cell)
    unit_ = unit(layout, kind, width, length)
    levels = _rows_layout(unit_)
    pattern = place.with_dummies(place.ratio(units, factor, 2))
    pitch = unit_.activ.width() + UNIT_GAP
    activ_left, activ_bottom = unit_.activ.left, unit_.activ.bottom

    # Rows mirrored about the shared gate trunk
    gate_middle = sum(levels["gate"]) / 2
    rows = [Row(drawing, unit_, 0.0, 1), Row(drawing, unit_, 2 * gate_middle, -1)]

    # Units, straps and gate heads
    lines, counters = [], {}
    spans = {}                              # (row, net) -> [left, right]
    ties = []
    for row_index, (row, letters) in enumerate(zip(rows, pattern)):
        for column, letter in enumerate(letters):
            x = column * pitch
            row.place(x)
            counters[letter] = counters.get(letter, 0) + 1
            label = f"X{letter}{counters[letter]}"
            shift = x - activ_left
            strips = [strip.moved(db.DVector(shift, -activ_bottom)) for strip in unit_.strips]
            fingers = [finger.moved(db.DVector(shift, -activ_bottom))
                       for finger in unit_.fingers]
            height = levels["height"]
            head_left, head_right = fingers[0].left, fingers[-1].right

            # Gate head over both fingers
            row.box("GatPoly", head_left, height + HEAD_POLY[0], head_right,
                    height + HEAD_POLY[1])
            contacts = row.span(head_left, height + HEAD_POLY[0], head_right,
                                height + HEAD_POLY[1])
            drawing.cuts(route.contact_rule(), contacts)

            if letter == place.DUMMY:
                lines.append(f"{label} {body} {body} {body} {body} {settings['model']} "
                             f"w={width:g}u l={length:g}u ng={FINGERS}")
                row.box("Metal1", strips[0].left, height + HEAD_METAL[0],
                        strips[-1].right, height + HEAD_METAL[1])
                for strip in strips:
                    row.box("Metal1", strip.left, 0, strip.right, height + HEAD_METAL[0])
                outer = strips[0] if column == 0 else strips[-1]
                ties.append((row, outer, -1 if column == 0 else 1))
                continue

            net = drain[letter]
            lines.append(f"{label} {net} IN S {body} {settings['model']} "
                         f"w={width:g}u l={length:g}u ng={FINGERS}")
            row.box("Metal1", head_left, height + HEAD_METAL[0], head_right,
                    height + HEAD_METAL[1])

            # Gate riser to the shared trunk
            middle = (head_left + head_right) / 2
            low, high = levels["gate"]
            row.box("Metal1", middle - RISER / 2, height + HEAD_METAL[0],
                    middle + RISER / 2, high)
            drawing.stack(row.span(middle - RISER / 2, low, middle + RISER / 2, high),
                          "Metal1", "Metal3")
            _widen(spans, ("gate", "IN"), middle - RISER / 2, middle + RISER / 2)

            # Sources outside, drain in the middle, each down to its trunk
            for index, strip in enumerate(strips):
                target = "S" if index % 2 == 0 else net
                low, high = levels[target]
                centre = (strip.left + strip.right) / 2
                row.box("Metal1", strip.left, low, strip.right, height)
                row.box("Metal1", centre - STRAP / 2, low, centre + STRAP / 2, 0)
                drawing.stack(row.span(centre - STRAP / 2, low, centre + STRAP / 2, high),
                              "Metal1", "Metal3")
                _widen(spans, (row_index, target), centre - STRAP / 2, centre + STRAP / 2)

    # Side columns for S, IN and OUT
    array_right = len(pattern[0]) * pitch - UNIT_GAP
    first = -CLEARANCE - TRUNK
    second = first - TRUNK - TRUNK_SPACE
    columns = {"S_left": first, "IN": second,
               "S_right": array_right + CLEARANCE,
               "OUT": array_right + CLEARANCE + TRUNK + TRUNK_SPACE}

    # Trunks out to their columns
    trunks = []
    for (row_index, net), (left, right) in spans.items():
        if net == "S":
            left, right = columns["S_left"], columns["S_right"] + TRUNK
        elif net == "IN":
            left = columns["IN"]
        else:
            right = columns["OUT"] + TRUNK
        if row_index == "gate":
            low, high = levels["gate"]
            trunk = rows[0].span(left, low, right, high)
        else:
            low, high = levels[net]
            trunk = rows[row_index].span(left, low, right, high)
        drawing.box("Metal3", trunk.left, trunk.bottom, trunk.right, trunk.top)
        trunks.append((net, trunk))

    # Metal4 columns join the trunks of each net
    extent = db.DBox()
    for net, trunk in trunks:
        extent += trunk
    for key, x in columns.items():
        net = key.split("_")[0]
        mine = [trunk for name_, trunk in trunks if name_ == net]
        column = drawing.box("Metal4", x, min(box.bottom for box in mine), x + TRUNK,
                             max(box.top for box in mine))
        for trunk in mine:
            drawing.stack(db.DBox(x, trunk.bottom, x + TRUNK, trunk.top), "Metal3", "Metal4")
        extent += column
        if key != "S_right":
            middle = column.center().y
            drawing.label("Metal4", net, db.DBox(x, middle - TRUNK / 2, x + TRUNK,
                                                 middle + TRUNK / 2))

    # One ThickGateOx shape covers every unit, so that no gap between two
    # units falls under the kit's oxide spacing.
    oxide = db.DBox()
    for row in rows:
        oxide += row.span(-GATE_OXIDE, -GATE_OXIDE, array_right + GATE_OXIDE,
                          levels["height"] + GATE_OXIDE)
    drawing.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    extent += oxide

    # Ring, then the dummies' ties to it
    inner = extent.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    guard_ring.draw(drawing, inner, kind=settings["ring"])
    guard_ring.label(drawing, inner, port=body)
    reach = guard_ring.WIDTH / 2
    for row, strip, side in ties:
        middle = levels["height"] / 2
        if side < 0:
            row.box("Metal1", inner.left - reach, middle - TIE / 2, strip.right,
                    middle + TIE / 2)
        else:
            row.box("Metal1", strip.left, middle - TIE / 2, inner.right + reach,
                    middle + TIE / 2)

    netlist = ([f".subckt {cell.name} {' '.join(ports)}"] + lines + [f".ends {cell.name}"])
    return Built(layout, cell, ports, netlist, {
        "kind": kind, "ratio": f"1:{factor}", "units": units, "w": f"{width:g}u",
        "l": f"{length:g}u", "ng": FINGERS, "pattern": "/".join(pattern)})


def _widen(spans: dict, key, left: float, right: float) -> None:
    if key in spans:
        spans[key] = [min(spans[key][0], left), max(spans[key][1], right)]
    else:
        spans[key] = [left, right]
