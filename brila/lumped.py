# ==========================================================================
# lumped.py  instance parameters and capacitors of a traced inductor
# ==========================================================================
import math
from dataclasses import dataclass, field

import klayout.db as db

from brila import magnetics, tech

FREQUENCY     = 2.44e9      # Hz, the band centre at which r1 and r2 hold
LATERAL_REACH = 3.0         # sidewall coupling reach, in widths of the narrower piece
PARALLEL      = 1e-6        # sine of the angle below which two pieces are parallel

SUBSTRATE = "SUB"

# Ends of each winding, hot port first
ENDS = {
    "inductor2": {"primary": ("LA", "LB")},
    "inductor3": {"primary": ("LA", "LC"), "secondary": ("LB", "LC")},
}


class LumpedError(ValueError):
    """A traced device that cannot be turned into a model."""


@dataclass
class Lumped:
    kind: str
    parameters: dict                                # l1, k, r1, tcr1 and the rest
    capacitors: dict = field(default_factory=dict)  # (node, node) -> farad

    def total(self) -> float:
        return sum(self.capacitors.values())


# --------------------------------------------------------------------------
# Pieces of a winding
# --------------------------------------------------------------------------

@dataclass
class Piece:
    segment: magnetics.Segment
    winding: str
    start: float                # fraction of the winding's length at the start
    end: float                  # and at the end
    polygon: db.DPolygon

    def fraction_at(self, x: float, y: float) -> float:
        """Fraction along the winding at the point's projection on this piece."""
        (x0, y0, _), (x1, y1, _) = self.segment.start, self.segment.end
        dx, dy = x1 - x0, y1 - y0
        along = ((x - x0) * dx + (y - y0) * dy) / (dx * dx + dy * dy)
        along = min(1.0, max(0.0, along))
        return self.start + along * (self.end - self.start)


def outline(segment: magnetics.Segment) -> db.DPolygon:
    (x0, y0, _), (x1, y1, _) = segment.start, segment.end
    length = math.hypot(x1 - x0, y1 - y0)
    nx, ny = -(y1 - y0) / length * segment.width / 2, (x1 - x0) / length * segment.width / 2
    return db.DPolygon([db.DPoint(x0 + nx, y0 + ny), db.DPoint(x1 + nx, y1 + ny),
                        db.DPoint(x1 - nx, y1 - ny), db.DPoint(x0 - nx, y0 - ny)])


def pieces(windings: dict) -> list:
    found = []
    for name, winding in windings.items():
        lengths = [magnetics.length(segment) for segment in winding]
        total = sum(lengths)
        travelled = 0.0
        for segment, length in zip(winding, lengths):
            found.append(Piece(segment, name, travelled / total,
                               (travelled + length) / total, outline(segment)))
            travelled += length
    return found


# --------------------------------------------------------------------------
# Capacitance, lumped by position
# --------------------------------------------------------------------------

def _region(polygons) -> db.Region:
    region = db.Region()
    for polygon in polygons:
        region.insert(polygon.to_itype(0.001))
    return region.merged()


class Lumping:
    """Capacitance along the windings, shared out to their end nodes.

    A point at fraction a of a winding sits at (1 - a) of its hot end's
    potential plus a of its return end's. A capacitor between two such
    points stores the energy of branch capacitors -C g_i g_j between the
    nodes, where g is the first point's weights less the second's. Summed
    over the windings, a branch that ends up negative is dropped, which
    lowers the self-resonance a little.
    """

    def __init__(self, kind: str):
        self.ends = ENDS[kind]
        self.signed = {}

    def _weights(self, point) -> dict:
        if point is None:
            return {SUBSTRATE: 1.0}
        winding, fraction = point
        hot, cold = self.ends[winding]
        return {hot: 1.0 - fraction, cold: fraction}

    def add(self, first: tuple, second, farads: float) -> None:
        """first is (winding, fraction); second is the same, or None for SUB."""
        if farads <= 0:
            return
        difference = self._weights(first)
        for node, weight in self._weights(second).items():
            difference[node] = difference.get(node, 0.0) - weight
        nodes = sorted(difference)
        for index, node in enumerate(nodes):
            for other in nodes[index + 1:]:
                value = -farads * difference[node] * difference[other]
                if value:
                    key = (node, other)
                    self.signed[key] = self.signed.get(key, 0.0) + value

    @property
    def farads(self) -> dict:
        return {key: value for key, value in self.signed.items() if value > 0}


