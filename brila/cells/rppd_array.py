# ==========================================================================
# rppd_array.py  interleaved rppd pair with dummies and ring
# ==========================================================================
"""Two matched rppd resistors of N equal units each, interleaved ABAB.

Every unit is its own instance of the kit's rppd PCell, standing upright
in one row with a dummy at each end. The units of a half are joined either
in parallel, for a low value such as a load, or in series, for a high value
such as a bias resistor. Metal1 risers lead from each head to Metal2 tracks
above and below the row. Half B's routing is half A's turned through 180
degrees about the row's centre, which maps every A unit onto a B unit, so
both halves see the same straps, vias and track lengths. A ptap ring
closes the cell, and each dummy's heads are tied to it on Metal1.
"""

from dataclasses import dataclass

import klayout.db as db

from brila import pcell, place, route, tech
from brila.cells import guard_ring
from brila.cells.built import Built, size_label

PORTS = ["A1", "A2", "B1", "B2", "SUB"]
CONNECTIONS = ("parallel", "series")
UNITS_RANGE = (1, 16)
WIDTH_RANGE = (0.5, 10.0)           # um, the kit's rppd minimum width upward
LENGTH_RANGE = (0.5, 100.0)         # um

UNIT_GAP = 1.00             # GatPoly to GatPoly between units, um
CLEARANCE = 0.60            # head pad to the nearest track, um
TRACK_PARALLEL = 6.00       # Metal2 track width of a parallel half, um
TRACK_SERIES = 2.00         # and of a series half's jumpers, um
TRACK_SPACE = 0.60          # between the two tracks on one side, um
PORT_REACH = 2.00           # track run past the outer units to its pin, um
PIN = 2.00                  # length of a pin along its track, um
RING_CLEARANCE = 1.00       # contents to the ring's inner edge, um


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

