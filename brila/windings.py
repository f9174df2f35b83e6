# ==========================================================================
# windings.py  inductor winding centre lines traced from polygons
# ==========================================================================
"""Centre lines of the windings of drawn inductors, as magnetics segments.

A device is an IND.drawing marker, found and labelled as the kit's LVS deck
finds it. Only metal inside the marker belongs to its windings: TopMetal1
and TopMetal2 as in the deck, joined by TopVia2, and also Metal5 on TopVia1
for the bridges of our own transformers.

Where the path changes metal at a via group, the next segment starts at the
same point in the plane at the other metal's height; no segment is made for
the via itself.
"""

import fnmatch
import math
from collections import deque
from dataclasses import dataclass

import klayout.db as db

from brila import gds, tech
from brila.magnetics import Segment

TOP_METALS = ("TopMetal1", "TopMetal2")
METALS = ("Metal5",) + TOP_METALS

# Cut layers and the two metals each joins
CUTS = {
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}
PORT_NAMES = ("LA", "LB", "LC")
KINDS = ("inductor2", "inductor3")

# Hot and return port of each winding
WINDINGS = {
    "inductor2": {"primary": ("LA", "LB")},
    "inductor3": {"primary": ("LA", "LC"), "secondary": ("LB", "LC")},
}

# Metals each port's pin may land on, as in the kit's LVS deck
PORT_METALS = {
    "inductor2": {"LA": TOP_METALS, "LB": TOP_METALS},
    "inductor3": {"LA": ("TopMetal1",), "LB": ("TopMetal1",), "LC": ("TopMetal2",)},
}

PARALLEL = 0.02           # sine of the largest angle between facing edges
SNAP     = 0.02           # um, points closer than this are one point
BRIDGE   = 1.5            # widths, longest side between two corners left unpaired
DIGITS   = 6              # decimals of um kept in the segments


class WindingError(ValueError):
    """The layout holds no inductor whose windings can be traced."""


@dataclass
class Device:
    kind: str                 # 'inductor2' or 'inductor3'
    marker: db.DPolygon       # um
    ports: dict               # name -> (x, y) in um, centre of the pin
    windings: dict            # 'primary' and, for inductor3, 'secondary' -> [Segment]


# --------------------------------------------------------------------------
# Plane vectors
# --------------------------------------------------------------------------

def _sub(a, b):
    return (a[0] - b[0], a[1] - b[1])


def _add(a, b):
    return (a[0] + b[0], a[1] + b[1])


def _scale(a, factor):
    return (a[0] * factor, a[1] * factor)


def _dot(a, b):
    return a[0] * b[0] + a[1] * b[1]


def _cross(a, b):
    return a[0] * b[1] - a[1] * b[0]


def _distance(a, b):
    return math.hypot(a[0] - b[0], a[1] - b[1])


