# ==========================================================================
# winding_drawing.py  spiral windings, inductor frame and deck measurement
# ==========================================================================
"""Geometry shared by the spiral and the transformer.

A winding is a path of straight sides, each side a strip between two lines
a x + b y = c with a and b in {-1, 0, 1}. Corners are where neighbouring
lines meet, so every vertex lands on the grid when the line constants do.
Coordinates are integer nm.
"""

import fnmatch
import math
from dataclasses import dataclass

import klayout.db as db

from brila import route, tech
from brila.cells import guard_ring

DBU = 0.001                 # um per database unit
STEP = 10                   # nm, step of every length a caller gives

MARGIN = 15.0               # winding metal to the marker's sides and top, um
PIN = 1.0                   # IND.pin reach on each side of the marker edge, um
RING_CLEARANCE = 5.0        # marker to the guard ring's inner edge, um
RING_OPENING = 2.0          # cut in the ring's top side, so it is no shorted turn, um
LEAD_OUTSIDE = 3.0          # lead beyond the ring's outer edge, um
LABEL_LENGTH = 2.0          # port label box along its lead, um

SHAPES = ("octagon", "square")
NO_FILL = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
           "TopMetal1", "TopMetal2"]

# Side normals, counter-clockwise from bottom
SIDES = {
    "octagon": [(0, -1), (1, -1), (1, 0), (1, 1), (0, 1), (-1, 1), (-1, 0), (-1, -1)],
    "square":  [(0, -1), (1, 0), (0, 1), (-1, 0)],
}


class GeometryError(ValueError):
    """The windings do not fit the given sizes."""


# --------------------------------------------------------------------------
# Parameter checks
# --------------------------------------------------------------------------

def nm(value: float) -> int:
    return int(round(value / DBU))


def um(value: int) -> float:
    return round(value * DBU, 6)


def maximum_width() -> float:
    """Widest trace without slits (Slt.c), less one step: a trace of exactly the
    limit would break the rule at its diagonals, which round a few nm wider."""
    return round(tech.rule("Slt_c") - STEP * DBU, 6)


def check_length(name: str, value, low: float, high: float = None) -> None:
    """A length in um on the 0.01 um step, from low to high."""
    span = f"from {low:g} to {high:g} um" if high is not None else f"at least {low:g} um"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a number of um {span}, got {value!r}")
    if abs(value * 100 - round(value * 100)) > 1e-6:
        raise ValueError(f"{name} must be a multiple of 0.01 um, got {value}")
    if value < low - 1e-9 or (high is not None and value > high + 1e-9):
        raise ValueError(f"{name} must be {span}, got {value}")


def check_shape(shape) -> None:
    if shape not in SHAPES:
        raise ValueError(f"shape must be one of {', '.join(SHAPES)}, got {shape!r}")


def check_flag(name: str, value) -> None:
    if not isinstance(value, bool):
        raise ValueError(f"{name} must be True or False, got {value!r}")


