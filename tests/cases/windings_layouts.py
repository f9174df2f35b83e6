# ==========================================================================
# windings_layouts.py  inductor layouts with known centre lines
# ==========================================================================
"""Layouts for the winding tracer, drawn in memory.

The spiral is a two-turn octagonal inductor2 drawn from a known centre
line; the edits turn a flat copy of a kit PCell into a faulty variant.
"""

import math

import klayout.db as db

from brila import tech

WIDTH       = 3.0           # um
PITCH       = 5.0           # centre to centre of neighbouring turns, um
RADIUS      = 50.0          # flat radius of the outer turn's centre line, um
CENTRE      = (0.0, 60.0)
LEAD_X      = -10.0         # LA lead
TAP_X       = 0.0           # inner end and the TopMetal1 underpass to LB
OUTSIDE     = -2.0          # leads start below the marker's edge at y = 0
CUT         = 0.9           # TopVia2 side, um
CUT_PITCH   = 1.96
STYLES      = ("path", "mitre", "square")
BRIDGE_ENDS = (14.0, 5.0)   # y of the Metal5 bridge's TopVia1 arrays, um


# --------------------------------------------------------------------------
# Strips along a centre line
# --------------------------------------------------------------------------

def _unit(a, b):
    length = math.hypot(b[0] - a[0], b[1] - a[1])
    return ((b[0] - a[0]) / length, (b[1] - a[1]) / length)


def _cut_line(points, index, width):
    """The two corners at vertex index, on the bisector of its two sides."""
    before = _unit(points[index - 1], points[index])
    after = _unit(points[index], points[index + 1])
    normals = [(-before[1], before[0]), (-after[1], after[0])]
    mean = (normals[0][0] + normals[1][0], normals[0][1] + normals[1][1])
    # The corner sits where both sides' offset lines cross.
    scale = (width / 2) / (mean[0] * normals[0][0] + mean[1] * normals[0][1])
    x, y = points[index]
    return (x + mean[0] * scale, y + mean[1] * scale), (x - mean[0] * scale, y - mean[1] * scale)


def strips(points, width, style, pad=0.0) -> list:
    """Polygons in um along a centre line; the last end reaches pad past the end point."""
    if style == "path":
        path = db.DPath([db.DPoint(*point) for point in points], width, 0.0, pad)
        return [path.polygon()]
    polygons = []
    for index in range(len(points) - 1):
        start, end = points[index], points[index + 1]
        along = _unit(start, end)
        normal = (-along[1], along[0])
        half = width / 2
        if style == "mitre":
            if index == 0:
                left_start = (start[0] + normal[0] * half, start[1] + normal[1] * half)
                right_start = (start[0] - normal[0] * half, start[1] - normal[1] * half)
            else:
                left_start, right_start = _cut_line(points, index, width)
            if index == len(points) - 2:
                tip = (end[0] + along[0] * pad, end[1] + along[1] * pad)
                left_end = (tip[0] + normal[0] * half, tip[1] + normal[1] * half)
                right_end = (tip[0] - normal[0] * half, tip[1] - normal[1] * half)
            else:
                left_end, right_end = _cut_line(points, index + 1, width)
            corners = [left_start, left_end, right_end, right_start]
        else:
            back = 0.0 if index == 0 else half
            ahead = pad if index == len(points) - 2 else half
            first = (start[0] - along[0] * back, start[1] - along[1] * back)
            last = (end[0] + along[0] * ahead, end[1] + along[1] * ahead)
            corners = [(first[0] + normal[0] * half, first[1] + normal[1] * half),
                       (last[0] + normal[0] * half, last[1] + normal[1] * half),
                       (last[0] - normal[0] * half, last[1] - normal[1] * half),
                       (first[0] - normal[0] * half, first[1] - normal[1] * half)]
        polygons.append(db.DPolygon([db.DPoint(*corner) for corner in corners]))
    return polygons


# --------------------------------------------------------------------------
# Two-turn octagonal inductor2
# --------------------------------------------------------------------------

def _vertex(radius, index):
    """Corner index of the octagon of flat radius radius, 0 at the lower right."""
    angle = math.radians(-67.5 + 45.0 * index)
    reach = radius / math.cos(math.radians(22.5))
    return (CENTRE[0] + reach * math.cos(angle), CENTRE[1] + reach * math.sin(angle))


