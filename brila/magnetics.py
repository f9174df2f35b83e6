# ==========================================================================
# magnetics.py  lumped model of drawn spirals and transformers
# ==========================================================================
"""Inductance, resistance and capacitance of windings drawn as straight pieces.

A winding is an ordered list of Segments in the direction of current, from
its hot port to the common port. Its inductance is the Greenhouse sum, the
partial self inductance of every piece plus the mutual inductance of every
pair of pieces. Lengths are in um, results in henry, ohm and farad.
"""

import math
import numbers
from dataclasses import dataclass

import klayout.db as db
import numpy

from brila import tech
from brila.tech import EPSILON_0, FRINGE_FACTOR, FRINGE_POWER, DielectricStack

MU_0                  = 4e-7 * math.pi      # H/m
HENRY_PER_UM          = MU_0 / (4 * math.pi) * 1e-6
REFERENCE_TEMPERATURE = 27.0                # degC

FILAMENT_PITCH        = 1.5                 # um of width per filament
FILAMENT_LIMIT        = 8
QUADRATURE_ORDER      = 16                  # Gauss-Legendre nodes per piece
QUADRATURE_GRADING    = 3                   # node crowding towards the closest approach
PARALLEL_LIMIT        = 1e-12               # 1 - |cos| below which filaments are parallel
PERPENDICULAR_LIMIT   = 1e-12               # |cos| below which filaments are perpendicular
CONTACT_DISTANCE      = 1e-9                # um
SHARED_DISTANCE       = 1e-3                # um, ends closer than this are one point
PAIR_CHUNK            = 20000               # filament pairs per quadrature pass

# Linear coefficients per K at 27 degC, SG13G2 Process Specification Rev. 1.2
TEMPERATURE_COEFFICIENTS = {
    "Metal1":    3400e-6,
    "Metal2":    3500e-6,
    "Metal3":    3500e-6,
    "Metal4":    3500e-6,
    "Metal5":    3500e-6,
    "TopMetal1": 3700e-6,
    "TopMetal2": 3800e-6,
}


@dataclass(frozen=True)
class Segment:
    """A straight piece of conductor; current flows from start to end.

    start and end are (x, y, z) in um, on the centre line of the cross
    section, with z at mid-thickness above the substrate.
    """
    start: tuple
    end: tuple
    width: float              # um
    thickness: float          # um
    layer: str                # kit metal name, such as 'TopMetal2'


@dataclass(frozen=True)
class Model:
    """Lumped values of a spiral or a transformer.

    l2, k, r2 and tcr2 are None for a spiral. tcr1 and tcr2 are linear
    temperature coefficients per K referred to 27 degC.
    """
    l1: float                 # H
    l2: float                 # H
    k: float
    r1: float                 # ohm at 27 degC
    r2: float                 # ohm at 27 degC
    tcr1: float               # 1/K
    tcr2: float               # 1/K


# --------------------------------------------------------------------------
# Validation
# --------------------------------------------------------------------------

def _point(value, name: str) -> numpy.ndarray:
    try:
        point = numpy.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"segment {name} {value!r} is not a point") from None
    if point.shape != (3,):
        raise ValueError(f"segment {name} {value!r} is not an (x, y, z) point")
    if not numpy.all(numpy.isfinite(point)):
        raise ValueError(f"segment {name} {value!r} has a non-finite coordinate")
    return point


def _check(segment) -> tuple:
    """Start, unit direction and length of a valid segment."""
    if not isinstance(segment, Segment):
        raise ValueError(f"{segment!r} is not a Segment")
    start = _point(segment.start, "start")
    end = _point(segment.end, "end")
    for name in ("width", "thickness"):
        value = getattr(segment, name)
        if (not isinstance(value, numbers.Real) or isinstance(value, bool)
                or not math.isfinite(value) or value <= 0):
            raise ValueError(f"segment {name} {value!r} is not a positive number")
    span = float(numpy.linalg.norm(end - start))
    if span == 0:
        raise ValueError(f"segment at {tuple(start)} has zero length")
    return start, (end - start) / span, span


def _check_winding(winding) -> list:
    segments = list(winding)
    if not segments:
        raise ValueError("the winding is empty")
    for segment in segments:
        _check(segment)
    return segments


def _check_metal(layer) -> None:
    if layer not in TEMPERATURE_COEFFICIENTS:
        raise ValueError(f"layer {layer!r} is not a kit metal")