def _place(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


# --------------------------------------------------------------------------
# Centre line of one shape
# --------------------------------------------------------------------------

def centre_line(points, where: str = "shape") -> list:
    """The chain of (start, end, width) centre pieces of one simple polygon.

    points is the hull in um, in either sense. Each edge is paired with the
    nearest antiparallel edge that faces it across the metal and overlaps it
    in projection. A pair whose overlap is at least its separation is a
    trace; the mid-line between its edges runs from the mean of their start
    projections to the mean of their end projections, which puts the ends
    on the centre of square ends and symmetric mitres alike.
    """
    points = [(float(x), float(y)) for x, y in points]
    count = len(points)
    if count < 3:
        raise WindingError(f"{where} has fewer than three corners")
    twice_area = sum(_cross(points[i], points[(i + 1) % count]) for i in range(count))
    if abs(twice_area) < 1e-12:
        raise WindingError(f"{where} has no area")

    # Edges with the normal that points into the metal
    inward = -1.0 if twice_area > 0 else 1.0
    edges = []
    for index in range(count):
        start, end = points[index], points[(index + 1) % count]
        length = _distance(start, end)
        if length < 1e-9:
            continue
        direction = _scale(_sub(end, start), 1.0 / length)
        normal = (inward * direction[1], -inward * direction[0])
        edges.append((start, end, length, direction, normal))

    traces, stubs, mutual, one_sided = [], [], [], []
    for (first, second), (is_trace, is_mutual) in sorted(_facing_pairs(edges).items()):
        start, end, length, direction, normal = edges[first]
        other_start, other_end = edges[second][0], edges[second][1]
        separation = _dot(_sub(_scale(_add(other_start, other_end), 0.5), start), normal)
        begin = 0.5 * _dot(_sub(other_end, start), direction)
        finish = 0.5 * (length + _dot(_sub(other_start, start), direction))
        offset = _scale(normal, separation / 2)
        piece = (_add(_add(start, _scale(direction, begin)), offset),
                 _add(_add(start, _scale(direction, finish)), offset),
                 separation)
        # A pair that faces across a gap has its mid-line off the metal.
        if not _inside(points, _scale(_add(piece[0], piece[1]), 0.5)):
            continue
        if is_trace or _lead_end(edges, first, second, piece):
            traces.append(piece)
            (mutual if is_mutual else one_sided).append(piece)
        else:
            stubs.append(piece)

    # A pair chosen by one of its edges only, such as the end cap of a side
    # too short to pair facing the far edge of the side before it, can give
    # a second line along a stretch that a mutual pair already holds; that
    # line is dropped.
    traces = [piece for piece in traces
              if piece not in one_sided or not any(_along(piece, other) for other in mutual)]
    if not traces:
        raise WindingError(f"{where} has no pair of facing edges to take a centre line from")

    # A pair shorter than it is wide, such as the flat end of a crossover's
    # jog or a side between two corners, counts only where it continues the
    # pieces taken so far; the end caps of a bar pair up the same way and
    # must not. On a trace wider than its sides are long, such as a wide
    # lead into a wide turn, stubs follow one another, so they are taken
    # round by round.
    pieces, waiting = list(traces), list(stubs)
    while waiting:
        taken = _continuing(pieces, waiting)
        if not taken:
            break
        pieces += taken
        waiting = [stub for stub in waiting if stub not in taken]

    # Two corners close together leave the side between them without a
    # pair; free ends up to BRIDGE widths apart are joined straight across
    # the metal.
    links = _links(pieces)
    free = [(index, side) for index in range(len(pieces)) for side in (0, 1)
            if (index, side) not in links]
    near = []
    for a, (i, side_i) in enumerate(free):
        for j, side_j in free[a + 1:]:
            first, second = pieces[i][side_i], pieces[j][side_j]
            gap = _distance(first, second)
            if i != j and SNAP < gap <= BRIDGE * min(pieces[i][2], pieces[j][2]) and \
                    _within(points, first, second):
                near.append((gap, (i, side_i), (j, side_j)))
    used = set()
    for _, first, second in sorted(near):
        if first not in used and second not in used:
            used.update((first, second))
            pieces.append((pieces[first[0]][first[1]], pieces[second[0]][second[1]],
                           0.5 * (pieces[first[0]][2] + pieces[second[0]][2])))
    return _chain(pieces, where)


def _touching(a, b, width: float) -> bool:
    return _distance(a, b) <= max(SNAP, 0.05 * width)


def _continuing(pieces: list, stubs: list) -> list:
    """The stubs that continue the pieces at their free ends.

    A stub counts where it starts right at a free end. Failing that, a run
    of stubs joined end to end counts whole where each of its two ends lies
    within half a width of a different free end: a turn whose sides are all
    shorter than it is wide, between leads that meet it off its corners.
    """
    links = _links(pieces)
    free = [(pieces[index][side], pieces[index][2])
            for index in range(len(pieces)) for side in (0, 1) if (index, side) not in links]
    taken = [stub for stub in stubs
             if any(_touching(stub[side], point, width)
                    for side in (0, 1) for point, width in free)]
    if taken:
        return taken

    # Runs of stubs, by their touching ends
    run = list(range(len(stubs)))

    def root(index):
        while run[index] != index:
            index = run[index]
        return index

    ends = [(index, side) for index in range(len(stubs)) for side in (0, 1)]
    touched = set()
    for a, (i, side_i) in enumerate(ends):
        for j, side_j in ends[a + 1:]:
            if i != j and _touching(stubs[i][side_i], stubs[j][side_j],
                                    min(stubs[i][2], stubs[j][2])):
                touched.update(((i, side_i), (j, side_j)))
                run[root(j)] = root(i)
    for group in {root(index) for index in range(len(stubs))}:
        members = [index for index in range(len(stubs)) if root(index) == group]
        outer = [(index, side) for index in members for side in (0, 1)
                 if (index, side) not in touched]
        if len(outer) != 2:
            continue
        reached = []
        for index, side in outer:
            gaps = [(_distance(stubs[index][side], point), number)
                    for number, (point, width) in enumerate(free)
                    if _distance(stubs[index][side], point) <= 0.5 * min(width, stubs[index][2])]
            reached.append(min(gaps)[1] if gaps else None)
        if None not in reached and reached[0] != reached[1]:
            return [stubs[index] for index in members]
    return []


def _lead_end(edges: list, first: int, second: int, piece) -> bool:
    """Whether a pair shorter than it is wide still ends a lead.

    A wide lead that drops only a short way below its turn has sides that
    overlap less than they are apart. Its line still reaches past the turn's
    outer edge, half a width from where it starts, and runs out to the
    middle of the square end between the two sides, and nothing faces that
    end closer than the lead is wide. A bar's facing end caps fail the last
    test, as does a strip's end cap facing across its turn.
    """
    width = piece[2]
    if _distance(piece[0], piece[1]) < width / 2 + SNAP:
        return False
    count = len(edges)
    for one, other in ((first, second), (second, first)):
        if (other - one) % count == 2:
            cap = (one + 1) % count
            middle = _scale(_add(edges[cap][0], edges[cap][1]), 0.5)
            if not any(_distance(end, middle) <= SNAP for end in piece[:2]):
                return False
            facing = _partner(edges, cap)
            return facing is None or facing[0] >= width - SNAP
    return False


def _within(points: list, start, end) -> bool:
    """Whether a straight line between two points inside a polygon stays inside it."""
    def side(a, b, c):
        return _cross(_sub(b, a), _sub(c, a))

    for a, b in zip(points, points[1:] + points[:1]):
        if side(a, b, start) * side(a, b, end) < 0 and \
                side(start, end, a) * side(start, end, b) < 0:
            return False
    return _inside(points, _scale(_add(start, end), 0.5))


def _inside(points: list, point) -> bool:
    """Whether a point lies inside a polygon, by the crossings of a ray."""
    x, y = point
    inside = False
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        if (y1 > y) != (y2 > y) and x < x1 + (y - y1) * (x2 - x1) / (y2 - y1):
            inside = not inside
    return inside


def _facing_pairs(edges: list) -> dict:
    """(edge, edge) -> (whether the pair is a trace, whether each edge is the
    other's nearest partner), for each edge's nearest partner."""
    pairs = {}
    for first in range(len(edges)):
        best = _partner(edges, first)
        if best is not None:
            separation, second, overlap = best
            key = (min(first, second), max(first, second))
            pairs[key] = (overlap >= separation - SNAP, key in pairs)
    return pairs


def _along(piece, other) -> bool:
    """Whether a piece lies on another's line, within SNAP, and overlaps it."""
    direction = _sub(other[1], other[0])
    length = math.hypot(*direction)
    direction = _scale(direction, 1.0 / length)
    if abs(_cross(direction, _sub(piece[1], piece[0]))) > PARALLEL * _distance(*piece[:2]):
        return False
    if any(abs(_cross(direction, _sub(end, other[0]))) > SNAP for end in piece[:2]):
        return False
    span = sorted(_dot(_sub(end, other[0]), direction) for end in piece[:2])
    return min(span[1], length) - max(span[0], 0.0) > SNAP


def _partner(edges: list, first: int):
    """(separation, edge, overlap) of the nearest edge facing an edge across the metal, or None."""
    start, _, length, direction, normal = edges[first]
    best = None
    for second, (other_start, other_end, _, other_direction, _) in enumerate(edges):
        if second == first or _dot(direction, other_direction) > 0 or \
                abs(_cross(direction, other_direction)) > PARALLEL:
            continue
        middle = _scale(_add(other_start, other_end), 0.5)
        separation = _dot(_sub(middle, start), normal)
        if separation <= SNAP:
            continue
        low = max(0.0, _dot(_sub(other_end, start), direction))
        high = min(length, _dot(_sub(other_start, start), direction))
        if high - low <= SNAP:
            continue
        if best is None or separation < best[0]:
            best = (separation, second, high - low)
    return best


def _links(pieces: list) -> dict:
    """(piece, side) -> (piece, side) for ends within half a width, nearest first."""
    ends = [(index, side) for index in range(len(pieces)) for side in (0, 1)]
    near = []
    for a, (i, side_i) in enumerate(ends):
        for j, side_j in ends[a + 1:]:
            gap = _distance(pieces[i][side_i], pieces[j][side_j])
            if i != j and gap <= 0.5 * min(pieces[i][2], pieces[j][2]):
                near.append((gap, (i, side_i), (j, side_j)))
    links = {}
    for _, first, second in sorted(near):
        if first not in links and second not in links:
            links[first] = second
            links[second] = first
    return links


def _chain(pieces: list, where: str) -> list:
    """Pieces ordered end to end, with a short piece across each joint whose ends
    lie more than SNAP apart, and each other joint moved to one point."""
    links = _links(pieces)
    free = [(index, side) for index in range(len(pieces)) for side in (0, 1)
            if (index, side) not in links]
    if len(free) != 2:
        raise WindingError(f"{where} does not reduce to one chain of centre lines "
                           f"({len(pieces)} pieces, {len(free)} free ends)")
    ordered = []
    index, side = free[0]
    while True:
        start, end, width = pieces[index]
        ordered.append([start, end, width] if side == 0 else [end, start, width])
        if (index, 1 - side) not in links:
            break
        index, side = links[(index, 1 - side)]
    if len(ordered) != len(pieces):
        raise WindingError(f"{where} does not reduce to one chain of centre lines")

    joined = [ordered[0]]
    for after in ordered[1:]:
        before = joined[-1]
        if _distance(before[1], after[0]) <= SNAP:
            before[1] = after[0] = _scale(_add(before[1], after[0]), 0.5)
        else:
            joined.append([before[1], after[0], 0.5 * (before[2] + after[2])])
        joined.append(after)
    return [tuple(piece) for piece in joined]


# --------------------------------------------------------------------------
# Layout access
# --------------------------------------------------------------------------

class _Flat:
    """The cell's shapes on the inductor layers, flattened."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.dbu = layout.dbu
        self.regions = {}
        self.texts = {}
        for name in ("IND", "IND.pin") + METALS + tuple(CUTS):
            index = layout.find_layer(*tech.layer(name))
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            # Each shape is traced on its own, so shapes that touch stay apart.
            region.merged_semantics = False
            self.regions[name] = region
        for name in ("IND.text", "TEXT"):
            index = layout.find_layer(*tech.layer(name))
            self.texts[name] = [] if index is None else \
                [(text.string, db.Point(text.x, text.y))
                 for text in db.Texts(cell.begin_shapes_rec(index)).each()]

    def um(self, point) -> tuple:
        return (point.x * self.dbu, point.y * self.dbu)

    def centre(self, box: db.Box) -> tuple:
        return (0.5 * (box.left + box.right) * self.dbu, 0.5 * (box.bottom + box.top) * self.dbu)

    def dbu_point(self, point) -> db.Point:
        return db.Point(round(point[0] / self.dbu), round(point[1] / self.dbu))


def _matches(string: str, pattern: str) -> bool:
    return fnmatch.fnmatchcase(string.strip().lower(), pattern.lower())


# --------------------------------------------------------------------------
# Recognition
# --------------------------------------------------------------------------

def _kind(flat: _Flat, marker: db.Polygon, where: str) -> str:
    found = {kind for string, position in flat.texts["TEXT"] if marker.inside(position)
             for kind in KINDS if _matches(string, kind + "*")}
    if not found:
        raise WindingError(f"{where} holds no TEXT label 'inductor2' or 'inductor3'")
    if len(found) > 1:
        raise WindingError(f"{where} holds both an 'inductor2' and an 'inductor3' label")
    return found.pop()


def _pins(flat: _Flat, marker: db.Polygon, kind: str, where: str) -> dict:
    """Name -> polygon of each labelled IND.pin on the marker's edge."""
    pins = flat.regions["IND.pin"].merged().interacting(db.Edges(marker))
    named = {name: [] for name in PORT_NAMES}
    for pin in pins.each():
        names = {name for string, position in flat.texts["IND.text"] if pin.inside(position)
                 for name in PORT_NAMES if _matches(string, name)}
        if len(names) > 1:
            raise WindingError(f"{where}: the pin at {_place(flat.centre(pin.bbox()))} carries "
                               f"the labels {' and '.join(sorted(names))}")
        for name in names:
            named[name].append(pin)

    wanted = PORT_METALS[kind]
    for name in PORT_NAMES:
        if len(named[name]) > 1:
            places = ", ".join(_place(flat.centre(pin.bbox())) for pin in named[name])
            raise WindingError(f"{where}: port label {name} is on {len(named[name])} pins "
                               f"at {places}")
        if named[name] and name not in wanted:
            raise WindingError(f"{where}: an {kind} has no port {name}")
        if not named[name] and name in wanted:
            raise WindingError(f"{where}: no IND.pin labelled {name} on the marker's edge")
    return {name: named[name][0] for name in wanted}


# --------------------------------------------------------------------------
# Conductor graph
# --------------------------------------------------------------------------

@dataclass
class _Piece:
    start: tuple
    end: tuple
    width: float
    layer: str
    shape: int
    cuts: list                # [point, node] along the piece, ends included

    def axis(self):
        length = _distance(self.start, self.end)
        return _scale(_sub(self.end, self.start), 1.0 / length), length

    def locate(self, point):
        """Distance along and signed offset across the centre line."""
        direction, _ = self.axis()
        relative = _sub(point, self.start)
        return _dot(relative, direction), _cross(direction, relative)

    def at(self, along):
        direction, length = self.axis()
        return _add(self.start, _scale(direction, min(max(along, 0.0), length)))

    def foot(self, point):
        return self.at(self.locate(point)[0])

    def gap(self, point) -> float:
        """How far a point lies off the metal, counting half a width past each end."""
        along, across = self.locate(point)
        _, length = self.axis()
        half = self.width / 2
        return max(0.0, abs(across) - half, -along - half, along - length - half)


class _Nodes:
    """Points of the graph, merged with a union-find."""

    def __init__(self):
        self.parent = []

    def new(self) -> int:
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def root(self, node: int) -> int:
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a: int, b: int) -> None:
        a, b = self.root(a), self.root(b)
        if a != b:
            self.parent[b] = a


