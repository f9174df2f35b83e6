# ==========================================================================
# guard_ring.py  ptap substrate ring around an inner box
# ==========================================================================
"""Closed ring of Activ, Cont and Metal1 around a given inner box.

A ptap ring carries pSD and ties the substrate. An ntap ring is N+ Activ
in an NWell that fills the ring and its hole, and ties that well.
"""

import klayout.db as db

from brila import pcell, route, tech
from brila.cells.built import Built, size_label

WIDTH = 0.80                # Activ and Metal1 width of each side, um
PORT = "SUB"
KINDS = ("ptap", "ntap")


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

def minimum_width() -> float:
    """Narrowest side that holds one contact inside Activ."""
    return tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")


def minimum_inner() -> float:
    """Smallest hole: spacing across it, and room for a side contact."""
    side = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c") + 2 * tech.rule("Cnt_b1")
    return round(max(tech.rule("Act_b"), tech.rule("M1_b"), tech.rule("M1_e"), side), 6)


def check(inner_width: float, inner_height: float, width: float) -> None:
    for name, value in (("inner_width", inner_width), ("inner_height", inner_height),
                        ("width", width)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} must be a number of um, got {value!r}")
    low = minimum_inner()
    for name, value in (("inner_width", inner_width), ("inner_height", inner_height)):
        if value < low:
            raise ValueError(f"{name} must be at least {low} um (kit spacing across the ring), "
                             f"got {value}")
    if width < minimum_width():
        raise ValueError(f"width must be at least {minimum_width():.2f} um "
                         f"(one contact in Activ), got {width}")


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def draw(drawing: route.Drawing, inner: db.DBox, width: float = WIDTH,
         opening: float = 0.0, kind: str = "ptap") -> db.DBox:
    """Draw the ring around `inner` and return its outer box.

    An opening cuts the top side at its middle, for a ring around an
    inductor, where a closed ring would be a shorted turn.
    """
    check(inner.width(), inner.height(), width)
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, got {kind!r}")
    if opening and kind == "ntap":
        raise ValueError("an ntap ring is drawn closed; opening must be 0")
    if opening and not minimum_opening() <= opening <= inner.width() / 2:
        raise ValueError(f"opening must be from {minimum_opening()} to "
                         f"{inner.width() / 2} um, got {opening}")
    outer = inner.enlarged(width, width)
    implant = tech.rule("pSD_c")
    middle = inner.center().x
    slot = db.DBox(middle - opening / 2, inner.top - implant - 1,
                   middle + opening / 2, outer.top + implant + 1)
    ring = _ring(drawing.layout, outer, inner) - _slot(drawing.layout, slot, opening)
    drawing.region("Activ", ring)
    drawing.region("Metal1", ring)
    if kind == "ptap":
        drawing.region("pSD", _ring(drawing.layout, outer.enlarged(implant, implant),
                                    inner.enlarged(-implant, -implant))
                       - _slot(drawing.layout, slot.enlarged(-implant, 0), opening))
    else:
        well = outer.enlarged(tech.rule("NW_e"), tech.rule("NW_e"))
        drawing.region("NWell", db.Region(well.to_itype(drawing.layout.dbu))
                       - _slot(drawing.layout, slot, opening))

    # Contacts, one array per side, two on a cut top side
    rule = route.contact_rule()
    gap = rule.space
    drawing.cuts(rule, db.DBox(outer.left, outer.bottom, outer.right, inner.bottom))
    if opening:
        drawing.cuts(rule, db.DBox(outer.left, inner.top, slot.left, outer.top))
        drawing.cuts(rule, db.DBox(slot.right, inner.top, outer.right, outer.top))
    else:
        drawing.cuts(rule, db.DBox(outer.left, inner.top, outer.right, outer.top))
    drawing.cuts(rule, db.DBox(outer.left, inner.bottom + gap, inner.left, inner.top - gap))
    drawing.cuts(rule, db.DBox(inner.right, inner.bottom + gap, outer.right, inner.top - gap))
    return outer


def minimum_opening() -> float:
    """Narrowest cut that keeps Activ, Metal1 and pSD spacing."""
    implant = tech.rule("pSD_c")
    return round(max(tech.rule("Act_b"), tech.rule("M1_b"),
                     tech.rule("pSD_b") + 2 * implant), 6)


def _slot(layout: db.Layout, slot: db.DBox, opening: float) -> db.Region:
    return db.Region(slot.to_itype(layout.dbu)) if opening else db.Region()


def label(drawing: route.Drawing, inner: db.DBox, width: float = WIDTH,
          port: str = PORT) -> None:
    """The ring's pin on its left side, level with the inner box's bottom."""
    drawing.label("Metal1", port, db.DBox(inner.left - width, inner.bottom,
                                          inner.left, inner.bottom + width))


def _ring(layout: db.Layout, outer: db.DBox, inner: db.DBox) -> db.Region:
    return db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))


# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------

def name(inner_width: float, inner_height: float) -> str:
    return f"guard_ring_{size_label(inner_width)}x{size_label(inner_height)}"


def build(inner_width: float, inner_height: float, width: float = WIDTH) -> Built:
    """A lone ring, signed off as its own cell with the one port SUB."""
    check(inner_width, inner_height, width)
    layout = pcell.new_layout()
    cell = layout.create_cell(name(inner_width, inner_height))
    drawing = route.Drawing(layout, cell)
    inner = db.DBox(0, 0, inner_width, inner_height)
    draw(drawing, inner, width)
    label(drawing, inner, width)
    netlist = [f".subckt {cell.name} {PORT}", f".ends {cell.name}"]
    return Built(layout, cell, [PORT], netlist, {"inner_width": inner_width,
                                                 "inner_height": inner_height,
                                                 "width": width})