def length(segment: Segment) -> float:
    """Centre-line length in um."""
    return _check(segment)[2]


# --------------------------------------------------------------------------
# Filaments
# --------------------------------------------------------------------------

@dataclass
class _Filaments:
    starts: numpy.ndarray       # (n, 3) um
    directions: numpy.ndarray   # (n, 3) unit vectors
    lengths: numpy.ndarray      # (n,) um
    weights: numpy.ndarray      # (n,) share of the segment's current
    owners: numpy.ndarray       # (n,) index of the segment


def _filaments(segments: list) -> _Filaments:
    """Equal-current filaments spread evenly across each segment's width."""
    starts, directions, lengths, weights, owners = [], [], [], [], []
    for index, segment in enumerate(segments):
        start, direction, span = _check(segment)
        count = min(max(math.ceil(segment.width / FILAMENT_PITCH), 1), FILAMENT_LIMIT)

        # Width runs horizontally across the segment, or along x for a vertical one.
        across = numpy.cross((0.0, 0.0, 1.0), direction)
        norm = numpy.linalg.norm(across)
        across = across / norm if norm > 1e-9 else numpy.array([1.0, 0.0, 0.0])

        offsets = (numpy.arange(count) + 0.5) / count * segment.width - segment.width / 2
        starts.append(start + offsets[:, None] * across)
        directions.append(numpy.repeat(direction[None, :], count, axis=0))
        lengths.append(numpy.full(count, span))
        weights.append(numpy.full(count, 1.0 / count))
        owners.append(numpy.full(count, index))
    return _Filaments(numpy.concatenate(starts), numpy.concatenate(directions),
                      numpy.concatenate(lengths), numpy.concatenate(weights),
                      numpy.concatenate(owners))


# --------------------------------------------------------------------------
# Filament pairs
# --------------------------------------------------------------------------

def _parallel(start1, direction1, length1, start2, direction2, length2, cosine):
    """Neumann integral of parallel filaments in um, the Grover closed form."""
    # Extent of the second along the first
    offset = start2 - start1
    along = numpy.einsum("ij,ij->i", offset, direction1)
    distance = numpy.linalg.norm(numpy.cross(offset, direction1), axis=1)
    sense = numpy.sign(cosine)
    low = numpy.minimum(along, along + sense * length2)
    high = numpy.maximum(along, along + sense * length2)

    shared = numpy.minimum(length1, high) - numpy.maximum(0.0, low)
    if numpy.any((distance < CONTACT_DISTANCE) & (shared > CONTACT_DISTANCE)):
        raise ValueError("two segments overlap along one line")

    # Collinear filaments that touch end to end have a finite integral. The
    # floor keeps asinh finite while the diverging terms cancel.
    distance = numpy.maximum(distance, CONTACT_DISTANCE)

    def primitive(u):
        return u * numpy.arcsinh(u / distance) - numpy.hypot(u, distance)

    return sense * (primitive(length1 - low) - primitive(length1 - high)
                    + primitive(-high) - primitive(-low))


def _closest(start1, direction1, length1, start2, direction2, length2, cosine):
    """Position on the first filament closest to the second, both non-parallel."""
    offset = start1 - start2
    first = numpy.einsum("ij,ij->i", direction1, offset)
    second = numpy.einsum("ij,ij->i", direction2, offset)
    position = numpy.clip((cosine * second - first) / (1 - cosine ** 2), 0.0, length1)
    other = cosine * position + second
    position = numpy.where(other < 0, numpy.clip(-first, 0.0, length1), position)
    position = numpy.where(other > length2,
                           numpy.clip(cosine * length2 - first, 0.0, length1), position)
    return position