class _Tracer:
    """One marker's metal as centre-line pieces joined at nodes."""

    def __init__(self, flat: _Flat, marker: db.Polygon, where: str):
        self.flat = flat
        self.marker = marker
        self.where = where
        self.nodes = _Nodes()
        self.pieces = []
        self.shapes = []          # (layer, clipped polygon in dbu, piece indices)
        self.ends = {}            # (piece, side) -> node, at the free ends of each shape
        clip = db.Region(marker)
        for layer in METALS:
            for shape in self.flat.regions[layer].interacting(clip).each():
                for part in (db.Region(shape) & clip).each():
                    self._add_shape(layer, part)

    def _add_shape(self, layer: str, polygon: db.Polygon) -> None:
        where = f"{self.where}: {layer} shape at {_place(self.flat.centre(polygon.bbox()))}"
        if polygon.holes():
            raise WindingError(f"{where} has a hole; a winding shape must be a simple strip")
        chain = centre_line([self.flat.um(point) for point in polygon.each_point_hull()], where)
        shape = len(self.shapes)
        indices = []
        node = self.nodes.new()
        for start, end, width in chain:
            following = self.nodes.new()
            self.pieces.append(_Piece(start, end, width, layer, shape,
                                      [[start, node], [end, following]]))
            indices.append(len(self.pieces) - 1)
            node = following
        self.ends[(indices[0], 0)] = self.pieces[indices[0]].cuts[0][1]
        self.ends[(indices[-1], 1)] = self.pieces[indices[-1]].cuts[-1][1]
        self.shapes.append((layer, polygon, indices))

    def split(self, index: int, point) -> int:
        """The node of a piece at the foot of a point, made if new."""
        piece = self.pieces[index]
        point = piece.foot(point)
        for cut in piece.cuts:
            if _distance(cut[0], point) <= SNAP:
                return cut[1]
        node = self.nodes.new()
        piece.cuts.append([point, node])
        return node

    def move_end(self, index: int, side: int, point) -> int:
        piece = self.pieces[index]
        if _distance(point, piece.end if side == 0 else piece.start) <= SNAP:
            raise WindingError(f"{self.where}: the {piece.layer} centre line at "
                               f"{_place(point)} shrinks to nothing where it joins")
        if side == 0:
            piece.start = point
        else:
            piece.end = point
        node = self.ends[(index, side)]
        for cut in piece.cuts:
            if cut[1] == node:
                cut[0] = point
        return node

    # Joints between shapes on one layer
    def join_shapes(self) -> None:
        for a, (layer, polygon, _) in enumerate(self.shapes):
            for b in range(a + 1, len(self.shapes)):
                other_layer, other, _ = self.shapes[b]
                if other_layer != layer or \
                        not polygon.bbox().enlarged(1, 1).overlaps(other.bbox()):
                    continue
                contact = db.Region(polygon).sized(1) & db.Region(other)
                for island in contact.merged().each():
                    box = island.bbox()
                    # Shapes that meet only at a corner are not joined.
                    if box.width() <= 2 and box.height() <= 2:
                        continue
                    self._join_island(a, b, island)

    def _join_island(self, a: int, b: int, island: db.Polygon) -> None:
        """Make one joint where two shapes touch, the one that moves their lines least."""
        # A free end lies on its centre line, up to half a width from the contact.
        reach = max(self.pieces[index].width
                    for shape in (a, b) for index in self.shapes[shape][2])
        near = db.Region(island).sized(round((reach / 2 + SNAP) / self.flat.dbu))

        def inside(point):
            spot = self.flat.dbu_point(point)
            return not near.interacting(db.Region(db.Box(spot, spot).enlarged(1, 1))).is_empty()

        best = None
        for owner, other in ((a, b), (b, a)):
            for (index, side) in self.ends:
                piece = self.pieces[index]
                end = piece.start if side == 0 else piece.end
                if piece.shape != owner or not inside(end):
                    continue
                for target in self.shapes[other][2]:
                    if self.pieces[target].gap(end) > SNAP:
                        continue
                    here, there, other_side = self._landing(index, side, target)
                    moved = _distance(here, end) > SNAP
                    cost = _distance(here, end) if moved else 0.0
                    if other_side is not None:
                        far = self.pieces[target]
                        cost += _distance(there, far.start if other_side == 0 else far.end)
                    if best is None or cost < best[0] - 1e-9:
                        best = (cost, (index, side if moved else None, here),
                                (target, other_side, there))
        for index in self.shapes[a][2]:
            for target in self.shapes[b][2]:
                point = self._crossing(index, target)
                if point is not None and inside(point) and (best is None or best[0] > 1e-9):
                    best = (0.0, (index, None, point), (target, None, point))

        if best is None:
            raise WindingError(f"{self.where}: {self.shapes[a][0]} shapes touch at "
                               f"{_place(self.flat.centre(island.bbox()))} but their centre "
                               f"lines do not meet there")
        joined = [self.split(index, point) if side is None else self.move_end(index, side, point)
                  for index, side, point in best[1:]]
        self.nodes.join(*joined)

    def _landing(self, index: int, side: int, target: int):
        """Where a free end of one piece meets another piece.

        Returns the point on each piece and the end of the other piece that
        moves out to the point, if any. An end that runs along the other
        piece lands where their overlap begins, so that the path does not
        run out to the end and back.
        """
        piece, other = self.pieces[index], self.pieces[target]
        direction, length = piece.axis()
        other_direction, other_length = other.axis()
        end = piece.start if side == 0 else piece.end
        turn = _cross(direction, other_direction)
        if abs(turn) <= PARALLEL:
            span = sorted(_dot(_sub(point, piece.start), direction)
                          for point in (other.start, other.end))
            point = piece.at(max(0.0, span[0]) if side == 1 else min(length, span[1]))
            return point, other.foot(point), None

        step = _cross(_sub(other.start, end), other_direction) / turn
        point = _add(end, _scale(direction, step))
        along, _ = other.locate(point)
        half = other.width / 2 + SNAP
        if -half <= along <= other_length + half and \
                abs(step) <= piece.width / 2 + other.width / 2 + SNAP:
            if -SNAP <= along <= other_length + SNAP:
                point = other.at(along)
                return point, point, None
            other_side = 0 if along < 0 else 1
            if (target, other_side) in self.ends:
                return point, point, other_side
        point = other.foot(end)
        return point, point, None

    def _crossing(self, index: int, target: int):
        piece, other = self.pieces[index], self.pieces[target]
        direction, length = piece.axis()
        other_direction, other_length = other.axis()
        turn = _cross(direction, other_direction)
        if abs(turn) <= PARALLEL:
            return None
        step = _cross(_sub(other.start, piece.start), other_direction) / turn
        point = _add(piece.start, _scale(direction, step))
        along, _ = other.locate(point)
        if -SNAP <= step <= length + SNAP and -SNAP <= along <= other_length + SNAP:
            return point
        return None

    # Via groups
    def join_vias(self) -> None:
        """Join two metals at the centroid of each group of cuts between them.

        A group is the set of cuts inside one island where the two metals
        overlap, so a via array counts once however many cuts it has.
        """
        for cut, metals in CUTS.items():
            lower, upper = (db.Region([polygon for layer, polygon, _ in self.shapes
                                       if layer == metal]).merged() for metal in metals)
            centres = [self.flat.centre(shape.bbox()) for shape in self.flat.regions[cut].each()
                       if self.marker.inside(shape.bbox().center())]
            for island in (lower & upper).each():
                group = [centre for centre in centres
                         if island.inside(self.flat.dbu_point(centre))]
                if not group:
                    continue
                centroid = (sum(x for x, _ in group) / len(group),
                            sum(y for _, y in group) / len(group))
                spots = [self.flat.dbu_point(centre) for centre in group]
                joined = [self.split(self._nearest(metal, centroid, cut, spots), centroid)
                          for metal in metals]
                self.nodes.join(*joined)

    def _nearest(self, layer: str, point, cut: str, spots: list) -> int:
        """The piece nearest a group's centroid, among the shapes its cuts sit on.

        A wide trace's centre line, counted half a width to each side and
        past each end, can reach over a narrow shape beside it, such as an
        underpass, so only shapes under the cuts are asked. Where the pieces
        of a wide corner both reach the centroid, the one whose line runs
        through it, to within SNAP, is taken so that the path does not jump
        across the via.
        """
        under = {shape for shape, (name, polygon, _) in enumerate(self.shapes)
                 if name == layer and any(polygon.inside(spot) for spot in spots)}
        near = [(max(SNAP, _distance(point, piece.foot(point))), index)
                for index, piece in enumerate(self.pieces)
                if piece.shape in under and piece.gap(point) <= SNAP]
        if not near:
            raise WindingError(f"{self.where}: the {cut} group at {_place(point)} lands on "
                               f"no {layer} centre line")
        return min(near)[1]

    # Ports
    def attach(self, name: str, pin: db.Polygon, layers: tuple):
        """The port's node and its lead-in (from, to, width, layer, node), or None.

        A lead-in runs from the pin's centre to the metal's centre line when
        the pin does not sit on that line.
        """
        centre = self.flat.centre(pin.bbox())
        landing = db.Region(pin)
        candidates = [(_distance(centre, piece.foot(centre)), index)
                      for index, piece in enumerate(self.pieces)
                      if piece.layer in layers and not db.Region(self.shapes[piece.shape][1])
                      .interacting(landing).is_empty()]
        if not candidates:
            raise WindingError(f"{self.where}: the pin of {name} at {_place(centre)} touches "
                               f"no {' or '.join(layers)} inside the marker")
        gap, index = min(candidates)
        piece = self.pieces[index]
        node = self.split(index, centre)
        if gap <= SNAP:
            return node, None
        return self.nodes.new(), (centre, piece.foot(centre), piece.width, piece.layer, node)

    # Edges
    def edges(self, leads: list) -> list:
        """(node, node, from, to, width, layer, piece) for each stretch of metal between nodes.

        Stretches on one layer between the same two nodes are one conductor,
        such as the overlap of two shapes laid end over end; the widest is kept.
        """
        found = {}

        def add(a, b, start, end, width, layer, piece):
            a, b = self.nodes.root(a), self.nodes.root(b)
            key = (min(a, b), max(a, b), layer)
            if a != b and (key not in found or found[key][4] < width):
                found[key] = (a, b, start, end, width, layer, piece)

        for index, piece in enumerate(self.pieces):
            cuts = sorted(piece.cuts, key=lambda cut: piece.locate(cut[0])[0])
            for (start, a), (end, b) in zip(cuts, cuts[1:]):
                if _distance(start, end) > 1e-9:
                    add(a, b, start, end, piece.width, piece.layer, index)
        for port, (start, end, width, layer, node) in leads:
            add(port, node, start, end, width, layer, None)
        return list(found.values())