def check(units: int, width: float, length: float, connection: str) -> None:
    if connection not in CONNECTIONS:
        raise ValueError(f"connection must be one of {', '.join(CONNECTIONS)}, "
                         f"got {connection!r}")
    low = 2 if connection == "series" else UNITS_RANGE[0]
    pcell.check_integer("units", units, low, UNITS_RANGE[1])
    for label, value, (least, most) in (("width", width, WIDTH_RANGE),
                                        ("length", length, LENGTH_RANGE)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{label} must be a number of um, got {value!r}")
        if not least <= value <= most:
            raise ValueError(f"{label} must be from {least} to {most} um, got {value}")
        if abs(tech.snap(value) - value) > 1e-9:
            raise ValueError(f"{label} {value} um is off the {tech.grid()} um grid")


def name(units: int, width: float, length: float, connection: str = "parallel") -> str:
    return f"rppd_array_{connection[0]}{units}_w{size_label(width)}_l{size_label(length)}"


# --------------------------------------------------------------------------
# Unit geometry
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    cell: db.Cell
    poly: db.DBox           # heads and body, unit-local um
    low: db.DBox            # Metal1 pad of the lower head
    high: db.DBox           # Metal1 pad of the upper head


def unit(layout: db.Layout, width: float, length: float) -> Unit:
    cell = pcell.pcell(layout, "rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0})
    drawing = route.Drawing(layout, cell)

    # The body is drawn on PolyRes alone, between the two GatPoly heads.
    heads, body, pads = (drawing.merged_boxes(layer, key=lambda box: box.bottom)
                         for layer in ("GatPoly", "PolyRes", "Metal1"))
    if len(heads) != 2 or len(body) != 1 or len(pads) != 2:
        raise RuntimeError(f"rppd: expected two GatPoly heads, one PolyRes body and two "
                           f"Metal1 pads, found {len(heads)}, {len(body)} and {len(pads)}")
    return Unit(cell, heads[0] + body[0] + heads[1], pads[0], pads[1])


# --------------------------------------------------------------------------
# Half A's routing, turned for half B
# --------------------------------------------------------------------------

class Routing:
    """Boxes and via areas of one half, drawn as given and turned about a centre."""

    def __init__(self):
        self.boxes = []         # (layer, DBox)
        self.vias = []          # DBox of Metal1 to Metal2 cuts
        self.pins = []          # (port, DBox) on Metal2
        self.names = []         # (inner net, DPoint) on Metal2

    def box(self, layer: str, left: float, bottom: float, right: float, top: float) -> None:
        self.boxes.append((layer, db.DBox(left, bottom, right, top)))

    def draw(self, drawing: route.Drawing, turn: db.DTrans, names: dict) -> None:
        for layer, box in self.boxes:
            moved = box.transformed(turn)
            drawing.box(layer, moved.left, moved.bottom, moved.right, moved.top)
        rule = route.cut_rule("Metal1", "Metal2")
        for area in self.vias:
            drawing.cuts(rule, area.transformed(turn))
        for port, box in self.pins:
            drawing.label("Metal2", names[port], box.transformed(turn))
        for net, point in self.names:
            drawing.name("Metal2", names.get(net, net), turn * point)


# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------

def build(units: int, width: float, length: float, connection: str = "parallel") -> Built:
    check(units, width, length, connection)
    layout = pcell.new_layout()
    cell = layout.create_cell(name(units, width, length, connection))
    drawing = route.Drawing(layout, cell)
    unit_ = unit(layout, width, length)
    pattern = place.with_dummies(place.interleaved(units))[0]
    pitch = unit_.poly.width() + UNIT_GAP

    # Units, lower-left of the first GatPoly at the origin
    origins = []
    for column in range(len(pattern)):
        x = column * pitch - unit_.poly.left
        y = -unit_.poly.bottom
        origins.append((x, y))
        cell.insert(db.DCellInstArray(unit_.cell.cell_index(),
                                      db.DTrans(db.DVector(x, y))))

    def pad(column: int, end: str) -> db.DBox:
        box = unit_.high if end == "high" else unit_.low
        return box.moved(db.DVector(*origins[column]))

    # Track heights, nearest first on each side. A parallel half's tracks carry
    # its whole current, so they are wider.
    track = TRACK_PARALLEL if connection == "parallel" else TRACK_SERIES
    top = unit_.high.top - unit_.poly.bottom
    bottom = unit_.low.bottom - unit_.poly.bottom
    step = track + TRACK_SPACE
    upper = [(top + CLEARANCE + index * step, top + CLEARANCE + index * step + track)
             for index in range(2)]
    lower = [(bottom - CLEARANCE - index * step - track, bottom - CLEARANCE - index * step)
             for index in range(2)]

    # Half A: upper ends on the near upper track, lower ends on the far lower one
    tracks = {"high": upper[0], "low": lower[1]}
    columns = [index for index, letter in enumerate(pattern) if letter == "A"]
    routing = Routing()

    def riser(column: int, end: str) -> None:
        head = pad(column, end)
        low, high = tracks[end]
        if end == "high":
            routing.box("Metal1", head.left, head.bottom, head.right, high)
        else:
            routing.box("Metal1", head.left, low, head.right, head.top)
        routing.vias.append(db.DBox(head.left, low, head.right, high))

    def run(end: str, left: float, right: float, port: str = None, side: int = 0,
            net: str = None) -> None:
        low, high = tracks[end]
        routing.box("Metal2", left, low, right, high)
        if net:
            routing.names.append((net, db.DPoint((left + right) / 2, (low + high) / 2)))
        if port:
            x = left if side < 0 else right - PIN
            routing.pins.append((port, db.DBox(x, low, x + PIN, high)))

    array_left = -UNIT_GAP / 2
    array_right = len(pattern) * pitch - UNIT_GAP / 2
    first, last = pad(columns[0], "high"), pad(columns[-1], "high")
    for column in columns:
        riser(column, "high")
        riser(column, "low")
    lines = []
    if connection == "parallel":
        run("high", array_left - PORT_REACH, last.right, "A1", -1)
        run("low", array_left - PORT_REACH, last.right, "A2", -1)
        lines = [("A1", "A2")] * units
    else:
        # Neighbours join at the upper track, then the lower, in turn. Each
        # joint carries its net's name, by which the own extraction matches it.
        nodes = ["A1"] + [f"A_{index}" for index in range(1, units)] + ["A2"]
        for index in range(units - 1):
            end = "high" if index % 2 == 0 else "low"
            run(end, pad(columns[index], end).left, pad(columns[index + 1], end).right,
                net=nodes[index + 1])
        run("low", array_left - PORT_REACH, first.right, "A1", -1)
        free = "low" if units % 2 == 0 else "high"
        run(free, pad(columns[-1], free).left, array_right + PORT_REACH, "A2", 1)
        for index in range(units):
            ends = (nodes[index], nodes[index + 1])
            lines.append(ends if index % 2 == 0 else ends[::-1])

    # Both halves, turned about the row's centre
    extent = db.DBox()
    for column in range(len(pattern)):
        extent += unit_.poly.moved(db.DVector(*origins[column]))
    centre = extent.center()
    for _, box in routing.boxes:
        extent += box
    turn = db.DTrans(2, False, db.DVector(2 * centre.x, 2 * centre.y))
    routing.draw(drawing, db.DTrans(), {"A1": "A1", "A2": "A2"})
    routing.draw(drawing, turn, {"A1": "B2", "A2": "B1", **{
        f"A_{index}": f"B_{index}" for index in range(1, units)}})
    extent += extent.transformed(turn)

    # Ring, then the dummies' heads tied to it
    inner = extent.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    guard_ring.draw(drawing, inner)
    guard_ring.label(drawing, inner)
    reach = guard_ring.WIDTH / 2
    for column in (0, len(pattern) - 1):
        for end in ("low", "high"):
            head = pad(column, end)
            if column == 0:
                drawing.box("Metal1", inner.left - reach, head.bottom, head.right, head.top)
            else:
                drawing.box("Metal1", head.left, head.bottom, inner.right + reach, head.top)

    # Netlist, units left to right, B's ends turned with its routing
    size = f"w={width:g}u l={length:g}u"
    netlist = [f".subckt {cell.name} {' '.join(PORTS)}"]
    swap = {"A1": "B2", "A2": "B1"}
    a_lines = iter(lines)
    b_lines = list(reversed(lines))
    counters = {}
    for column, letter in enumerate(pattern):
        counters[letter] = counters.get(letter, 0) + 1
        label = f"X{letter}{counters[letter]}"
        if letter == place.DUMMY:
            netlist.append(f"{label} SUB SUB SUB rppd {size}")
            continue
        if letter == "A":
            ends = next(a_lines)
        else:
            ends = tuple(swap.get(node, node.replace("A_", "B_"))
                         for node in b_lines[counters[letter] - 1])
        netlist.append(f"{label} {ends[0]} {ends[1]} SUB rppd {size}")
    netlist.append(f".ends {cell.name}")
    return Built(layout, cell, PORTS, netlist, {
        "units": units, "w": f"{width:g}u", "l": f"{length:g}u",
        "connection": connection, "pattern": pattern})