def _inclined(start1, direction1, length1, start2, direction2, length2, cosine):
    """Neumann integral of non-parallel filaments in um.

    The integral of 1/r along the second filament is exact. The outer one
    runs over the first filament in two pieces split at its point of
    closest approach, with Gauss-Legendre nodes crowded towards that point
    so that touching or crossing filaments converge.
    """
    # Graded nodes on (0, 1)
    nodes, weights = numpy.polynomial.legendre.leggauss(QUADRATURE_ORDER)
    unit = (nodes + 1) / 2
    grade = QUADRATURE_GRADING
    stretch = unit ** grade
    jacobian = grade * unit ** (grade - 1) * weights / 2

    # Two pieces, each from the split point outwards
    split = _closest(start1, direction1, length1, start2, direction2, length2, cosine)
    total = numpy.zeros(len(length1))
    for piece in (length1 - split, -split):
        positions = split[:, None] + piece[:, None] * stretch[None, :]
        points = start1[:, None, :] + positions[..., None] * direction1[:, None, :]
        relative = points - start2[:, None, :]
        along = numpy.einsum("ijk,ik->ij", relative, direction2)
        radius = numpy.linalg.norm(numpy.cross(relative, direction2[:, None, :]), axis=2)
        radius = numpy.maximum(radius, CONTACT_DISTANCE * 1e-3)
        inner = (numpy.arcsinh((length2[:, None] - along) / radius)
                 + numpy.arcsinh(along / radius))
        total += numpy.abs(piece) * (inner @ jacobian)
    return cosine * total


def _pairs(first: _Filaments, second: _Filaments, rows, columns) -> numpy.ndarray:
    """Weighted Neumann integral in um of each listed filament pair."""
    start1, direction1, length1 = first.starts[rows], first.directions[rows], first.lengths[rows]
    start2, direction2, length2 = (second.starts[columns], second.directions[columns],
                                   second.lengths[columns])
    cosine = numpy.clip(numpy.einsum("ij,ij->i", direction1, direction2), -1.0, 1.0)
    values = numpy.zeros(len(rows))

    parallel = 1 - numpy.abs(cosine) < PARALLEL_LIMIT
    if numpy.any(parallel):
        values[parallel] = _parallel(start1[parallel], direction1[parallel], length1[parallel],
                                     start2[parallel], direction2[parallel], length2[parallel],
                                     cosine[parallel])

    # Quadrature in chunks of bounded memory
    inclined = numpy.flatnonzero(~parallel & (numpy.abs(cosine) > PERPENDICULAR_LIMIT))
    for first_pair in range(0, len(inclined), PAIR_CHUNK):
        chosen = inclined[first_pair:first_pair + PAIR_CHUNK]
        values[chosen] = _inclined(start1[chosen], direction1[chosen], length1[chosen],
                                   start2[chosen], direction2[chosen], length2[chosen],
                                   cosine[chosen])
    return values * first.weights[rows] * second.weights[columns]


# --------------------------------------------------------------------------
# Inductance
# --------------------------------------------------------------------------

def self_inductance(segment: Segment) -> float:
    """Partial self inductance in H of a straight rectangular bar (Grover)."""
    _, _, span = _check(segment)
    section = segment.width + segment.thickness
    return 2e-7 * span * 1e-6 * (math.log(2 * span / section) + 0.5 + 0.2235 * section / span)


def mutual_inductance(a: Segment, b: Segment) -> float:
    """Partial mutual inductance in H, negative for antiparallel currents."""
    return mutual([a], [b])


def mutual(winding_a, winding_b) -> float:
    """Mutual inductance in H between two windings, signed by their directions.

    A piece of conductor that both windings run through, such as the common
    lead to LC, adds its partial self inductance, with the sign of the two
    currents in it.
    """
    segments_a, segments_b = _split_shared(_check_winding(winding_a),
                                           _check_winding(winding_b))
    shared = 0.0
    pairs = []
    for row, a in enumerate(segments_a):
        for column, b in enumerate(segments_b):
            sense = _same_piece(a, b)
            if sense:
                shared += sense * self_inductance(a)
            else:
                pairs.append((row, column))
    if not pairs:
        return shared

    first = _filaments(segments_a)
    second = _filaments(segments_b)
    rows, columns = numpy.meshgrid(numpy.arange(len(first.lengths)),
                                   numpy.arange(len(second.lengths)), indexing="ij")
    rows, columns = rows.ravel(), columns.ravel()
    wanted = set(pairs)
    keep = numpy.array([(int(first.owners[row]), int(second.owners[column])) in wanted
                        for row, column in zip(rows, columns)])
    total = _pairs(first, second, rows[keep], columns[keep]).sum()
    return shared + float(total) * HENRY_PER_UM


def _collinear(a: Segment, b: Segment) -> bool:
    start_a, direction_a, _ = _check(a)
    start_b, direction_b, span_b = _check(b)
    if 1 - abs(float(direction_a @ direction_b)) > PARALLEL_LIMIT:
        return False
    for point in (start_b, start_b + span_b * direction_b):
        if numpy.linalg.norm(numpy.cross(point - start_a, direction_a)) > SHARED_DISTANCE:
            return False
    return True


