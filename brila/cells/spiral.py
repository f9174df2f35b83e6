# ==========================================================================
# spiral.py  TopMetal2 spiral inductor, kit device inductor2
# ==========================================================================
"""One TopMetal2 winding whose inner end leaves under the turns on TopMetal1."""

import klayout.db as db

from brila import pcell, route, tech
from brila.cells import winding_drawing as drawing_tools
from brila.cells.built import Built
from brila.cells.winding_drawing import nm, um

PORTS = ["LA", "LB", "SUB"]
DEVICE = "inductor2"
MODEL_KEYS = ("l1", "r1", "tcr1")
TURNS_RANGE = (1, 8)
SPACING = 2.10              # default turn spacing, um


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

def minimum_width() -> float:
    """TopMetal2 width, and TopMetal1 width for the underpass of the same width."""
    return max(tech.rule("TM2_a"), tech.rule("TM1_a"))


def minimum_spacing() -> float:
    return tech.rule("TM2_b")


def _winding(turns: int, width: float, spacing: float, inner: float, shape: str):
    return drawing_tools.Winding(turns, nm(width), nm(spacing), nm(inner), shape,
                                 clockwise=True)


def _leads(width: int, spacing: int) -> tuple:
    """x of the LA and LB leads, one spacing apart about the centre."""
    half = (width + spacing) // 2
    return -half, half


def _geometry(winding, edge: int) -> tuple:
    """TopMetal2 outline, the inner end's via pad and the LB underpass."""
    width = winding.width
    start, end = _leads(width, winding.spacing)
    segments = [segment for _, segment in winding.segments(start, width)]
    points = drawing_tools.outline(segments, (0, 1, edge), (1, 0, end - width // 2))
    bottom, top = winding.bottom(winding.last)
    pad = db.Box(end - width // 2, bottom, end + width // 2, top)
    underpass = db.Box(end - width // 2, edge, end + width // 2, top)
    return drawing_tools.polygon(points), pad, underpass


def _fits(turns: int, width: float, spacing: float, shape: str, inner: int) -> bool:
    try:
        winding = _winding(turns, width, spacing, um(inner), shape)
        metal, pad, _ = _geometry(winding, -winding.extent - nm(drawing_tools.MARGIN))
    except drawing_tools.GeometryError:
        return False
    return drawing_tools.fits(db.Region(metal), nm(width), nm(spacing), [db.Region(pad)])


def _largest(turns: int, width: float, spacing: float) -> int:
    return drawing_tools.largest(turns, nm(width), nm(spacing), nm(drawing_tools.MARGIN))


def _smallest(turns: int, width: float, spacing: float, shape: str):
    return drawing_tools.smallest(lambda inner: _fits(turns, width, spacing, shape, inner),
                                  drawing_tools.STEP, _largest(turns, width, spacing))


def inner_diameter_range(turns: int, width: float, spacing: float = SPACING,
                         shape: str = "octagon") -> tuple:
    """Least and largest inner diameter in um, or None where none fits."""
    found = _smallest(turns, width, spacing, shape)
    if found is None:
        return None
    return um(found), um(_largest(turns, width, spacing))


def check(turns: int, width: float, inner_diameter: float, model, spacing: float = SPACING,
          shape: str = "octagon") -> None:
    pcell.check_integer("turns", turns, *TURNS_RANGE)
    drawing_tools.check_length("width", width, minimum_width(), drawing_tools.maximum_width())
    drawing_tools.check_length("spacing", spacing, minimum_spacing())
    drawing_tools.check_shape(shape)
    drawing_tools.inner_limit("inner_diameter", inner_diameter,
                              _smallest(turns, width, spacing, shape),
                              _largest(turns, width, spacing), f"{turns} turns of {width} um")
    drawing_tools.check_model(model, MODEL_KEYS)


# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------

def name(turns: int, width: float, inner_diameter: float, spacing: float = SPACING,
         shape: str = "octagon") -> str:
    text = f"spiral_t{turns}_w{drawing_tools.name_number(width)}" \
           f"_d{drawing_tools.name_number(inner_diameter)}"
    if spacing != SPACING:
        text += f"_s{drawing_tools.name_number(spacing)}"
    if shape != "octagon":
        text += f"_{shape}"
    return text


def build(turns: int, width: float, inner_diameter: float, model, spacing: float = SPACING,
          shape: str = "octagon", cell_name: str = None) -> Built:
    check(turns, width, inner_diameter, model, spacing, shape)
    layout = pcell.new_layout()
    cell = layout.create_cell(cell_name or name(turns, width, inner_diameter, spacing, shape))
    drawing = route.Drawing(layout, cell)

    # Winding and underpass
    winding = _winding(turns, width, spacing, inner_diameter, shape)
    edge = -winding.extent - nm(drawing_tools.MARGIN)
    metal, pad, underpass = _geometry(winding, edge)
    drawing.region("TopMetal2", db.Region(metal))
    drawing.region("TopMetal1", db.Region(underpass))
    drawing_tools.cuts(drawing, "TopMetal1", "TopMetal2", pad)

    # Marker, ports, ring
    start, end = _leads(winding.width, winding.spacing)
    drawing_tools.frame(drawing, DEVICE, winding.extent, edge, [
        drawing_tools.Port("LA", "TopMetal2", start, winding.width),
        drawing_tools.Port("LB", "TopMetal1", end, winding.width),
    ])
    drawing_tools.verify(drawing, {
        "TopMetal2": (winding.width, winding.spacing),
        "TopMetal1": (nm(tech.rule("TM1_a")), nm(tech.rule("TM1_b"))),
    })

    # Netlist with the deck's own measurement
    netlist = drawing_tools.netlist(cell, "XL1", PORTS, DEVICE, model, MODEL_KEYS)
    return Built(layout, cell, PORTS, netlist, {
        "turns": turns, "width": width, "inner_diameter": inner_diameter,
        "spacing": spacing, "shape": shape,
    })
