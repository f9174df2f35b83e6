# ==========================================================================
# spacing.py  space beside wide metal lines over long runs
# ==========================================================================
"""Own wide-line spacing measurement, read from a GDS file with klayout.db.

Each rule follows the kit's DRC deck (5_16_metal1.drc, 5_17_metaln.drc,
5_25_topmetal2.drc). The wide operand is the metal opened by half the
width threshold, so that only parts strictly wider than the threshold
remain at full size. The metal is then checked against that operand for
the space, counting only edge pairs whose projection onto each other is
at least the run threshold plus 1 nm, since the rule asks for a run of
more than the threshold. The metric is Euclidean and shielding is on,
as in the deck. The space, width and run all come from the kit's JSON
under the rule's key with the suffixes _w and _cr.

TM2.bR takes its wide operand from TopMetal2 outside the inductor marker
(IND), as the deck does, so the turns of a winding do not count against
each other, while a wide feed outside the marker counts against a turn.

The deck's check misses the gap between two lines that are both wide,
since each wide line shields itself (see pairs_of), so those gaps are
checked here as a second step that the deck does not make.

One violation is one edge pair, as the deck reports them: one for each
gap that is too narrow over a long enough run, summed over the rules.
"""

from dataclasses import dataclass, field

import klayout.db as db

from brila import gds, tech

RUN_MARGIN = 0.001          # um, the deck's "more than" on the run threshold


class SpacingError(RuntimeError):
    """The file cannot be read, or the measurement cannot decide."""


@dataclass(frozen=True)
class Rule:
    name: str               # the deck's rule name
    layer: str
    key: str                # JSON key of the space; width and run add _w and _cr
    exempt: str = None      # marker whose area leaves the wide operand

    @property
    def space(self) -> float:
        return tech.rule(self.key)

    @property
    def width(self) -> float:
        return tech.rule(f"{self.key}_w")

    @property
    def run(self) -> float:
        return tech.rule(f"{self.key}_cr")


RULES = (
    [Rule("M1.e", "Metal1", "M1_e"), Rule("M1.f", "Metal1", "M1_f")]
    + [Rule(f"M{number}.e", f"Metal{number}", "Mn_e") for number in range(2, 6)]
    + [Rule(f"M{number}.f", f"Metal{number}", "Mn_f") for number in range(2, 6)]
    + [Rule("TM2.bR", "TopMetal2", "TM2_bR", exempt="IND")]
)


@dataclass(frozen=True)
class Finding:
    rule: str
    x: float                # um, centre of the edge pair
    y: float                # um
    text: str

    def __str__(self) -> str:
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


@dataclass
class Result:
    violations: int
    counts: dict = field(default_factory=dict)      # rule name to edge pairs
    findings: list = field(default_factory=list)


# --------------------------------------------------------------------------
# Entry points
# --------------------------------------------------------------------------

def check(path, top: str = None) -> Result:
    """Wide-line spacing violations of one GDS file, summed over RULES."""
    try:
        layout, cell = read(path, top)
        return measure(layout, cell)
    except SpacingError as error:
        raise SpacingError(f"{path}: {error}") from error


def read(path, top: str = None) -> tuple:
    try:
        return gds.read(path, top)
    except gds.GdsError as error:
        raise SpacingError(str(error)) from None


def measure(layout: db.Layout, cell: db.Cell, rules=RULES) -> Result:
    dbu = layout.dbu
    regions = {}

    def region(name: str) -> db.Region:
        if name not in regions:
            index = layout.find_layer(*tech.layer(name))
            regions[name] = (db.Region() if index is None
                             else db.Region(cell.begin_shapes_rec(index)))
        return regions[name]

    counts = {}
    findings = []
    for rule in rules:
        pairs = pairs_of(rule, region(rule.layer),
                         region(rule.exempt) if rule.exempt else None, dbu)
        counts[rule.name] = pairs.count()
        for pair in pairs.each():
            findings.append(_finding(rule, pair.to_dtype(dbu)))
    findings.sort(key=lambda finding: (finding.rule, finding.x, finding.y))
    return Result(sum(counts.values()), counts, findings)


def pairs_of(rule: Rule, metal: db.Region, exempt: db.Region, dbu: float) -> db.EdgePairs:
    """Edge pairs of one rule on one metal, one for each gap too narrow."""
    if metal.is_empty():
        return db.EdgePairs()
    operand = metal - exempt if exempt is not None else metal
    half = round(rule.width / 2 / dbu)
    wide = operand.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    space = round(rule.space / dbu)
    run = round((rule.run + RUN_MARGIN) / dbu)

    # The deck's check, any line against the wide ones
    pairs = metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run, None)

    # With shielding on, a metal edge that is itself a wide line's edge
    # shields that line from every other wide line, so the check above
    # never sees a gap between two wide lines (nor does the deck). The
    # wide lines are checked against each other here, and a notch within
    # one wide line counts too.
    pairs += wide.space_check(space, False, db.Metrics.Euclidian, None, run, None)
    return pairs


def _finding(rule: Rule, pair: db.DEdgePair) -> Finding:
    box = pair.bbox()
    return Finding(rule.name, box.center().x, box.center().y,
                   f"{pair.distance():.3f} um beside a line wider than {rule.width:g} um "
                   f"over a run of more than {rule.run:g} um, against {rule.space:g} um")