def check_model(model, keys: tuple) -> None:
    """Lumped values handed in by the caller, checked for presence and range."""
    if not hasattr(model, "keys") or not hasattr(model, "__getitem__"):
        raise ValueError(f"model must be a mapping of {', '.join(keys)}, got {model!r}")
    missing = [key for key in keys if key not in model]
    unknown = sorted(str(key) for key in model.keys() if key not in keys)
    if missing or unknown:
        raise ValueError(f"model must hold exactly {', '.join(keys)}; "
                         f"missing {missing}, unknown {unknown}")
    for key in keys:
        value = model[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ValueError(f"model {key} must be a finite number, got {value!r}")
    for key in ("l1", "l2"):
        if key in keys and model[key] <= 0:
            raise ValueError(f"model {key} must be above 0 H, got {model[key]}")
    for key in ("r1", "r2"):
        if key in keys and model[key] < 0:
            raise ValueError(f"model {key} must be at least 0 ohm, got {model[key]}")
    if "k" in keys and not (-1 < model["k"] < 1 and model["k"] != 0):
        raise ValueError(f"model k must be from -1 to 1 and not 0, got {model['k']}")


def netlist(cell, instance: str, ports: list, device: str, model, keys: tuple) -> list:
    """The cell's .subckt with one device line, sized as the kit deck measures it."""
    measured = measure(cell.layout(), cell, device)
    wanted = tuple(port for port in ports if port != "SUB")
    if measured.ports != wanted:
        raise MeasurementError(f"{cell.name}: the deck orders the ports "
                               f"{' '.join(measured.ports)}")
    values = " ".join(f"{key}={spice_number(model[key])}" for key in keys)
    line = (f"{instance} {' '.join(ports)} {device} w={spice_length(measured.width)} "
            f"s={spice_length(measured.spacing)} d={spice_length(measured.diameter)} "
            f"nr_r={measured.turns} {values}")
    return [f".subckt {cell.name} {' '.join(ports)}", line, f".ends {cell.name}"]


# --------------------------------------------------------------------------
# Numbers in the netlist
# --------------------------------------------------------------------------

SUFFIXES = [(1e12, "t"), (1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""),
            (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]


def spice_number(value: float) -> str:
    """Four significant digits under the largest suffix that leaves at least 0.1."""
    if value == 0:
        return "0"
    for scale, suffix in SUFFIXES:
        if abs(value) / scale >= 0.1:
            return f"{value / scale:.4g}{suffix}"
    return f"{value:.4g}"


def spice_length(value: float) -> str:
    """A length in um to the nm, as '2.097u'."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def name_number(value: float) -> str:
    return f"{value:g}".replace(".", "p")


# --------------------------------------------------------------------------
# Paths of strips
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    """A strip travelled along (dx, dy); its left edge is nL . p = left."""
    dx: int
    dy: int
    left: int
    right: int

    def normal(self) -> tuple:
        return (-self.dy, self.dx)


def up(x: int, width: int) -> Segment:
    return Segment(0, 1, -(x - width // 2), -(x + width // 2))


def down(x: int, width: int) -> Segment:
    return Segment(0, -1, x + width // 2, x - width // 2)


def _meet(first: tuple, second: tuple) -> tuple:
    """Corner of lines a x + b y = c; off-grid or parallel lines are refused."""
    a1, b1, c1 = first
    a2, b2, c2 = second
    determinant = a1 * b2 - a2 * b1
    if determinant not in (1, -1):
        raise GeometryError(f"lines {first} and {second} do not meet on the grid")
    x = (c1 * b2 - c2 * b1) * determinant
    y = (a1 * c2 - a2 * c1) * determinant
    return (x, y)


def _edges(segments: list, start: tuple, end: tuple) -> tuple:
    """Left and right edge vertices of a path of strips closed by cap lines."""
    lefts, rights = [], []
    for segment in segments:
        a, b = segment.normal()
        lefts.append((a, b, segment.left))
        rights.append((a, b, segment.right))
    left_points = [_meet(start, lefts[0])]
    right_points = [_meet(start, rights[0])]
    for index in range(len(segments) - 1):
        left_points.append(_meet(lefts[index], lefts[index + 1]))
        right_points.append(_meet(rights[index], rights[index + 1]))
    left_points.append(_meet(end, lefts[-1]))
    right_points.append(_meet(end, rights[-1]))

    # Each side must run forward on both edges, else the path folds over itself.
    for index, segment in enumerate(segments):
        for points in (left_points, right_points):
            (x0, y0), (x1, y1) = points[index], points[index + 1]
            if (x1 - x0) * segment.dx + (y1 - y0) * segment.dy <= 0:
                raise GeometryError(f"side {index} of a winding has no length")
    return left_points, right_points


def outline(segments: list, start: tuple, end: tuple) -> list:
    """Vertices of a path of strips closed by cap lines at both ends."""
    left_points, right_points = _edges(segments, start, end)
    return left_points + right_points[::-1]


def centre_line(segments: list, start: tuple, end: tuple) -> list:
    """(x, y) in um along the middle of a path of strips, from start to end."""
    left_points, right_points = _edges(segments, start, end)
    return [(um(left[0] + right[0]) / 2, um(left[1] + right[1]) / 2)
            for left, right in zip(left_points, right_points)]


def polygon(points: list) -> db.Polygon:
    return db.Polygon([db.Point(x, y) for x, y in points])


def box(left: int, bottom: int, right: int, top: int) -> db.Region:
    return db.Region(db.Box(left, bottom, right, top))


# --------------------------------------------------------------------------
# Windings
# --------------------------------------------------------------------------

def _diagonal(value: int) -> int:
    """The |x| + |y| constant of a diagonal at distance `value`, up to the grid.

    Rounding up keeps every diagonal width and gap at or above its straight
    one, so that the deck's least width and space are the straight sides'.
    """
    grid = nm(tech.grid())
    return int(math.ceil(value * math.sqrt(2) / grid - 1e-9)) * grid


@dataclass(frozen=True)
class Band:
    inner: int              # straight sides, nm from the centre
    outer: int
    diagonal_inner: int     # |x| + |y| constant of the diagonal sides
    diagonal_outer: int

    def values(self, normal: tuple) -> tuple:
        if normal[0] and normal[1]:
            return self.diagonal_inner, self.diagonal_outer
        return self.inner, self.outer


class Winding:
    """N turns stepping inward at one bottom corner; band 0 is the outermost.

    The path comes up a lead into the bottom side of band 0 and ends on a
    bottom side, where the caller caps it. A winding of two or more turns
    ends on a partial band one pitch inside the innermost turn.
    """

    def __init__(self, turns: int, width: int, spacing: int, inner: int, shape: str,
                 clockwise: bool):
        self.turns = turns
        self.width = width
        self.spacing = spacing
        self.inner = inner
        self.shape = shape
        self.clockwise = clockwise
        if (inner // 2) % nm(tech.grid()):
            raise GeometryError("the inner diameter is off the grid")
        diagonal_width = _diagonal(width)
        diagonal_pitch = diagonal_width + _diagonal(spacing)
        innermost = inner // 2
        first_diagonal = _diagonal(innermost)
        self.bands = []
        for index in range(turns + 1):
            steps = turns - 1 - index
            straight = innermost + steps * (width + spacing)
            diagonal = first_diagonal + steps * diagonal_pitch
            self.bands.append(Band(straight, straight + width, diagonal,
                                   diagonal + diagonal_width))

    @property
    def last(self) -> int:
        """Band of the final bottom side."""
        return self.turns if self.turns >= 2 else 0

    @property
    def extent(self) -> int:
        """Outer edge of the straight sides, nm from the centre."""
        return self.bands[0].outer

    def side(self, band: int, normal: tuple) -> Segment:
        inner, outer = self.bands[band].values(normal)
        nx, ny = normal
        if self.clockwise:
            return Segment(ny, -nx, outer, inner)
        return Segment(-ny, nx, -inner, -outer)

    def segments(self, start_x: int, lead_width: int) -> list:
        """Start lead, full turns and the final bottom side, with their band."""
        normals = SIDES[self.shape]
        if self.clockwise:
            normals = [normals[0]] + normals[:0:-1]
        found = [(None, up(start_x, lead_width))]
        for band in range(self.turns):
            for normal in normals:
                found.append((band, self.side(band, normal)))
        found.append((self.last, self.side(self.last, normals[0])))
        return found

    def bottom(self, band: int) -> tuple:
        """(bottom, top) in y of a band's bottom side."""
        return -self.bands[band].outer, -self.bands[band].inner


def fits(metal: db.Region, width: int, spacing: int, pads: list = ()) -> bool:
    """One layer of a winding: each pad covered, no width or space below the sizes."""
    merged = metal.merged()
    for pad in pads:
        if not (pad - merged).is_empty():
            return False
    return merged.width_check(width).is_empty() and merged.space_check(spacing).is_empty()


def smallest(fitting, low: int, high: int):
    """Least inner diameter on the STEP that fits, by bisection; None if high does not."""
    if high < low or not fitting(high):
        return None
    low = (low // STEP) * STEP
    if fitting(low):
        return low
    while high - low > STEP:
        middle = ((low + high) // 2 // STEP) * STEP
        if fitting(middle):
            high = middle
        else:
            low = middle
    return high


def marker_limit() -> float:
    """Longest side of the marker and its no-fill layers, um (GFil.i)."""
    return tech.rule("GFil_i")


def largest(turns: int, width: int, spacing: int, depth: int) -> int:
    """Largest inner diameter on the STEP, nm, that keeps the marker within its
    limit; depth is the marker's reach below the windings, nm."""
    limit = nm(marker_limit())
    room = min(limit // 2 - nm(MARGIN), (limit - nm(MARGIN) - depth) // 2)
    return (2 * (room - turns * width - (turns - 1) * spacing)) // STEP * STEP


def inner_limit(name: str, value: float, minimum, maximum: int, text: str) -> None:
    """Raise unless the inner diameter lies from its least fitting value to its largest."""
    if minimum is None:
        raise ValueError(f"{name}: no inner diameter fits {text} within the "
                         f"{marker_limit():g} um marker")
    check_length(name, value, STEP * DBU, None)
    if not minimum <= nm(value) <= maximum:
        raise ValueError(f"{name} must be from {um(minimum):g} to {um(maximum):g} um for "
                         f"{text} (the turns must fit and the marker stay within "
                         f"{marker_limit():g} um), got {value}")


# --------------------------------------------------------------------------
# Frame: marker, ports, fill blocks and ring
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Port:
    name: str
    metal: str
    x: int                  # centre, nm
    width: int              # nm


def cuts(drawing: route.Drawing, lower: str, upper: str, area: db.Box) -> None:
    drawing.cuts(route.cut_rule(lower, upper), db.DBox(um(area.left), um(area.bottom),
                                                      um(area.right), um(area.top)))


def frame(drawing: route.Drawing, device: str, extent: int, edge: int, ports: list) -> db.DBox:
    """Marker with its fill blocks, the device text, port shapes, leads out past
    the guard ring with their labels, and the ring. Returns the marker."""
    margin = nm(MARGIN)
    marker = db.Box(-extent - margin, edge, extent + margin, extent + margin)
    if max(marker.width(), marker.height()) > nm(marker_limit()):
        raise GeometryError(f"the marker of {drawing.cell.name} is over "
                            f"{marker_limit():g} um")
    drawing.region("IND", db.Region(marker))
    drawing.region("PWell.block", db.Region(marker))
    for layer in NO_FILL:
        drawing.region(f"{layer}.nofill", db.Region(marker))
    drawing.cell.shapes(drawing.index("TEXT.drawing")).insert(db.Text(device, db.Trans(0, 0)))

    # Port shapes on the edge
    reach = nm(PIN)
    for port in ports:
        half = port.width // 2
        drawing.region("IND.pin", box(port.x - half, edge - reach, port.x + half, edge + reach))
        drawing.cell.shapes(drawing.index("IND.text")).insert(
            db.Text(port.name, db.Trans(port.x, edge + reach // 2)))

    # Ring and leads out
    inner = db.DBox(um(marker.left), um(marker.bottom), um(marker.right),
                    um(marker.top)).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    guard_ring.draw(drawing, inner, opening=RING_OPENING)
    guard_ring.label(drawing, inner)
    end = edge - nm(RING_CLEARANCE + guard_ring.WIDTH + LEAD_OUTSIDE)
    for port in ports:
        half = port.width // 2
        drawing.region(port.metal, box(port.x - half, end, port.x + half, edge))
        drawing.label(port.metal, port.name, db.DBox(um(port.x - half), um(end),
                                                     um(port.x + half),
                                                     um(end + nm(LABEL_LENGTH))))
    return db.DBox(um(marker.left), um(marker.bottom), um(marker.right), um(marker.top))


def verify(drawing: route.Drawing, sizes: dict) -> None:
    """Width and space of each drawn top metal against the sizes it was drawn for."""
    for metal, (width, spacing) in sizes.items():
        region = db.Region(drawing.cell.begin_shapes_rec(drawing.index(metal))).merged()
        if not region.width_check(width).is_empty() or \
                not region.space_check(spacing).is_empty():
            raise GeometryError(f"{metal} of {drawing.cell.name} breaks its own width "
                                f"{um(width)} um or spacing {um(spacing)} um")


# --------------------------------------------------------------------------
# Deck measurement
# --------------------------------------------------------------------------

# Layers cut out of the core
CORE_EXCLUDED = ["GatPoly.drawing", "GatPoly.filler", "nSD.drawing", "nBuLay.drawing",
                 "ThickGateOx.drawing", "EmWind.drawing", "EmWiHV.drawing",
                 "SalBlock.drawing", "PolyRes.drawing", "MIM.drawing", "EXTBlock.drawing",
                 "RES.drawing", "Activ.mask", "Recog.diode", "Recog.esd",
                 "Substrate.drawing"]
PORT_NAMES = {"inductor2": ("LA", "LB"), "inductor3": ("LA", "LB", "LC")}


@dataclass(frozen=True)
class Measurement:
    width: float            # um
    spacing: float          # um
    diameter: float         # um
    turns: int
    ports: tuple            # port names in the deck's terminal order


class MeasurementError(RuntimeError):
    """The drawn cell does not hold exactly one recognisable inductor."""


def _case_free(pattern: str) -> str:
    return "".join(f"[{c.upper()}{c.lower()}]" if c.isalpha() else c for c in pattern)


class _Layers:
    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell

    def _index(self, name: str):
        return self.layout.find_layer(*tech.layer(name))

    def region(self, name: str) -> db.Region:
        index = self._index(name)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, name: str, pattern: str) -> db.Texts:
        index = self._index(name)
        if index is None:
            return db.Texts()
        found = db.Texts()
        glob = _case_free(pattern)
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                if fnmatch.fnmatchcase(text.string, glob):
                    found.insert(text)
            shapes.next()
        return found

    def metal(self, name: str) -> db.Region:
        return (self.region(f"{name}.drawing") + self.region(f"{name}.filler")) \
            - self.region(f"{name}.slit")


def measure(layout: db.Layout, cell: db.Cell, device: str) -> Measurement:
    """w, s, d, nr_r and port order as the kit's LVS deck extracts them.

    The deck's inductor recognition is followed step by step: the core is top
    metal under the marker, port shapes are IND.pin on the core touching the
    marker edge, w and s are the least width and space of TopMetal2 on the
    core, nr_r counts its merged polygons, and d is the length of the core's
    extent edges that do not touch an edge touching a port, less the turns.
    """
    if device not in PORT_NAMES:
        raise MeasurementError(f"device must be one of {', '.join(PORT_NAMES)}, got {device!r}")
    layers = _Layers(layout, cell)
    marker = layers.region("IND.drawing")
    tm1 = layers.metal("TopMetal1")
    tm2 = layers.metal("TopMetal2")
    excluded = db.Region()
    for name in CORE_EXCLUDED:
        excluded += layers.region(name)

    # Core and ports
    core_all = ((tm2 + tm1) & marker).merged() - excluded
    ports_all = (layers.region("IND.pin") & core_all).interacting(marker.edges())
    port = {name: ports_all.interacting(layers.texts("IND.text", name))
            for name in ("LA", "LB", "LC")}
    text = layers.texts("TEXT.drawing", f"{device}*")
    if device == "inductor3":
        shapes = {"LA": port["LA"] & tm1, "LB": port["LB"] & tm1, "LC": port["LC"] & tm2}
        ports = shapes["LA"] + shapes["LB"] + shapes["LC"]
        # The deck asks for LB twice and never for LA; so does this.
        core = core_all.interacting(shapes["LB"]).interacting(shapes["LC"])
        markers = marker.interacting(text).interacting(core).interacting(ports)
    else:
        shapes = {"LA": port["LA"], "LB": port["LB"]}
        ports = shapes["LA"] + shapes["LB"]
        core = core_all.interacting(port["LA"]).interacting(port["LB"])
        markers = marker.interacting(text).interacting(core).interacting(ports) \
            .not_interacting(port["LC"])
    found = list(markers.merged().each())
    if len(found) != 1:
        raise MeasurementError(f"{cell.name}: {len(found)} {device} markers are recognised, "
                               "not one")
    outline = db.Region(found[0])
    local_ports = ports.interacting(outline)
    expected = len(PORT_NAMES[device])
    if local_ports.count() != expected:
        raise MeasurementError(f"{cell.name}: {local_ports.count()} port shapes touch the "
                               f"{device} marker, not {expected}")

    # TopMetal2 width and space
    measured = tm2 & core
    longest = max(edge.length() for edge in markers.edges().each())
    selection = measured.merged() & outline
    widths = [pair.distance() for pair in selection.width_check(
        longest, metrics=db.Metrics.Projection, min_projection=10).each()]
    widths = [value for value in widths if value]
    # The deck passes the metrics where whole_edges is expected, so it measures
    # space with whole edges and the Euclidean metrics; so does this.
    spaces = [pair.distance() for pair in selection.space_check(longest, True).each()]
    if not widths or not spaces:
        raise MeasurementError(f"{cell.name}: no TopMetal2 width or space inside the marker")
    width, space = min(widths), min(spaces)

    # Turns and diameter
    turns = measured.merged().count()
    extents = core.extents().edges()
    near_ports = extents.interacting(local_ports)
    diameter = extents.not_interacting(near_ports).length()
    diameter -= 2 * (turns - 1) * space + 2 * turns * width
    if diameter <= 0:
        raise MeasurementError(f"{cell.name}: the deck would read d={um(diameter)} um, "
                               "and a size of zero or less cannot be compared")

    # Terminal order by first point
    order = []
    for shape in local_ports.merged().each():
        first = next(shape.each_point_hull())
        names = [name for name, region in shapes.items()
                 if not region.interacting(db.Region(shape)).is_empty()]
        if len(names) != 1:
            raise MeasurementError(f"{cell.name}: a port shape carries labels {names}")
        order.append(((first.x, first.y), names[0]))
    order.sort()
    return Measurement(um(width), um(space), um(diameter), turns,
                       tuple(name for _, name in order))