def _split_at(segment: Segment, points) -> list:
    """The segment cut at those of the points that lie strictly inside it."""
    start, direction, span = _check(segment)
    cuts = sorted({round(float((point - start) @ direction), 9) for point in points})
    cuts = [cut for cut in cuts if SHARED_DISTANCE < cut < span - SHARED_DISTANCE]
    if not cuts:
        return [segment]
    ends = [start] + [start + cut * direction for cut in cuts] + [start + span * direction]
    return [Segment(tuple(float(value) for value in low), tuple(float(value) for value in high),
                    segment.width, segment.thickness, segment.layer)
            for low, high in zip(ends, ends[1:])]


def _split_shared(first: list, second: list) -> tuple:
    """Both windings cut where a collinear piece of one begins or ends in the other."""
    def cut(segments, others):
        found = []
        for segment in segments:
            points = []
            for other in others:
                if other.layer == segment.layer and _collinear(segment, other):
                    start, direction, span = _check(other)
                    points += [start, start + span * direction]
            found += _split_at(segment, points)
        return found

    return cut(first, second), cut(second, first)


def _same_piece(a: Segment, b: Segment) -> int:
    """+1 or -1 where two segments cover the same piece of one layer, else 0."""
    if a.layer != b.layer:
        return 0
    start_a, end_a = numpy.asarray(a.start, float), numpy.asarray(a.end, float)
    start_b, end_b = numpy.asarray(b.start, float), numpy.asarray(b.end, float)
    if max(numpy.linalg.norm(start_a - start_b), numpy.linalg.norm(end_a - end_b)) \
            <= SHARED_DISTANCE:
        return 1
    if max(numpy.linalg.norm(start_a - end_b), numpy.linalg.norm(end_a - start_b)) \
            <= SHARED_DISTANCE:
        return -1
    return 0


def inductance(winding) -> float:
    """Greenhouse sum in H: every self term plus every mutual term."""
    segments = _check_winding(winding)
    total = sum(self_inductance(segment) for segment in segments)

    # Mutual terms, each pair twice
    filaments = _filaments(segments)
    rows, columns = numpy.triu_indices(len(filaments.lengths), 1)
    apart = filaments.owners[rows] != filaments.owners[columns]
    rows, columns = rows[apart], columns[apart]
    if len(rows):
        total += 2 * float(_pairs(filaments, filaments, rows, columns).sum()) * HENRY_PER_UM
    return total


def coupling(primary, secondary) -> tuple:
    """(l1, l2, k) of two windings that each run from a hot port to LC.

    A positive k means that currents entering both hot ports add flux.
    """
    l1 = inductance(primary)
    l2 = inductance(secondary)
    return l1, l2, mutual(primary, secondary) / math.sqrt(l1 * l2)


# --------------------------------------------------------------------------
# Resistance
# --------------------------------------------------------------------------

def skin_factor(layer: str, frequency: float) -> float:
    """Resistance at frequency over resistance at DC of a kit metal."""
    _check_metal(layer)
    if not math.isfinite(frequency) or frequency < 0:
        raise ValueError(f"frequency {frequency!r} is not a finite non-negative number")
    if frequency == 0:
        return 1.0
    conductor = tech.stack().conductors[layer]
    resistivity = conductor.sheet_resistance * conductor.thickness * 1e-6
    depth = math.sqrt(resistivity / (math.pi * frequency * MU_0)) * 1e6
    ratio = conductor.thickness / depth
    return ratio / -math.expm1(-ratio)


def _segment_resistances(winding, frequency: float) -> list:
    """(ohm at 27 degC, temperature coefficient) of each segment."""
    stack = tech.stack()
    found = []
    for segment in _check_winding(winding):
        _check_metal(segment.layer)
        conductor = stack.conductors[segment.layer]

        # The sheet resistance belongs to the kit's thickness, so another
        # thickness would make the skin depth and the resistance disagree.
        if abs(segment.thickness / conductor.thickness - 1) > 0.01:
            raise ValueError(f"segment thickness {segment.thickness} um differs from the "
                             f"kit's {conductor.thickness} um of {segment.layer}")
        ohms = conductor.sheet_resistance * length(segment) / segment.width
        found.append((ohms * skin_factor(segment.layer, frequency),
                      TEMPERATURE_COEFFICIENTS[segment.layer]))
    return found


