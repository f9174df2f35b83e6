# ==========================================================================
# npn_rows.py  npn13G2 unit rows with straps and trunks
# ==========================================================================
"""Rows of npn13G2 units, each unit its own instance, strapped to trunks.

Each row keeps every unit in the same orientation. Collector plates run up
on Metal1 to Metal3 trunks above the row, base plates run down to trunks
below it, and the emitters join a Metal3 trunk laid over the row. Two rows
are joined by Metal4 columns at the sides (collector and base nets) and at
the centre (emitter).
"""

from dataclasses import dataclass, field

import klayout.db as db

from brila import pcell, place, route

CLEARANCE = 0.60            # unit edge to the nearest trunk, um
TRUNK_SPACE = 0.60          # between trunks and between joiner columns, um
STRAP = 0.75                # width of a dummy's tie strap, um
TIE = 0.80                  # height of a dummy's Metal1 tie to the ring, um
OVERLAP = 0.10              # strap overlap onto a unit's bar, um


# --------------------------------------------------------------------------
# Unit geometry
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    cell: db.Cell
    nx: int
    box: db.DBox            # implant extent, unit-local um
    collector: db.DBox      # Metal1 bar
    base: db.DBox           # Metal1 bar
    emitter: db.DBox        # Metal2 bar


def unit(layout: db.Layout, nx: int) -> Unit:
    """Read the terminal bars of one PCell variant from its pin layers."""
    cell = pcell.npn13g2(layout, nx)
    drawing = route.Drawing(layout, cell)
    metal1 = sorted((shape.dbbox() for shape in cell.shapes(drawing.index("Metal1.pin")).each()),
                    key=lambda box: box.center().y)
    metal2 = [polygon.bbox().to_dtype(layout.dbu) for polygon in
              db.Region(cell.begin_shapes_rec(drawing.index("Metal2"))).merged().each()]
    if len(metal1) != 2 or len(metal2) != 1:
        raise RuntimeError(f"npn13G2 Nx={nx}: expected two Metal1 pins and one Metal2 bar, "
                           f"found {len(metal1)} and {len(metal2)}")
    return Unit(cell, nx, cell.dbbox(), metal1[1], metal1[0], metal2[0])


# --------------------------------------------------------------------------
# Placement result
# --------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    collector: str
    base: str
    emitter: str
    substrate: str
    nx: int

    def line(self) -> str:
        return (f"X{self.name} {self.collector} {self.base} {self.emitter} "
                f"{self.substrate} npn13G2 Nx={self.nx}")