# --------------------------------------------------------------------------
# Paths
# --------------------------------------------------------------------------

def _route(edges: list, source: int, target: int, skip: int = None):
    """Edge numbers of a path with fewest edges, or None, and the nodes reached."""
    adjacent = {}
    for number, edge in enumerate(edges):
        if number != skip:
            adjacent.setdefault(edge[0], []).append((edge[1], number))
            adjacent.setdefault(edge[1], []).append((edge[0], number))
    came = {source: None}
    queue = deque([source])
    while queue and target not in came:
        node = queue.popleft()
        for neighbour, number in adjacent.get(node, []):
            if neighbour not in came:
                came[neighbour] = (node, number)
                queue.append(neighbour)
    if target not in came:
        return None, came
    numbers = []
    node = target
    while came[node] is not None:
        node, number = came[node]
        numbers.append(number)
    return numbers[::-1], came


def _winding(edges: list, ports: dict, hot: str, cold: str, where: str) -> list:
    source, target = ports[hot], ports[cold]
    numbers, reached = _route(edges, source, target)
    if numbers is None:
        degree = {}
        for edge in edges:
            for node in edge[:2]:
                degree[node] = degree.get(node, 0) + 1
        loose = [_place(point) for edge in edges
                 for node, point in ((edge[0], edge[2]), (edge[1], edge[3]))
                 if node in reached and degree[node] == 1 and node != source]
        hint = f"; from {hot} the metal ends at {', '.join(loose[:4])}" if loose else ""
        raise WindingError(f"{where}: no path from {hot} to {cold}, the winding is open{hint}")

    # The path is the only one when no edge of it can be bypassed.
    for number in numbers:
        detour, _ = _route(edges, source, target, skip=number)
        if detour is not None:
            edge = edges[number]
            raise WindingError(f"{where}: more than one path from {hot} to {cold}, a short "
                               f"between turns near {_place(_scale(_add(edge[2], edge[3]), 0.5))}")

    conductors = tech.stack().conductors
    segments = []
    node = source
    for number in numbers:
        a, b, start, end, width, layer, piece = edges[number]
        if node != a:
            start, end = end, start
        node = b if node == a else a
        conductor = conductors[layer]
        z = round(conductor.height + conductor.thickness / 2, DIGITS)
        finish = (round(end[0], DIGITS), round(end[1], DIGITS), z)
        if segments and piece is not None and segments[-1][1] == piece:
            segments[-1][0] = Segment(segments[-1][0].start, finish, round(width, DIGITS),
                                      conductor.thickness, layer)
            continue
        begin = (round(start[0], DIGITS), round(start[1], DIGITS), z)
        segments.append([Segment(begin, finish, round(width, DIGITS), conductor.thickness,
                                 layer), piece])
    return [segment for segment, _ in segments]