def resistance(winding, frequency: float, temperature: float = REFERENCE_TEMPERATURE) -> float:
    """Series resistance in ohm at frequency in Hz and temperature in degC."""
    if not math.isfinite(temperature):
        raise ValueError(f"temperature {temperature!r} is not finite")
    rise = temperature - REFERENCE_TEMPERATURE
    return sum(ohms * (1 + coefficient * rise)
               for ohms, coefficient in _segment_resistances(winding, frequency))


def temperature_coefficient(winding, frequency: float) -> float:
    """Resistance-weighted linear coefficient per K, referred to 27 degC."""
    found = _segment_resistances(winding, frequency)
    return sum(ohms * coefficient for ohms, coefficient in found) / sum(
        ohms for ohms, _ in found)


# --------------------------------------------------------------------------
# Capacitance
# --------------------------------------------------------------------------

def _fringe(thickness: float, distance: float, gap: float) -> float:
    """Edge fringe in F/um of one edge at distance um from a plane (Sakurai and Tamaru)."""
    return EPSILON_0 * distance / gap * FRINGE_FACTOR * (thickness / distance) ** FRINGE_POWER


def _check_shapes(region, dbu: float) -> db.Region:
    if not isinstance(region, db.Region):
        raise ValueError(f"{region!r} is not a klayout.db.Region")
    if not math.isfinite(dbu) or dbu <= 0:
        raise ValueError(f"database unit {dbu!r} is not a positive number")
    return region.merged()


def substrate_capacitance(region: db.Region, layer: str, dbu: float = 0.001,
                          exposed: db.Edges = None) -> float:
    """Plate and edge fringe in F to the substrate of shapes on one metal.

    region holds the drawn shapes in database units of dbu um. Where exposed
    is given, only the parts of the shapes' edges that lie on it fringe.
    """
    _check_metal(layer)
    shapes = _check_shapes(region, dbu)
    conductor = tech.stack().conductors[layer]
    gap = DielectricStack().gap(0.0, conductor.height)
    area = shapes.area() * dbu * dbu
    if exposed is None:
        edges = shapes.perimeter() * dbu
    else:
        edges = (shapes.edges() & exposed).length() * dbu
    return (EPSILON_0 / gap * area
            + _fringe(conductor.thickness, conductor.height, gap) * edges)


def overlap_capacitance(lower_region: db.Region, lower_layer: str,
                        upper_region: db.Region, upper_layer: str,
                        dbu: float = 0.001) -> float:
    """Plate over the overlap and fringe along its edges in F, between two metals.

    Both regions hold drawn shapes in database units of dbu um. An overlap
    edge that lies inside the lower shapes is a side of the upper metal and
    fringes down onto the lower one, and the other way round. Metal on the
    layers between the two is not taken as a shield.
    """
    _check_metal(lower_layer)
    _check_metal(upper_layer)
    lower = _check_shapes(lower_region, dbu)
    upper = _check_shapes(upper_region, dbu)
    conductors = tech.stack().conductors
    low, high = conductors[lower_layer], conductors[upper_layer]
    bottom, top = low.height + low.thickness, high.height
    if top <= bottom:
        raise ValueError(f"{upper_layer} does not lie above {lower_layer}")

    gap = DielectricStack().gap(bottom, top)
    overlap = (lower & upper).merged()
    area = overlap.area() * dbu * dbu
    upper_edges = overlap.edges().inside_part(lower).length() * dbu
    lower_edges = overlap.edges().inside_part(upper).length() * dbu
    return (EPSILON_0 / gap * area
            + _fringe(high.thickness, top - bottom, gap) * upper_edges
            + _fringe(low.thickness, top - bottom, gap) * lower_edges)


# --------------------------------------------------------------------------
# Lumped model
# --------------------------------------------------------------------------

def model(primary, secondary=None, frequency: float = 2.44e9) -> Model:
    """Inductance and resistance of a spiral, or of a transformer with a secondary."""
    r1 = resistance(primary, frequency)
    tcr1 = temperature_coefficient(primary, frequency)
    if secondary is None:
        return Model(inductance(primary), None, None, r1, None, tcr1, None)
    l1, l2, k = coupling(primary, secondary)
    return Model(l1, l2, k, r1, resistance(secondary, frequency), tcr1,
                 temperature_coefficient(secondary, frequency))
