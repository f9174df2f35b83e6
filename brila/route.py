# ==========================================================================
# route.py  straps, trunks and via stacks from the kit's rules
# ==========================================================================
"""Rectangles and via arrays drawn in um on klayout.db cells.

Cut sizes, spacings and enclosures come from the kit's DRC JSON. Arrays
always use the wider array spacing, so one rule holds for any array size.
"""

from dataclasses import dataclass

import klayout.db as db

from brila import tech

METAL_ENCLOSURE = 0.05      # every metal around every cut, all four sides
PAD_MINIMUM = 0.40          # side of a via landing pad, above the minimum area


@dataclass(frozen=True)
class CutRule:
    layer: str
    size: float
    space: float
    lower_enclosure: float
    upper_enclosure: float


def cut_rule(lower: str, upper: str) -> CutRule:
    """Rule set of the cut between two adjacent metals."""
    index = tech.METALS.index(lower)
    if tech.METALS[index + 1] != upper:
        raise ValueError(f"{lower} and {upper} are not adjacent metals")
    name = tech.VIAS[index]
    if name == "Via1":
        return CutRule(name, tech.rule("V1_a"), tech.rule("V1_b1"),
                       max(METAL_ENCLOSURE, tech.rule("V1_c1")), METAL_ENCLOSURE)
    if name.startswith("Via"):
        return CutRule(name, tech.rule("Vn_a"), tech.rule("Vn_b1"),
                       max(METAL_ENCLOSURE, tech.rule("Vn_c1")), METAL_ENCLOSURE)
    if name == "TopVia1":
        return CutRule(name, tech.rule("TV1_a"), tech.rule("TV1_b"),
                       tech.rule("TV1_c"), tech.rule("TV1_d"))
    return CutRule(name, tech.rule("TV2_a"), tech.rule("TV2_b"),
                   tech.rule("TV2_c"), tech.rule("TV2_d"))


def contact_rule() -> CutRule:
    return CutRule("Cont", tech.rule("Cnt_a"), tech.rule("Cnt_b1"),
                   tech.rule("Cnt_c"), max(METAL_ENCLOSURE, tech.rule("M1_c1")))


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

class Drawing:
    """A cell with layer lookup by kit name; all coordinates in um."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell

    def index(self, name: str) -> int:
        number, datatype = tech.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, name: str, left: float, bottom: float, right: float, top: float) -> db.DBox:
        shape = db.DBox(*(_on_grid(value) for value in (left, bottom, right, top)))
        if shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"empty {name} box {shape}")
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def region(self, name: str, region: db.Region) -> None:
        self.cell.shapes(self.index(name)).insert(region)

    def merged_boxes(self, name: str, key=None) -> list:
        """Boxes in um of the merged shapes of a layer, the cell's subcells included."""
        region = db.Region(self.cell.begin_shapes_rec(self.index(name))).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=key) if key else boxes

    def label(self, metal: str, text: str, shape: db.DBox) -> None:
        """Pin shape and text of a port on a metal layer."""
        self.box(f"{metal}.pin", shape.left, shape.bottom, shape.right, shape.top)
        self.cell.shapes(self.index(f"{metal}.text")).insert(
            db.DText(text, db.DTrans(shape.center().x, shape.center().y)))

    def name(self, metal: str, text: str, point: db.DPoint) -> None:
        """Text of an inner net on a metal layer, with no pin shape."""
        self.cell.shapes(self.index(f"{metal}.text")).insert(
            db.DText(text, db.DTrans(_on_grid(point.x), _on_grid(point.y))))

    def cuts(self, rule: CutRule, area: db.DBox) -> int:
        """Fill `area` with a centred array of cuts; return their number."""
        pitch = rule.size + rule.space
        usable_x = area.width() - 2 * rule.lower_enclosure
        usable_y = area.height() - 2 * rule.lower_enclosure
        usable_x = min(usable_x, area.width() - 2 * rule.upper_enclosure)
        usable_y = min(usable_y, area.height() - 2 * rule.upper_enclosure)
        columns = int((usable_x + rule.space) / pitch + 1e-6)
        rows = int((usable_y + rule.space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {rule.layer} cut fits in {area}")
        span_x = columns * pitch - rule.space
        span_y = rows * pitch - rule.space
        left = _on_grid(area.center().x - span_x / 2)
        bottom = _on_grid(area.center().y - span_y / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(rule.layer, x, y, x + rule.size, y + rule.size)
        return columns * rows

    def stack(self, area: db.DBox, lower: str, upper: str) -> None:
        """Via arrays from metal `lower` up to `upper` over `area`, with pads."""
        start = tech.METALS.index(lower)
        end = tech.METALS.index(upper)
        if end <= start:
            raise ValueError(f"{upper} is not above {lower}")
        pad = _grown_to(area, PAD_MINIMUM)
        for index in range(start, end):
            below, above = tech.METALS[index], tech.METALS[index + 1]
            if index > start:
                self.box(below, pad.left, pad.bottom, pad.right, pad.top)
            self.cuts(cut_rule(below, above), pad)


def _on_grid(value: float) -> float:
    step = tech.grid()
    return round(round(value / step) * step, 6)


def _grown_to(area: db.DBox, side: float) -> db.DBox:
    grow_x = max(0.0, (side - area.width()) / 2)
    grow_y = max(0.0, (side - area.height()) / 2)
    return db.DBox(area.left - grow_x, area.bottom - grow_y,
                   area.right + grow_x, area.top + grow_y)