def spiral_line() -> tuple:
    """Centre lines in um of the TopMetal2 spiral, from LA inwards, and of the underpass."""
    outer, inner, last = RADIUS, RADIUS - PITCH, RADIUS - 2 * PITCH
    points = [(LEAD_X, OUTSIDE), (LEAD_X, CENTRE[1] - outer)]
    points += [_vertex(outer, index) for index in range(7)]
    points += [_vertex(inner, 7)] + [_vertex(inner, index) for index in range(7)]
    points += [_vertex(last, 7), (TAP_X, CENTRE[1] - last)]
    underpass = [(TAP_X, CENTRE[1] - last), (TAP_X, OUTSIDE)]
    return points, underpass


def spiral(style: str, bridge: bool = False, pin_shift: float = 0.0) -> tuple:
    """(layout, cell, TopMetal2 line, underpass line) of a spiral drawn in one style.

    With bridge, the middle of the underpass runs on Metal5 between two
    TopVia1 arrays at BRIDGE_ENDS. pin_shift moves the LA pin sideways off
    the centre of its lead.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(f"spiral_{style}{'_bridge' if bridge else ''}")
    top, underpass = spiral_line()

    def layer(name):
        return cell.shapes(layout.layer(*tech.layer(name)))

    def cuts(name, centre):
        for dx in (-CUT_PITCH / 2, CUT_PITCH / 2):
            for dy in (-CUT_PITCH / 2, CUT_PITCH / 2):
                x, y = centre[0] + dx, centre[1] + dy
                layer(name).insert(db.DBox(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))

    for polygon in strips(top, WIDTH, style, pad=WIDTH / 2):
        layer("TopMetal2").insert(polygon)
    cuts("TopVia2", underpass[0])
    if bridge:
        x, half = underpass[0][0], WIDTH / 2
        high, low = BRIDGE_ENDS
        layer("TopMetal1").insert(db.DBox(x - half, high - half, x + half, underpass[0][1] + half))
        layer("Metal5").insert(db.DBox(x - half, low - half, x + half, high + half))
        layer("TopMetal1").insert(db.DBox(x - half, OUTSIDE, x + half, low + half))
        cuts("TopVia1", (x, high))
        cuts("TopVia1", (x, low))
    else:
        for polygon in strips(underpass[::-1], WIDTH, style, pad=WIDTH / 2):
            layer("TopMetal1").insert(polygon)

    span = RADIUS + 10.0
    layer("IND").insert(db.DBox(-span, 0.0, span, CENTRE[1] + span))
    layer("TEXT").insert(db.DText("inductor2", db.DTrans(db.DVector(*CENTRE))))
    for name, x in (("LA", LEAD_X + pin_shift), ("LB", TAP_X)):
        layer("IND.pin").insert(db.DBox(x - WIDTH / 2, -1.0, x + WIDTH / 2, 1.0))
        layer("IND.text").insert(db.DText(name, db.DTrans(db.DVector(x, 0.0))))
    return layout, cell, top, underpass


def line_length(points) -> float:
    return sum(math.dist(a, b) for a, b in zip(points, points[1:]))


# --------------------------------------------------------------------------
# Edits of a kit PCell
# --------------------------------------------------------------------------

def flat_copy(layout: db.Layout, cell: db.Cell) -> tuple:
    """The cell's shapes, flattened into one cell of a new layout."""
    copy = db.Layout()
    copy.dbu = layout.dbu
    top = copy.create_cell(cell.name)
    for index in layout.layer_indexes():
        target = top.shapes(copy.layer(layout.get_info(index)))
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            target.insert(shapes.shape(), shapes.trans())
            shapes.next()
    return copy, top


def _shapes(layout, cell, name):
    return cell.shapes(layout.layer(*tech.layer(name)))


def cut_across(layout, cell, layer: str, box: db.DBox) -> int:
    """Cut a box out of each shape it overlaps, without merging shapes; returns their count."""
    shapes = _shapes(layout, cell, layer)
    hole = db.Region(box.to_itype(layout.dbu))
    hit = [shape for shape in shapes.each() if shape.polygon is not None
           and not db.Region(shape.polygon).interacting(hole).is_empty()]
    for shape in hit:
        remainder = db.Region(shape.polygon) - hole
        shapes.erase(shape)
        for polygon in remainder.each():
            shapes.insert(polygon)
    return len(hit)


def add_box(layout, cell, layer: str, box: db.DBox) -> None:
    _shapes(layout, cell, layer).insert(box)