def capacitances(kind: str, windings: dict) -> dict:
    stack = tech.stack()
    found = pieces(windings)
    lumping = Lumping(kind)
    dbu = 0.001

    # Substrate, under whatever lower winding metal leaves open. A side that
    # faces more winding metal within half its height sends its fringe there.
    exposed = {}
    for layer in {piece.segment.layer for piece in found}:
        reach = int(round(stack.conductors[layer].height / 4 / dbu))
        merged = _region(piece.polygon for piece in found if piece.segment.layer == layer)
        exposed[layer] = merged.sized(reach).sized(-reach).edges()
    for piece in found:
        layer = piece.segment.layer
        height = stack.conductors[layer].height
        shield = _region(other.polygon for other in found
                         if stack.conductors[other.segment.layer].height < height)
        open_area = _region([piece.polygon]) - shield
        if open_area.is_empty():
            continue
        farads = magnetics.substrate_capacitance(open_area, layer, exposed=exposed[layer])
        centre = open_area.bbox().center()
        lumping.add((piece.winding, piece.fraction_at(centre.x * dbu, centre.y * dbu)),
                    None, farads)

    # Overlap of a lower piece by an upper one
    for lower in found:
        for upper in found:
            low_layer, high_layer = lower.segment.layer, upper.segment.layer
            if stack.conductors[low_layer].height >= stack.conductors[high_layer].height:
                continue
            overlap = _region([lower.polygon]) & _region([upper.polygon])
            if overlap.is_empty():
                continue
            centre = overlap.bbox().center()
            x, y = centre.x * dbu, centre.y * dbu
            if lower.winding == upper.winding \
                    and abs(lower.fraction_at(x, y) - upper.fraction_at(x, y)) < 1e-9:
                continue
            farads = magnetics.overlap_capacitance(_region([lower.polygon]), low_layer,
                                                   _region([upper.polygon]), high_layer)
            lumping.add((lower.winding, lower.fraction_at(x, y)),
                        (upper.winding, upper.fraction_at(x, y)), farads)

    # Sidewalls of neighbouring turns on one layer
    for index, first in enumerate(found):
        for second in found[index + 1:]:
            if first.segment.layer != second.segment.layer:
                continue
            coupling = _sidewall(first, second)
            if coupling is None:
                continue
            farads, (x, y) = coupling
            lumping.add((first.winding, first.fraction_at(x, y)),
                        (second.winding, second.fraction_at(x, y)), farads)
    return lumping.farads


def _sidewall(first: Piece, second: Piece):
    """Sidewall capacitance of two parallel pieces and the middle of their run."""
    a, b = first.segment, second.segment
    (ax0, ay0, _), (ax1, ay1, _) = a.start, a.end
    (bx0, by0, _), (bx1, by1, _) = b.start, b.end
    length = math.hypot(ax1 - ax0, ay1 - ay0)
    ux, uy = (ax1 - ax0) / length, (ay1 - ay0) / length
    other = math.hypot(bx1 - bx0, by1 - by0)
    vx, vy = (bx1 - bx0) / other, (by1 - by0) / other
    if abs(ux * vy - uy * vx) > PARALLEL:
        return None

    # Run along the first piece, gap across it
    start = (bx0 - ax0) * ux + (by0 - ay0) * uy
    end = (bx1 - ax0) * ux + (by1 - ay0) * uy
    low, high = max(0.0, min(start, end)), min(length, max(start, end))
    run = high - low
    offset = abs(-(bx0 - ax0) * uy + (by0 - ay0) * ux)
    gap = offset - (a.width + b.width) / 2
    if run <= 0 or gap <= 0 or gap > LATERAL_REACH * min(a.width, b.width):
        return None

    conductor = tech.stack().conductors[a.layer]
    level = conductor.height + conductor.thickness / 2
    permittivity = tech.DielectricStack().permittivity_at(level)
    farads = tech.EPSILON_0 * permittivity * conductor.thickness * run / gap
    middle = (low + high) / 2
    return farads, (ax0 + ux * middle, ay0 + uy * middle)


# --------------------------------------------------------------------------
# Whole device
# --------------------------------------------------------------------------

def lump(kind: str, windings: dict, frequency: float = FREQUENCY) -> Lumped:
    if kind not in ENDS:
        raise LumpedError(f"no lumped model for a {kind}")
    if set(windings) != set(ENDS[kind]):
        raise LumpedError(f"a {kind} needs windings {' '.join(sorted(ENDS[kind]))}, "
                          f"got {' '.join(sorted(windings)) or 'none'}")
    primary = windings["primary"]
    secondary = windings.get("secondary")
    model = magnetics.model(primary, secondary, frequency)
    parameters = {"l1": model.l1, "r1": model.r1, "tcr1": model.tcr1}
    if secondary is not None:
        parameters.update({"l2": model.l2, "k": model.k, "r2": model.r2, "tcr2": model.tcr2})
    return Lumped(kind, parameters, capacitances(kind, windings))


def spice_number(value: float) -> str:
    """A value with an engineering suffix, four significant figures."""
    if value == 0:
        return "0"
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"),
                          (1e-3, "m"), (1.0, "")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.4g}{suffix}"
    return f"{value:.4g}"