# --------------------------------------------------------------------------
# Entry points
# --------------------------------------------------------------------------

def trace(layout: db.Layout, cell: db.Cell) -> list:
    """One Device for each IND.drawing marker in the cell and below it."""
    flat = _Flat(layout, cell)
    markers = list(flat.regions["IND"].merged().each())
    if not markers:
        raise WindingError(f"cell {cell.name} holds no IND.drawing marker")
    return [_device(flat, marker, cell.name) for marker in markers]


def trace_file(path, cell: str = None) -> list:
    try:
        layout, top = gds.read(path, cell)
    except gds.GdsError as error:
        raise WindingError(str(error)) from error
    return trace(layout, top)


def _device(flat: _Flat, marker: db.Polygon, cell_name: str) -> Device:
    where = f"{cell_name}: marker at {_place(flat.centre(marker.bbox()))}"
    kind = _kind(flat, marker, where)
    pins = _pins(flat, marker, kind, where)

    tracer = _Tracer(flat, marker, where)
    tracer.join_shapes()
    tracer.join_vias()
    nodes, leads = {}, []
    for name, pin in pins.items():
        node, lead = tracer.attach(name, pin, PORT_METALS[kind][name])
        nodes[name] = node
        if lead is not None:
            leads.append((node, lead))
    edges = tracer.edges(leads)
    roots = {name: tracer.nodes.root(node) for name, node in nodes.items()}
    if len(set(roots.values())) != len(roots):
        raise WindingError(f"{where}: two ports land on one point of the metal")

    windings = {role: _winding(edges, roots, hot, cold, where)
                for role, (hot, cold) in WINDINGS[kind].items()}
    ports = {name: flat.centre(pin.bbox()) for name, pin in pins.items()}
    return Device(kind, marker.to_dtype(flat.dbu), ports, windings)