@dataclass
class Rows:
    drawing: route.Drawing
    unit: Unit
    pattern: list
    substrate: str
    origins: list                       # (x, y) of every unit, by row and column
    devices: list = field(default_factory=list)
    extent: db.DBox = None

    def netlist(self, name: str, ports: list) -> list:
        return ([f".subckt {name} {' '.join(ports)}"]
                + [device.line() for device in self.devices]
                + [f".ends {name}"])

    def tie_dummies(self, inner: db.DBox, ring_width: float) -> None:
        """Short each end dummy's collector, base and emitter to the ring."""
        for row_index, row in enumerate(self.pattern):
            for column in (0, len(row) - 1):
                if row[column] != place.DUMMY:
                    continue
                origin = self.origins[row_index][column]
                side = -1 if column == 0 else 1
                self._tie(origin, side, inner, ring_width)

    def _tie(self, origin, side: int, inner: db.DBox, ring_width: float) -> None:
        x0, y0 = origin
        collector = self.unit.collector.moved(db.DVector(x0, y0))
        base = self.unit.base.moved(db.DVector(x0, y0))
        emitter = self.unit.emitter.moved(db.DVector(x0, y0))
        draw = self.drawing
        if side < 0:
            edge = min(collector.left, base.left)
            strap = db.DBox(edge - STRAP + OVERLAP, base.bottom, edge + OVERLAP, collector.top)
            reach = inner.left - ring_width / 2
            tie = (reach, strap.left + OVERLAP)
            link = db.DBox(strap.left, emitter.bottom, emitter.left + OVERLAP, emitter.top)
        else:
            edge = max(collector.right, base.right)
            strap = db.DBox(edge - OVERLAP, base.bottom, edge + STRAP - OVERLAP, collector.top)
            reach = inner.right + ring_width / 2
            tie = (strap.right - OVERLAP, reach)
            link = db.DBox(emitter.right - OVERLAP, emitter.bottom, strap.right, emitter.top)
        draw.box("Metal1", strap.left, strap.bottom, strap.right, strap.top)
        middle = emitter.center().y
        draw.box("Metal1", tie[0], middle - TIE / 2, tie[1], middle + TIE / 2)
        draw.box("Metal2", link.left, link.bottom, link.right, link.top)
        draw.cuts(route.cut_rule("Metal1", "Metal2"),
                  db.DBox(strap.left, emitter.bottom, strap.right, emitter.top))


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def draw(drawing: route.Drawing, nx: int, pattern: list, nets: dict, emitter: str,
         trunk: float, substrate: str = "SUB") -> Rows:
    """Place and strap the units of `pattern`.

    `nets` maps each device letter to its (collector, base) nets; all
    emitters share `emitter`. Device letters sorted first put their pins
    on the left, the others on the right.
    """
    if len(pattern) not in (1, 2):
        raise ValueError(f"rows must be 1 or 2, got {len(pattern)}")
    unit_cell = unit(drawing.layout, nx)
    letters = place.devices(pattern)
    left_letters = letters[:1]
    pitch = unit_cell.box.width()
    pitch_row = trunk + TRUNK_SPACE

    # Trunk order per row, nearest the row first; odd rows reverse it.
    def order(row_index, kind):
        names = [nets[letter][kind] for letter in letters]
        names = list(dict.fromkeys(names))
        return names if row_index % 2 == 0 else names[::-1]

    # Channels and row origins, bottom up
    trunks = {}                         # (row, net) -> [bottom, top]
    cursor = 0.0
    row_y = []
    for row_index in range(len(pattern)):
        below = order(row_index, 1)
        for net in reversed(below):
            trunks[(row_index, net)] = (cursor, cursor + trunk)
            cursor += pitch_row
        cursor += CLEARANCE - TRUNK_SPACE
        y = cursor - unit_cell.box.bottom
        row_y.append(y)
        cursor = y + unit_cell.box.top + CLEARANCE
        for net in order(row_index, 0):
            trunks[(row_index, net)] = (cursor, cursor + trunk)
            cursor += pitch_row

    # Units and their plates
    rows = Rows(drawing, unit_cell, pattern, substrate, [])
    spans = {}                          # (row, net) -> [left, right] of its plates
    emitter_spans = {}
    counters = {}
    for row_index, row in enumerate(pattern):
        origins = []
        for column, letter in enumerate(row):
            x = column * pitch - unit_cell.box.left
            y = row_y[row_index]
            origins.append((x, y))
            drawing.cell.insert(db.DCellInstArray(unit_cell.cell.cell_index(), db.DTrans(x, y)))
            counters[letter] = counters.get(letter, 0) + 1
            name = f"{letter}{counters[letter]}"
            if letter == place.DUMMY:
                rows.devices.append(Device(name, substrate, substrate, substrate, substrate, nx))
                continue
            collector_net, base_net = nets[letter]
            rows.devices.append(Device(name, collector_net, base_net, emitter, substrate, nx))
            shift = db.DVector(x, y)
            collector = unit_cell.collector.moved(shift)
            base = unit_cell.base.moved(shift)
            bar = unit_cell.emitter.moved(shift)

            low, high = trunks[(row_index, collector_net)]
            drawing.box("Metal1", collector.left, collector.bottom, collector.right, high)
            drawing.stack(db.DBox(collector.left, low, collector.right, high), "Metal1", "Metal3")
            _widen(spans, (row_index, collector_net), collector.left, collector.right)

            low, high = trunks[(row_index, base_net)]
            drawing.box("Metal1", base.left, low, base.right, base.top)
            drawing.stack(db.DBox(base.left, low, base.right, high), "Metal1", "Metal3")
            _widen(spans, (row_index, base_net), base.left, base.right)

            drawing.cuts(route.cut_rule("Metal2", "Metal3"), bar)
            _widen(emitter_spans, row_index, bar.left, bar.right)
        rows.origins.append(origins)

    # Emitter trunks over the rows
    emitter_boxes = []
    for row_index, (left, right) in sorted(emitter_spans.items()):
        y = row_y[row_index]
        box = drawing.box("Metal3", left, y + unit_cell.base.bottom,
                          right, y + unit_cell.collector.top)
        emitter_boxes.append(box)

    # Collector and base trunks, out to their pins or joiner columns
    array_left = 0.0
    array_right = max(len(row) for row in pattern) * pitch
    columns = {}
    if len(pattern) == 2:
        left_nets = [net for letter in left_letters for net in nets[letter]]
        right_nets = [net for letter in letters[1:] for net in nets[letter]]
        for index, net in enumerate(left_nets):
            columns[net] = array_left - CLEARANCE - (index + 1) * pitch_row + TRUNK_SPACE
        for index, net in enumerate(right_nets):
            columns[net] = array_right + CLEARANCE + index * pitch_row
    ports = {}
    trunk_boxes = {}
    for (row_index, net), (low, high) in trunks.items():
        left, right = spans[(row_index, net)]
        on_left = any(net in nets[letter] for letter in left_letters)
        if net in columns:
            left = min(left, columns[net])
            right = max(right, columns[net] + trunk)
        elif on_left:
            left = min(left, array_left)
        else:
            right = max(right, array_right)
        trunk_boxes[(row_index, net)] = drawing.box("Metal3", left, low, right, high)
        if row_index == 0:
            end = left if on_left else right - trunk
            ports[net] = ("Metal3", db.DBox(end, low, end + trunk, high))

    # Joiner columns between the two rows
    extras = []
    for net, x in columns.items():
        low = trunk_boxes[(0, net)]
        high = trunk_boxes[(1, net)]
        column = drawing.box("Metal4", x, min(low.bottom, high.bottom), x + trunk,
                             max(low.top, high.top))
        for box in (low, high):
            drawing.stack(db.DBox(x, box.bottom, x + trunk, box.top), "Metal3", "Metal4")
        extras.append(column)
    middle = (emitter_boxes[0].left + emitter_boxes[0].right) / 2
    if len(emitter_boxes) == 2:
        low, high = emitter_boxes
        column = drawing.box("Metal4", middle - trunk / 2, low.center().y - trunk / 2,
                             middle + trunk / 2, high.center().y + trunk / 2)
        for box in (low, high):
            centre = box.center().y
            drawing.stack(db.DBox(middle - trunk / 2, centre - trunk / 2,
                                  middle + trunk / 2, centre + trunk / 2), "Metal3", "Metal4")
        extras.append(column)
    centre = emitter_boxes[0].center().y
    ports[emitter] = ("Metal3", db.DBox(middle - trunk / 2, centre - trunk / 2,
                                        middle + trunk / 2, centre + trunk / 2))

    # Pins and extent
    for net, (metal, box) in ports.items():
        drawing.label(metal, net, box)
    extent = db.DBox()
    for row_index, origins in enumerate(rows.origins):
        for x, y in origins:
            extent += unit_cell.box.moved(db.DVector(x, y))
    for box in list(trunk_boxes.values()) + emitter_boxes + extras:
        extent += box
    rows.extent = extent
    return rows


def _widen(spans: dict, key, left: float, right: float) -> None:
    if key in spans:
        spans[key] = [min(spans[key][0], left), max(spans[key][1], right)]
    else:
        spans[key] = [left, right]
