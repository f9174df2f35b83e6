# ==========================================================================
# latchup.py  N+ Activ within reach of a substrate tie (LU.b)
# ==========================================================================
"""Own LU.b measurement, read from a GDS file with klayout.db.

Layers are derived as the kit's DRC deck derives them (ihp-sg13g2.drc):

    pwell     = extent - PWell.block - NWell - the 1 nm border of DigiSub
    N+ Activ  = (Activ - pSD - nSD.block) & pwell      (the deck's nact_fet)
    tie       = Activ & pSD & pwell                    (the deck's ptap)

No device area is cut out, as in the deck, so the collector Activ of an
npn13G2 counts as N+ Activ and the PCell's own Activ and pSD ring counts
as a tie. The npn13G2 emitter is drawn without Activ and does not count.
An ntap lies in NWell and does not count. A tie needs no Cont here.

One violation is one merged N+ Activ region of which some part lies
farther than LU_b from every tie. The deck (7_2_latchup.drc) flags a
region only when no part of it comes within reach, so a long region with
one end near a tie passes the deck and fails here.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from brila import gds, tech

# The deck grows the ties in 0.5 um octagon steps, which reaches up to 8 %
# farther between the axes. This measurement uses the round reach of the
# rule text instead, drawn as a polygon whose vertices lie on the circle.
# With 512 of them the reach falls short by 0.4 nm at most between two
# vertices, below the 1 nm database unit.
DISK_VERTICES = 512
DIGISUB_BORDER = 0.001      # um, the deck's DigiSub gap that pwell leaves out


class LatchupError(RuntimeError):
    """The file cannot be read, or the measurement cannot decide."""


@dataclass(frozen=True)
class Finding:
    rule: str               # "LU.b"
    x: float                # um, centre of the far part's box
    y: float                # um
    text: str

    def __str__(self) -> str:
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


@dataclass
class Result:
    violations: int
    findings: list = field(default_factory=list)
    regions: int = 0        # merged N+ Activ regions outside NWell
    ties: int = 0           # merged substrate ties
    reach: float = 0.0      # um, LU_b


# --------------------------------------------------------------------------
# Entry points
# --------------------------------------------------------------------------

def check(path, top: str = None) -> Result:
    """LU.b violations of one GDS file."""
    try:
        layout, cell = read(path, top)
        return measure(layout, cell)
    except LatchupError as error:
        raise LatchupError(f"{path}: {error}") from error


def read(path, top: str = None) -> tuple:
    try:
        return gds.read(path, top)
    except gds.GdsError as error:
        raise LatchupError(str(error)) from None


def measure(layout: db.Layout, cell: db.Cell) -> Result:
    reach = tech.rule("LU_b")
    dbu = layout.dbu

    # Layers as the deck derives them
    shapes = _Shapes(layout, cell)
    activ = shapes.region("Activ")
    psd = shapes.region("pSD")
    digisub = shapes.region("DigiSub")
    pwell = (db.Region(cell.bbox()) - shapes.region("PWell.block") - shapes.region("NWell")
             - (digisub - digisub.sized(-round(DIGISUB_BORDER / dbu))))
    n_active = ((activ - (psd + shapes.region("nSD.block"))) & pwell).merged()
    ties = (activ & psd & pwell).merged()

    # Parts of N+ Activ beyond reach of every tie
    radius = round(reach / dbu)
    far = n_active - _grown(ties, radius, 8)
    suspects = n_active.overlapping(far)
    if not suspects.is_empty():
        nearby = ties.interacting(suspects.sized(radius))
        far = suspects - _grown(nearby, radius, DISK_VERTICES)
    flagged = suspects.overlapping(far)

    findings = []
    for region in flagged.each():
        part = (far & db.Region(region)).bbox().to_dtype(dbu)
        box = region.bbox().to_dtype(dbu)
        findings.append(Finding(
            "LU.b", part.center().x, part.center().y,
            f"N+ Activ in box ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, "
            f"{box.top:.3f}) um reaches ({part.left:.3f}, {part.bottom:.3f}; "
            f"{part.right:.3f}, {part.top:.3f}) um, beyond {reach:g} um of every tie"))
    findings.sort(key=lambda finding: (finding.x, finding.y))
    return Result(len(findings), findings, n_active.count(), ties.count(), reach)


# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

class _Shapes:

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell

    def region(self, name: str) -> db.Region:
        """All shapes of a kit layer below the cell, flat; empty if absent."""
        index = self.layout.find_layer(*tech.layer(name))
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))


def _grown(ties: db.Region, radius: int, vertices: int) -> db.Region:
    """Ties grown by a polygon whose vertices lie on the circle of `radius`.

    The octagon is a quick first pass. It lies inside the fine polygon, so
    whatever it covers is covered, and only the rest takes the fine one.
    """
    if ties.is_empty():
        return db.Region()
    step = 2 * math.pi / vertices
    pen = db.Polygon([db.Point(round(radius * math.cos(index * step)),
                               round(radius * math.sin(index * step)))
                      for index in range(vertices)])
    return ties.minkowski_sum(pen)
