# ==========================================================================
# structure.py  guard rings and dummies of matched device arrays
# ==========================================================================
"""Own structure rules that LVS does not enforce, read from a GDS file.

Four kinds of unit are checked. An npn13G2 unit is a TRANS polygon that
holds at least one EmWind window. A MOS unit is a merged Activ polygon
that GatPoly crosses, outside any TRANS, with the kit's resistor markers
PolyRes and RES taken off the GatPoly first. It is an nmos unit when its
Activ lies wholly outside NWell and its channel carries no pSD, and a
pmos unit when its Activ lies wholly inside NWell and under pSD. A
channel wholly under ThickGateOx names the unit sg13_hv_nmos or
sg13_hv_pmos, one with no ThickGateOx sg13_lv_nmos or sg13_lv_pmos.

Low-voltage MOS units are counted as well. The kit tells the two apart
only by ThickGateOx, so a mirror drawn without it, or with it misplaced,
would otherwise drop out of the check and read as a pass. Any MOS that
stands alone, such as a switch, is therefore held to a ring and dummies
too. Layer numbers come from the kit's .lyp through tech.layer().

An rppd unit is a resistor body as the kit's LVS deck derives it, PolyRes
and EXTBlock touching GatPoly, under pSD and SalBlock, clear of nSD and
nSD.block. The deck's further exclusions, such as PolyRes over Activ, are
not applied. A cap_cmim unit is a merged MIM polygon.

The terminals of a MOS unit are its source and drain, the pieces of its
Activ outside GatPoly, and its gate, each GatPoly polygon that crosses
the Activ. Units whose Activ polygons touch merge and count as one unit.
The terminals of an rppd unit are its two heads, the GatPoly outside the
body that touches it. The terminals of a cap_cmim unit are its top plate,
the MIM itself, and its bottom plate, the merged Metal5 polygon that
covers the MIM.

A substrate tie (ptap) is merged Activ and pSD outside NWell that carries
Cont. A well tie (ntap) is merged Activ without pSD or nSD.block inside
NWell that carries Cont. A closed ring is a tie polygon and a Metal1
polygon, joined by Cont, that each have a hole. A unit lies in the ring
when its TRANS, Activ, rppd body or MIM polygon lies within the outer
edge of both polygons and overlaps a hole of each. Metal1 or tie drawn
over a unit thus counts as inside, since a dummy's straps join the ring's
Metal1 and may close small loops with it. A gap of one grid step leaves a
polygon without a hole, so the ring is open.

npn13G2, nmos, rppd and cap_cmim units need a closed ptap ring. A pmos
unit needs a closed ntap ring, and the unit and the ring's tie must lie
in one merged NWell polygon. When several rings hold a unit, the
innermost one counts.

Units form a group when they are of one kind (npn13G2, nmos, pmos, rppd
or cap_cmim), their boxes are within GROUP_DISTANCE of each other, and
they lie in the same innermost ring of their kind, or in none. cap_cmim
units use CAPACITOR_DISTANCE instead, which spans the bus channel between
the two core rows of an array. A group outside any closed ring of its
kind is one missing ring.

A dummy is a unit whose terminals all sit on one net with a tie of its
kind, ptap for npn13G2, nmos, rppd and cap_cmim, ntap for pmos. Nets are
traced through Cont, GatPoly, Metal1 to TopMetal2 and their vias, and
from a MIM through Vmim to TopMetal1. As in the kit's deck, TopVia1 over
a MIM counts as Vmim, and a MIM joins nothing else, so a top plate never
joins the Metal5 under it. A MOS unit with a source or drain piece that
carries no Cont is not a dummy, nor is an rppd unit with a head that
carries no Cont.

A row is the units of a group with the same box centre height, and a gap
wide enough for another unit ends it. rppd units may stand less than
their own width apart, so for rppd and cap_cmim units the gap must hold
that unit with the line's narrowest gap on either side. A cap_cmim line
ends only at a gap wider than CAPACITOR_DISTANCE as well, so the bus
channel between the core rows ends no column. Each end of each row must
be a dummy; a row of one unit has two ends, both on that unit. A cap_cmim
group must be ringed by dummies, so its columns, the units of the same
box centre x split in the same way, are held to a dummy at each end too.

A file that cannot be read, has no single top cell, or holds no rppd
unit, no cap_cmim unit, no npn13G2 unit, no MOS unit and no tie raises
StructureError. So does an npn13G2 unit whose collector and base cannot
each be found as one region, and a MOS unit whose kind or oxide is mixed,
whose Activ is not split into two contacted pieces, or whose gate reaches
no metal through Cont. The kit's deck extracts no device from an rppd body
without two heads, nor from a MIM that no TopMetal1 overlaps or that no
one Metal5 polygon covers, and these raise StructureError too. A head or
a plate that is drawn but reaches no metal is a floating terminal, which
the deck extracts, so it only keeps the unit from being a dummy.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from brila import gds, tech

GROUP_DISTANCE     = 15.0   # unit box to unit box, um, wider than the trunk channel between rows
CAPACITOR_DISTANCE = 20.0   # MIM to MIM, um, a 15 um bus channel between plates and two Mim_c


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

TIE_OF = {"npn": "ptap", "nmos": "ptap", "pmos": "ntap", "rppd": "ptap", "cap_cmim": "ptap"}
PASSIVE = ("rppd", "cap_cmim")
TIE_TEXT = {"ptap": "substrate tie", "ntap": "well tie"}
RING_TEXT = {"ptap": "closed substrate ring", "ntap": "closed ntap ring in their NWell"}


@dataclass
class _Unit:
    kind: str               # "npn", "nmos", "pmos", "rppd" or "cap_cmim"
    device: str             # kit device name
    body: db.Polygon        # TRANS, Activ, rppd body or MIM
    box: db.Box
    terminals: dict         # name: [(region, polygon)], every piece of that terminal
    floating: list = field(default_factory=list)
    enclosure: tuple = None
    dummy: bool = False
    reason: str = ""


@dataclass
class _Ring:
    kind: str               # "ptap" or "ntap"
    tie: db.Region
    tie_hull: db.Region
    metal: db.Region
    metal_hull: db.Region
    tie_holes: list         # one region a hole
    metal_holes: list
    area: tuple             # hull areas, tie then Metal1, dbu2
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
        units = (self._find_units() + self._find_mos_units() + self._find_rppd_units()
                 + self._find_cmim_units())
        ties = {"ptap": self.tie.overlapping(self.cont),
                "ntap": self.well_tie.overlapping(self.cont)}
        if not units and all(region.is_empty() for region in ties.values()):
            raise StructureError(f"cell {self.cell.name} holds no rppd unit, no cap_cmim unit, "
                                 f"no npn13G2 unit, no MOS unit and no tie")

        rings = self._rings(ties["ptap"], "ptap") + self._rings(ties["ntap"], "ntap")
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
                    f"no {RING_TEXT[TIE_OF[group[0].kind]]} around {_unit_count(group)} "
                    f"in {self._text(box)}"))

        nets = {kind: self._tie_nets(region) for kind, region in ties.items()}
        for unit in units:
            self._classify(unit, nets[TIE_OF[unit.kind]], TIE_TEXT[TIE_OF[unit.kind]])
        missing_dummies = 0
        for group in groups:
            lines = [("row", "left", "right", line) for line in self._lines(group)]
            if group[0].kind == "cap_cmim":
                lines += [("column", "bottom", "top", line)
                          for line in self._lines(group, columns=True)]
            for name, first, last, line in lines:
                for side, unit in ((first, line[0]), (last, line[-1])):
                    if unit.dummy:
                        continue
                    missing_dummies += 1
                    centre = unit.box.center().to_dtype(self.dbu)
                    findings.append(Finding(
                        "dummy", centre.x, centre.y,
                        f"{side} end of a {name} of {_unit_count(line)} "
                        f"is not a dummy ({unit.reason})"))

        return Result(missing_rings, missing_dummies, findings, len(units), len(groups),
                      len({ring.key[:2] for ring in rings}))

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
        nsd = self._layer("nSD")
        nsd_block = self._layer("nSD.block")
        self.nwell = self._layer("NWell").merged()
        gatpoly = self._layer("GatPoly")
        self.thick_oxide = self._layer("ThickGateOx").merged()
        polyres = self._layer("PolyRes")
        resistor = polyres + self._layer("RES")
        salblock = self._layer("SalBlock")
        extblock = self._layer("EXTBlock")
        mim = self._layer("MIM")
        vmim = self._layer("Vmim")
        self.cont = self._layer("Cont")
        self.metals = [self._layer(name) for name in tech.METALS]
        self.vias = [self._layer(name) for name in tech.VIAS]

        # Terminal regions as the kit's LVS derives them for npn13G2
        self.bodies = self.trans.interacting(self.emwind)
        self.emitter = self.emwind & self.bodies
        self.base = (nsd_block & self.bodies) - activ_mask - self.emwind
        self.collector = ((activ & self.bodies)
                          .not_overlapping(self.emwind + activ_mask + nsd_block))

        # MOS units, their channels and their source and drain pieces
        self.psd = psd.merged()
        self.poly = (gatpoly - resistor).merged()
        self.channel = self.poly & activ
        self.mos = activ.merged().interacting(self.channel).not_interacting(self.trans)
        self.diffusion = self.mos - self.poly

        # rppd bodies and heads as the kit's deck derives them
        marker = (polyres & extblock).interacting(gatpoly)
        self.resistors = ((marker & psd & salblock) - nsd_block - nsd).merged()
        self.heads = (gatpoly.interacting(self.resistors) - self.resistors).merged()

        # TopVia1 over a MIM is taken as Vmim, as the kit's deck takes it, so that a
        # top plate never joins the Metal5 under it.
        top_via = tech.VIAS.index("TopVia1")
        self.mim = mim.merged()
        self.mim_via = (vmim + self.vias[top_via]) & self.mim
        self.vias[top_via] = self.vias[top_via] - self.mim

        # Ties, p+ outside NWell and n+ inside it
        self.tie = ((activ & psd) - self.nwell).merged()
        self.well_tie = ((activ - psd - nsd_block) & self.nwell).merged()

        derived = {"bodies": self.bodies, "emitter": self.emitter, "base": self.base,
                   "collector": self.collector, "poly": self.poly,
                   "diffusion": self.diffusion, "heads": self.heads, "mim": self.mim,
                   "mim_via": self.mim_via, "top_via": self.vias[top_via],
                   "tie": self.tie, "well_tie": self.well_tie}
        for name, region in derived.items():
            self.l2n.register(region, name)

    def _connect(self) -> None:
        connect = self.l2n.connect
        terminals = (self.emitter, self.base, self.collector, self.poly, self.diffusion,
                     self.heads, self.tie, self.well_tie)
        plates = (self.mim, self.mim_via)
        for region in (self.cont,) + terminals + plates + tuple(self.metals) + tuple(self.vias):
            connect(region)
        for region in terminals:
            connect(region, self.cont)
        connect(self.heads, self.poly)
        connect(self.emitter, self.metals[0])
        connect(self.cont, self.metals[0])
        for index, via in enumerate(self.vias):
            connect(self.metals[index], via)
            connect(via, self.metals[index + 1])
        connect(self.mim, self.mim_via)
        connect(self.mim_via, self.metals[tech.METALS.index("TopMetal1")])
        self.l2n.extract_netlist()
        errors = list(self.l2n.each_error())
        if errors:
            raise StructureError(f"cell {self.cell.name}: net extraction failed ({errors[0]})")

    # npn13G2 units

    def _find_units(self) -> list:
        units = []
        for polygon in self.bodies.each():
            region = db.Region(polygon)
            collectors = list((self.collector & region).merged().each())
            bases = list((self.base & region).merged().each())
            emitters = list((self.emitter & region).merged().each())
            # Two units whose TRANS polygons touch merge into one body, which
            # then holds two collectors; refuse it rather than count one unit.
            if len(collectors) != 1 or len(bases) != 1:
                raise StructureError(
                    f"cell {self.cell.name}: npn13G2 at {self._at(polygon)} has "
                    f"{len(collectors)} collector and {len(bases)} base regions, "
                    f"not one of each")
            units.append(_Unit("npn", "npn13G2", polygon, polygon.bbox(), {
                "collector": [(self.collector, piece) for piece in collectors],
                "base":      [(self.base, piece) for piece in bases],
                "emitter":   [(self.emitter, piece) for piece in emitters],
            }))
        return units

    # MOS units

    def _find_mos_units(self) -> list:
        metal1 = self.metals[0]
        units = []
        for polygon in self.mos.each():
            activ = db.Region(polygon)
            channel = self.channel & activ
            kind = self._mos_kind(polygon, activ, channel)
            oxide = self._oxide(polygon, channel)

            pieces = list((activ - self.poly).merged().each())
            contacted = [piece for piece in pieces
                         if not (self.cont & db.Region(piece)).is_empty()]
            if len(pieces) < 2 or len(contacted) < 2:
                raise StructureError(
                    f"cell {self.cell.name}: {kind} at {self._at(polygon)} has "
                    f"{len(pieces)} source and drain pieces of which {len(contacted)} carry "
                    f"Cont, so source and drain cannot be found")

            gates = list(self.poly.interacting(channel).each())
            for gate in gates:
                landings = self.cont & (db.Region(gate) - activ)
                if landings.is_empty() or metal1.interacting(landings).is_empty():
                    raise StructureError(
                        f"cell {self.cell.name}: {kind} at {self._at(polygon)} has a gate "
                        f"whose GatPoly reaches no Metal1 through Cont")

            unit = _Unit(kind, f"sg13_{oxide}_{kind}", polygon, polygon.bbox(), {
                "gate":           [(self.poly, gate) for gate in gates],
                "source or drain": [(self.diffusion, piece) for piece in contacted],
            })
            if len(contacted) < len(pieces):
                unit.floating.append("a source or drain piece without Cont")
            units.append(unit)
        return units

    # rppd and cap_cmim units

    def _find_rppd_units(self) -> list:
        units = []
        for polygon in self.resistors.each():
            heads = list(self.heads.interacting(db.Region(polygon)).each())
            # The deck extracts an rppd only with two ports, so refuse any other count.
            if len(heads) != 2:
                raise StructureError(
                    f"cell {self.cell.name}: rppd at {self._at(polygon)} has {len(heads)} "
                    f"GatPoly heads, not two, and the kit deck extracts no device there")
            contacted = [head for head in heads
                         if not (self.cont & db.Region(head)).is_empty()]
            unit = _Unit("rppd", "rppd", polygon, polygon.bbox(), {
                "head": [(self.heads, head) for head in contacted],
            })
            if len(contacted) < len(heads):
                unit.floating.append("a head without Cont")
            units.append(unit)
        return units

    def _find_cmim_units(self) -> list:
        metal5 = self.metals[tech.METALS.index("Metal5")]
        top_metal = self.metals[tech.METALS.index("TopMetal1")]
        plates = metal5.merged()
        units = []
        for polygon in self.mim.each():
            mim = db.Region(polygon)
            covering = [plate for plate in plates.interacting(mim).each()
                        if (mim - db.Region(plate)).is_empty()]
            if top_metal.overlapping(mim).is_empty():
                raise StructureError(
                    f"cell {self.cell.name}: MIM at {self._at(polygon)} has no TopMetal1 over "
                    f"it, and the kit deck extracts no cap_cmim there")
            if len(covering) != 1:
                raise StructureError(
                    f"cell {self.cell.name}: MIM at {self._at(polygon)} is covered by "
                    f"{len(covering)} Metal5 plates, not one, and the kit deck extracts no "
                    f"cap_cmim there")
            units.append(_Unit("cap_cmim", "cap_cmim", polygon, polygon.bbox(), {
                "top plate":    [(self.mim, polygon)],
                "bottom plate": [(metal5, covering[0])],
            }))
        return units

    def _mos_kind(self, polygon: db.Polygon, activ: db.Region, channel: db.Region) -> str:
        if (activ & self.nwell).is_empty() and (channel & self.psd).is_empty():
            return "nmos"
        if (activ - self.nwell).is_empty() and (channel - self.psd).is_empty():
            return "pmos"
        raise StructureError(
            f"cell {self.cell.name}: MOS at {self._at(polygon)} is neither n+ Activ outside "
            f"NWell nor p+ Activ inside NWell")

    def _oxide(self, polygon: db.Polygon, channel: db.Region) -> str:
        if (channel - self.thick_oxide).is_empty():
            return "hv"
        if (channel & self.thick_oxide).is_empty():
            return "lv"
        raise StructureError(f"cell {self.cell.name}: MOS at {self._at(polygon)} has a "
                             f"channel partly under ThickGateOx")

    # Closed rings

    def _rings(self, ties: db.Region, kind: str) -> list:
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
                tie_hull = _hull(tie)
                metal_hull = _hull(metal)
                rings.append(_Ring(kind, tie_region, db.Region(tie_hull),
                                   metal_region, db.Region(metal_hull),
                                   _holes(tie), _holes(metal),
                                   (tie_hull.area(), metal_hull.area()),
                                   (kind, tie_index, metal_index)))
        return rings

    def _enclosure(self, unit: _Unit, rings: list):
        body = db.Region(unit.body)
        well = self.nwell.interacting(body) if unit.kind == "pmos" else None
        best = None
        for ring in rings:
            if ring.kind != TIE_OF[unit.kind]:
                continue
            if not self._inside(body, ring.tie_hull, ring.tie):
                continue
            if not self._inside(body, ring.metal_hull, ring.metal):
                continue
            if well is not None and not self._one_well(body, ring.tie, well):
                continue
            if best is None or ring.area < best.area:
                best = ring
        if best is None:
            return None

        # A ring split by a crossbar holds one group a compartment. A dummy's
        # straps may close small loops, so the hole holding most of the unit counts.
        return best.key + (_most(body, best.tie_holes), _most(body, best.metal_holes))

    @staticmethod
    def _inside(body: db.Region, hull: db.Region, wall: db.Region) -> bool:
        return (body - hull).is_empty() and not (body & hull - wall).is_empty()

    @staticmethod
    def _one_well(body: db.Region, tie: db.Region, wells: db.Region) -> bool:
        for well in wells.each():
            region = db.Region(well)
            if (body - region).is_empty() and (tie - region).is_empty():
                return True
        return False

    # Groups and rows

    def _groups(self, units: list) -> list:
        parent = list(range(len(units)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        for first in range(len(units)):
            for second in range(first + 1, len(units)):
                if units[first].kind != units[second].kind:
                    continue
                if units[first].enclosure != units[second].enclosure:
                    continue
                if _gap(units[first].box, units[second].box) <= self._reach(units[first].kind):
                    parent[root(first)] = root(second)

        groups = {}
        for index, unit in enumerate(units):
            groups.setdefault(root(index), []).append(unit)
        return sorted(groups.values(),
                      key=lambda group: min((unit.box.left, unit.box.bottom) for unit in group))

    def _reach(self, kind: str) -> float:
        distance = CAPACITOR_DISTANCE if kind == "cap_cmim" else GROUP_DISTANCE
        return distance / self.dbu

    def _lines(self, group: list, columns: bool = False) -> list:
        """Rows of a group, or its columns, each split where a unit is missing."""
        kind = group[0].kind

        # Columns are rows of the boxes mirrored about the diagonal
        def box(unit):
            found = unit.box
            return db.Box(found.bottom, found.left, found.top, found.right) if columns else found

        heights = {}
        for unit in group:
            heights.setdefault(box(unit).bottom + box(unit).top, []).append(unit)
        lines = []
        for height in sorted(heights):
            line = sorted(heights[height], key=lambda unit: box(unit).left)
            rooms = [box(unit).left - box(previous).right
                     for previous, unit in zip(line, line[1:])]
            narrowest = max(0, min(rooms, default=0))
            row = [line[0]]
            for previous, unit, room in zip(line, line[1:], rooms):
                missing = min(box(unit).width(), box(previous).width())
                if kind in PASSIVE:
                    missing += 2 * narrowest
                ends = room >= missing
                if kind == "cap_cmim":
                    ends = ends and room > self._reach(kind)
                if ends:
                    lines.append(row)
                    row = []
                row.append(unit)
            lines.append(row)
        return lines

    # Nets and dummies

    def _net(self, region: db.Region, polygon: db.Polygon) -> int:
        point = _interior(polygon)
        net = self.l2n.probe_net(region, point)
        if net is None or net.circuit().name != self.cell.name:
            spot = point.to_dtype(self.dbu)
            raise StructureError(f"cell {self.cell.name}: no net found at "
                                 f"({spot.x:.3f}, {spot.y:.3f}) um")
        return net.cluster_id

    def _tie_nets(self, ties: db.Region) -> set:
        nets = set()
        for tie in ties.each():
            landing = next((self.cont & db.Region(tie)).each())
            nets.add(self._net(self.cont, landing))
        return nets

    def _classify(self, unit: _Unit, allowed: set, tie: str) -> None:
        terminals = {name: {self._net(region, piece) for region, piece in pieces}
                     for name, pieces in unit.terminals.items()}
        off = [name for name, nets in terminals.items() if not nets <= allowed]
        if off:
            unit.reason = f"{_series(off)} not on a {tie}"
            return
        if len(set().union(*terminals.values())) > 1:
            unit.reason = f"terminals on separate {tie}s"
            return
        if unit.floating:
            unit.reason = _series(unit.floating)
            return
        unit.dummy = True

    # Text

    def _at(self, polygon: db.Polygon) -> str:
        centre = polygon.bbox().center().to_dtype(self.dbu)
        return f"({centre.x:.3f}, {centre.y:.3f}) um"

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


def _unit_count(units: list) -> str:
    devices = _series(sorted({unit.device for unit in units}))
    return f"{len(units)} {devices} unit" + ("" if len(units) == 1 else "s")


def _hull(polygon: db.Polygon) -> db.Polygon:
    """The polygon with its holes filled."""
    return db.Polygon(list(polygon.each_point_hull()))


def _holes(polygon: db.Polygon) -> list:
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            for index in range(polygon.holes())]


def _most(body: db.Region, holes: list) -> int:
    return max(range(len(holes)), key=lambda index: (body & holes[index]).area())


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