def relabel(layout, cell, layer: str, old: str, new: str = None) -> int:
    """Rename every text old on a layer, or delete it when new is None; returns the count."""
    shapes = _shapes(layout, cell, layer)
    found = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == old]
    for shape in found:
        if new is None:
            shapes.erase(shape)
        else:
            shape.text_string = new
    return len(found)


# --------------------------------------------------------------------------
# Small windings of boxes
# --------------------------------------------------------------------------

def boxes(metal: list, ports: dict, marker: db.DBox, kind: str = "inductor2") -> tuple:
    """(layout, cell) of boxes [(layer, DBox)] inside a marker with ports {name: (x, y)}.

    Each pin is a 2 um square centred on its port, which lies on the marker's edge.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("boxes")

    def layer(name):
        return cell.shapes(layout.layer(*tech.layer(name)))

    for name, box in metal:
        layer(name).insert(box)
    layer("IND").insert(marker)
    centre = marker.center()
    layer("TEXT").insert(db.DText(kind, db.DTrans(db.DVector(centre.x, centre.y))))
    for name, (x, y) in ports.items():
        layer("IND.pin").insert(db.DBox(x - 1, y - 1, x + 1, y + 1))
        layer("IND.text").insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    return layout, cell


# --------------------------------------------------------------------------
# Cuts on wide traces
# --------------------------------------------------------------------------

def via_array(centre, layer: str = "TopVia2") -> list:
    """(layer, DBox) of a 2 x 2 array of cuts about a centre."""
    found = []
    for dx in (-CUT_PITCH / 2, CUT_PITCH / 2):
        for dy in (-CUT_PITCH / 2, CUT_PITCH / 2):
            x, y = centre[0] + dx, centre[1] + dy
            found.append((layer, db.DBox(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)))
    return found


def underpass_past_wide_end(reverse: bool = False) -> tuple:
    """(layout, cell, centre line) of a 20 um TopMetal1 bar from LA whose end
    lies 2.1 um short of a 4 um TopMetal1 underpass to LB, so that the bar's
    centre line, counted half a width past its end, reaches the via group
    on the underpass. reverse draws the metal in the opposite order."""
    line = [(0.0, 0.0), (0.0, 30.0), (0.0, 44.1), (28.0, 44.1), (28.0, 0.0)]
    metal = [("TopMetal1", db.DBox(-10, 0, 10, 40)),
             ("TopMetal2", db.DBox(-2, 28, 2, 46.1)),
             ("TopMetal1", db.DBox(-2, 42.1, 30, 46.1)),
             ("TopMetal1", db.DBox(26, 0, 30, 46.1))]
    metal += via_array(line[1]) + via_array(line[2])
    layout, cell = boxes(metal[::-1] if reverse else metal, {"LA": line[0], "LB": line[-1]},
                         db.DBox(-20, 0, 40, 60))
    return layout, cell, line


def via_in_wide_corner(reverse: bool = False) -> tuple:
    """(layout, cell, centre line) of a 20 um TopMetal2 bar from LA that turns
    into a short side, with the via group to a TopMetal1 return on that
    side's centre line and half a width off the bar's. reverse draws the
    metal in the opposite order."""
    line = [(20.0, 0.0), (20.0, 70.0), (30.0, 70.0), (58.0, 70.0), (58.0, 0.0)]
    metal = [("TopMetal2", db.DBox(10, 0, 30, 80)),
             ("TopMetal2", db.DBox(10, 60, 36, 80)),
             ("TopMetal1", db.DBox(28, 68, 60, 72)),
             ("TopMetal1", db.DBox(56, 0, 60, 72))]
    metal += via_array(line[2])
    layout, cell = boxes(metal[::-1] if reverse else metal, {"LA": line[0], "LB": line[-1]},
                         db.DBox(0, 0, 80, 100))
    return layout, cell, line


def group_beside_arm(offset: float) -> tuple:
    """(layout, cell) of a 4 um U on TopMetal1 and TopMetal2 alike, whose two via
    arrays, one on each of two sides, have their centroid offset um off
    the LA arm's inner edge, in the hole."""
    hull = [(8, 0), (8, 40), (50, 40), (50, 0), (46, 0), (46, 36), (12, 36), (12, 0)]
    u = db.DPolygon([db.DPoint(x, y) for x, y in hull])
    metal = [("TopMetal1", u), ("TopMetal2", u)]
    metal += via_array((10.0, 20.0)) + via_array((14.0 + 2 * offset, 38.0))
    return boxes(metal, {"LA": (10.0, 0.0), "LB": (48.0, 0.0)}, db.DBox(0, 0, 60, 60))
