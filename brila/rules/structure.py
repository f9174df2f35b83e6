# ==========================================================================
# structure.py  guard rings and dummies of npn13G2 arrays
# ==========================================================================
"""Own structure rules that LVS does not enforce, read from a GDS file.

Only npn13G2 units are checked. A unit is a TRANS polygon that holds at
least one EmWind window; any other device is out of scope for now and is
ignored. Layer numbers come from the kit's .lyp through tech.layer().

A substrate tie is merged Activ and pSD outside NWell that carries Cont. A
closed ring is a tie polygon and a Metal1 polygon, joined by Cont, that
each have a hole in which a unit lies. Metal1 or tie drawn over a unit
counts as inside the hole, since a dummy's straps join the ring's Metal1.
A gap of one grid step leaves the polygon without a hole, so it is open.

Units form a group when their TRANS boxes are within GROUP_DISTANCE of
each other and they lie in the same innermost closed ring, or in none. A
group outside any closed ring is one missing ring.

A dummy is a unit whose collector, base and emitter all sit on one net
with a substrate tie, traced through Cont, Metal1 to TopMetal2 and their
vias. A row is the units of a group with the same TRANS centre height,
and a gap wide enough for another unit ends it. Each end of each row must
be a dummy; a row of one unit has two ends, both on that unit.

A file that cannot be read, has no single top cell, or holds neither a
unit nor a substrate tie raises StructureError, and so does a unit whose
collector and base cannot each be found as one region.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from brila import gds, tech

GROUP_DISTANCE = 15.0       # TRANS box to TRANS box, um, wider than the trunk channel between rows


class StructureError(RuntimeError):
    """The file cannot be read, or the check cannot decide."""


@dataclass(frozen=True)
class Finding:
    rule: str               # "ring" or "dummy"
    x: float                # um
    y: float                # um
    text: str

    def __str__(self) -> str:
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


@dataclass
class Result:
    missing_rings: int
    missing_dummies: int
    findings: list = field(default_factory=list)
    units: int = 0
    groups: int = 0
    rings: int = 0


# --------------------------------------------------------------------------
# Entry points
# --------------------------------------------------------------------------

def check(path, top: str = None) -> Result:
    """Both counts and their findings for one GDS file."""
    try:
        layout, cell = read(path, top)
        return _Check(layout, cell).run()
    except StructureError as error:
        raise StructureError(f"{path}: {error}") from error


def missing_rings(path, top: str = None) -> tuple:
    result = check(path, top)
    return result.missing_rings, [item for item in result.findings if item.rule == "ring"]


def missing_dummies(path, top: str = None) -> tuple:
    result = check(path, top)
    return result.missing_dummies, [item for item in result.findings if item.rule == "dummy"]


# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

def read(path, top: str = None) -> tuple:
    """The layout and its top cell, or StructureError with the reason."""
    try:
        return gds.read(path, top)
    except gds.GdsError as error:
        raise StructureError(str(error)) from None


# --------------------------------------------------------------------------
# Units and rings
# --------------------------------------------------------------------------

@dataclass
class _Unit:
    trans: db.Polygon
    box: db.Box
    emitters: list
    collectors: list
    bases: list
    enclosure: tuple = None
    dummy: bool = False
    reason: str = ""


@dataclass
class _Ring:
    tie: db.Region
    tie_hole: db.Region
    metal: db.Region
    metal_hole: db.Region
    area: tuple             # hole areas, tie then Metal1, dbu2
    key: tuple


class _Check:

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

        # Flatten first so that every net lives in the one top circuit.
        cell.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def run(self) -> Result:
        self._layers()
        self._connect()
        units = self._find_units()
        ties = self.tie.overlapping(self.cont)
        if not units and ties.is_empty():
            raise StructureError(f"cell {self.cell.name} holds no npn13G2 unit "
                                 f"and no substrate tie")

        rings = self._rings(ties)
        for unit in units:
            unit.enclosure = self._enclosure(unit, rings)
        groups = self._groups(units)

        findings = []
        missing_rings = 0
        for group in groups:
            if group[0].enclosure is None:
                missing_rings += 1
                box = self._span(group)
                findings.append(Finding(
                    "ring", box.center().x, box.center().y,
                    f"no closed substrate ring around {_unit_count(len(group))} "
                    f"in {self._text(box)}"))

        substrate = self._substrate_nets(ties)
        for unit in units:
            self._classify(unit, substrate)
        missing_dummies = 0
        for group in groups:
            for row in self._rows(group):
                for side, unit in (("left", row[0]), ("right", row[-1])):
                    if unit.dummy:
                        continue
                    missing_dummies += 1
                    centre = unit.box.center().to_dtype(self.dbu)
                    findings.append(Finding(
                        "dummy", centre.x, centre.y,
                        f"{side} end of a row of {_unit_count(len(row))} "
                        f"is not a dummy ({unit.reason})"))

        return Result(missing_rings, missing_dummies, findings, len(units), len(groups),
                      len({ring.key[0] for ring in rings}))

    # Layers and connectivity

    def _layer(self, name: str) -> db.Region:
        number, datatype = tech.layer(name)
        index = self.layout.find_layer(number, datatype)
        if index is None:
            index = self.layout.layer(number, datatype)
        return self.l2n.make_layer(index, name)

    def _layers(self) -> None:
        self.trans = self._layer("TRANS").merged()
        self.emwind = self._layer("EmWind")
        activ = self._layer("Activ")
        activ_mask = self._layer("Activ.mask")
        psd = self._layer("pSD")
        nsd_block = self._layer("nSD.block")
        nwell = self._layer("NWell")
        self.cont = self._layer("Cont")
        self.metals = [self._layer(name) for name in tech.METALS]
        self.vias = [self._layer(name) for name in tech.VIAS]

        # Terminal regions as the kit's LVS derives them for npn13G2
        self.bodies = self.trans.interacting(self.emwind)
        self.emitter = self.emwind & self.bodies
        self.base = (nsd_block & self.bodies) - activ_mask - self.emwind
        self.collector = ((activ & self.bodies)
                          .not_overlapping(self.emwind + activ_mask + nsd_block))

        self.tie = ((activ & psd) - nwell).merged()
        derived = {"bodies": self.bodies, "emitter": self.emitter, "base": self.base,
                   "collector": self.collector, "tie": self.tie}
        for name, region in derived.items():
            self.l2n.register(region, name)

    def _connect(self) -> None:
        connect = self.l2n.connect
        conductors = [self.cont, self.emitter, self.base, self.collector, self.tie]
        for region in conductors + self.metals + self.vias:
            connect(region)
        for region in (self.emitter, self.base, self.collector, self.tie):
            connect(region, self.cont)
        connect(self.emitter, self.metals[0])
        connect(self.cont, self.metals[0])
        for index, via in enumerate(self.vias):
            connect(self.metals[index], via)
            connect(via, self.metals[index + 1])
        self.l2n.extract_netlist()
        errors = list(self.l2n.each_error())
        if errors:
            raise StructureError(f"cell {self.cell.name}: net extraction failed ({errors[0]})")

    def _find_units(self) -> list:
        units = []
        for polygon in self.bodies.each():
            region = db.Region(polygon)
            unit = _Unit(polygon, polygon.bbox(),
                         list((self.emitter & region).merged().each()),
                         list((self.collector & region).merged().each()),
                         list((self.base & region).merged().each()))
            # Two units whose TRANS polygons touch merge into one body, which
            # then holds two collectors; refuse it rather than count one unit.
            if len(unit.collectors) != 1 or len(unit.bases) != 1:
                centre = unit.box.center().to_dtype(self.dbu)
                raise StructureError(
                    f"cell {self.cell.name}: npn13G2 at ({centre.x:.3f}, {centre.y:.3f}) um "
                    f"has {len(unit.collectors)} collector and {len(unit.bases)} base regions, "
                    f"not one of each")
            units.append(unit)
        return units

    # Closed rings

    def _rings(self, ties: db.Region) -> list:
        metal1 = self.metals[0].merged()
        rings = []
        for tie_index, tie in enumerate(ties.each()):
            if tie.holes() == 0:
                continue
            tie_region = db.Region(tie)
            joined = metal1.interacting(self.cont & tie_region)
            for metal_index, metal in enumerate(joined.each()):
                if metal.holes() == 0:
                    continue
                metal_region = db.Region(metal)
                if (self.cont & tie_region & metal_region).is_empty():
                    continue
                for tie_hole in range(tie.holes()):
                    inner_tie = db.Polygon(list(tie.each_point_hole(tie_hole)))
                    for metal_hole in range(metal.holes()):
                        inner_metal = db.Polygon(list(metal.each_point_hole(metal_hole)))
                        rings.append(_Ring(tie_region, db.Region(inner_tie),
                                           metal_region, db.Region(inner_metal),
                                           (inner_tie.area(), inner_metal.area()),
                                           (tie_index, tie_hole, metal_index, metal_hole)))
        return rings

    def _enclosure(self, unit: _Unit, rings: list):
        body = db.Region(unit.trans)
        best = None
        for ring in rings:
            if not self._inside(body, ring.tie_hole, ring.tie):
                continue
            if not self._inside(body, ring.metal_hole, ring.metal):
                continue
            if best is None or ring.area < best.area:
                best = ring
        return None if best is None else best.key

    @staticmethod
    def _inside(body: db.Region, hole: db.Region, wall: db.Region) -> bool:
        return not (body & hole).is_empty() and (body - hole - wall).is_empty()

    # Groups and rows

    def _groups(self, units: list) -> list:
        parent = list(range(len(units)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        reach = GROUP_DISTANCE / self.dbu
        for first in range(len(units)):
            for second in range(first + 1, len(units)):
                if units[first].enclosure != units[second].enclosure:
                    continue
                if _gap(units[first].box, units[second].box) <= reach:
                    parent[root(first)] = root(second)

        groups = {}
        for index, unit in enumerate(units):
            groups.setdefault(root(index), []).append(unit)
        return sorted(groups.values(),
                      key=lambda group: min((unit.box.left, unit.box.bottom) for unit in group))

    @staticmethod
    def _rows(group: list) -> list:
        heights = {}
        for unit in group:
            heights.setdefault(unit.box.bottom + unit.box.top, []).append(unit)
        rows = []
        for height in sorted(heights):
            line = sorted(heights[height], key=lambda unit: unit.box.left)
            row = [line[0]]
            for previous, unit in zip(line, line[1:]):
                room = unit.box.left - previous.box.right
                if room >= min(unit.box.width(), previous.box.width()):
                    rows.append(row)
                    row = []
                row.append(unit)
            rows.append(row)
        return rows

    # Nets and dummies

    def _net(self, region: db.Region, polygon: db.Polygon) -> int:
        point = _interior(polygon)
        net = self.l2n.probe_net(region, point)
        if net is None or net.circuit().name != self.cell.name:
            spot = point.to_dtype(self.dbu)
            raise StructureError(f"cell {self.cell.name}: no net found at "
                                 f"({spot.x:.3f}, {spot.y:.3f}) um")
        return net.cluster_id

    def _substrate_nets(self, ties: db.Region) -> set:
        nets = set()
        for tie in ties.each():
            landing = next((self.cont & db.Region(tie)).each())
            nets.add(self._net(self.cont, landing))
        return nets

    def _classify(self, unit: _Unit, substrate: set) -> None:
        terminals = {
            "collector": {self._net(self.collector, piece) for piece in unit.collectors},
            "base":      {self._net(self.base, piece) for piece in unit.bases},
            "emitter":   {self._net(self.emitter, piece) for piece in unit.emitters},
        }
        off = [name for name, nets in terminals.items() if not nets <= substrate]
        if off:
            unit.reason = f"{_series(off)} not on a substrate tie"
            return
        if len(set().union(*terminals.values())) > 1:
            unit.reason = "terminals on separate substrate ties"
            return
        unit.dummy = True

    # Text

    def _span(self, group: list) -> db.DBox:
        box = db.Box()
        for unit in group:
            box += unit.box
        return box.to_dtype(self.dbu)

    @staticmethod
    def _text(box: db.DBox) -> str:
        return f"box ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def _series(names: list) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _unit_count(count: int) -> str:
    return f"{count} npn13G2 unit" + ("" if count == 1 else "s")


def _gap(first: db.Box, second: db.Box) -> float:
    across = max(0, second.left - first.right, first.left - second.right)
    along = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(across, along)


def _interior(polygon: db.Polygon) -> db.Point:
    """A point inside `polygon`: the vertex mean of its first convex piece."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))
