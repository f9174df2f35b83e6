# ==========================================================================
# transformer.py  stacked transformer, kit device inductor3
# ==========================================================================
"""A TopMetal2 secondary over a TopMetal1 primary of one or two turns.

Below the windings a TopMetal2 strap carries the common end. TopMetal1
jumpers under that strap set the sense of the secondary, so a reversed twin
differs only in TopMetal1 and TopVia2, and the deck reads the same sizes and
port shapes from both.
"""

from dataclasses import dataclass

import klayout.db as db

from brila import pcell, route, tech
from brila.cells import winding_drawing as drawing_tools
from brila.cells.built import Built
from brila.cells.winding_drawing import box, nm, um

PORTS = ["LA", "LC", "LB", "SUB"]
DEVICE = "inductor3"
MODEL_KEYS = ("l1", "l2", "k", "r1", "r2", "tcr1", "tcr2")
PRIMARY_TURNS = (1, 2)
SECONDARY_TURNS = (1, 8)
SPACING = 2.10              # default spacing of turns, leads and straps, um


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

def minimum_primary_width() -> float:
    """TopMetal1 width, and room for one TopVia2 where the primary meets LC."""
    cut = route.cut_rule("TopMetal1", "TopMetal2")
    return max(tech.rule("TM1_a"), cut.size + 2 * max(cut.lower_enclosure, cut.upper_enclosure))


def minimum_secondary_width() -> float:
    """TopMetal2 width, and TopMetal1 width of its underpass of the same width."""
    return max(tech.rule("TM2_a"), tech.rule("TM1_a"))


def minimum_spacing() -> float:
    return max(tech.rule("TM1_b"), tech.rule("TM2_b"))


# --------------------------------------------------------------------------
# Geometry
# --------------------------------------------------------------------------

@dataclass
class Plan:
    """Windings and lead positions in nm; LA at -a, LC at a, LB at b."""
    primary: drawing_tools.Winding
    secondary: drawing_tools.Winding
    spacing: int
    a: int
    b: int

    @property
    def extent(self) -> int:
        return max(self.primary.extent, self.secondary.extent)


def _plan(primary_turns, secondary_turns, primary_width, secondary_width,
          primary_inner, secondary_inner, spacing, shape) -> Plan:
    w1, w2, gap = nm(primary_width), nm(secondary_width), nm(spacing)
    a = (w1 + w2) // 2 + gap
    b = a + max(w2, (w1 + w2) // 2) + gap
    # The primary turns clockwise from LA and the secondary counter-clockwise
    # from its outer end, so that currents into LA and LB circle the same way.
    primary = drawing_tools.Winding(primary_turns, w1, gap, nm(primary_inner), shape,
                                    clockwise=True)
    secondary = drawing_tools.Winding(secondary_turns, w2, gap, nm(secondary_inner), shape,
                                      clockwise=False)
    return Plan(primary, secondary, gap, a, b)


def _primary(plan: Plan, start: int, end: int) -> tuple:
    """TopMetal1 outlines from LA at y=start to the LC end at y=end, and for
    two turns the Metal5 bridge with its TopVia1 pads under the leads."""
    winding, gap = plan.primary, plan.spacing
    w1, w2 = winding.width, plan.secondary.width
    found = winding.segments(-plan.a, w1)
    segments = [segment for _, segment in found] + [drawing_tools.down(plan.a, w1)]
    if winding.turns == 1:
        return [drawing_tools.outline(segments, (0, 1, start), (0, 1, end))], None, []

    # The second band's bottom side drops to Metal5 under the secondary's
    # underpass and the primary's own LC lead.
    index = next(position for position, (band, _) in enumerate(found) if band == 1)
    left, right = -w2 // 2 - gap, plan.a + w1 // 2 + gap
    pieces = [drawing_tools.outline(segments[:index + 1], (0, 1, start), (1, 0, right)),
              drawing_tools.outline(segments[index:], (1, 0, left), (0, 1, end))]
    bottom, top = winding.bottom(1)
    bridge = db.Box(left - w1, bottom, right + w1, top)
    pads = [db.Box(left - w1, bottom, left, top), db.Box(right, bottom, right + w1, top)]
    return pieces, bridge, pads


def _secondary(plan: Plan, start: int) -> tuple:
    """TopMetal2 outline from its outer end at y=start, and the inner end's pad."""
    winding = plan.secondary
    w2 = winding.width
    segments = [segment for _, segment in winding.segments(plan.b, w2)]
    points = drawing_tools.outline(segments, (0, 1, start), (1, 0, w2 // 2))
    bottom, top = winding.bottom(winding.last)
    return points, db.Box(-w2 // 2, bottom, w2 // 2, top)


def _primary_fits(plan: Plan) -> bool:
    try:
        low = -plan.primary.extent - 4 * plan.primary.width
        pieces, _, pads = _primary(plan, low, low)
    except drawing_tools.GeometryError:
        return False
    metal = db.Region()
    for points in pieces:
        metal.insert(drawing_tools.polygon(points))
    return drawing_tools.fits(metal, plan.primary.width, plan.spacing,
                              [db.Region(pad) for pad in pads])


def _secondary_fits(plan: Plan) -> bool:
    try:
        points, pad = _secondary(plan, -plan.secondary.extent - plan.secondary.width)
    except drawing_tools.GeometryError:
        return False
    return drawing_tools.fits(db.Region(drawing_tools.polygon(points)), plan.secondary.width,
                              plan.spacing, [db.Region(pad)])


def _depth(secondary_width: float, spacing: float) -> int:
    """Marker's reach below the windings, nm: the rows of build()."""
    return 3 * nm(secondary_width) + 4 * nm(spacing) + nm(drawing_tools.PIN)


def _largest(primary_turns, secondary_turns, primary_width, secondary_width, spacing) -> tuple:
    depth = _depth(secondary_width, spacing)
    return (drawing_tools.largest(primary_turns, nm(primary_width), nm(spacing), depth),
            drawing_tools.largest(secondary_turns, nm(secondary_width), nm(spacing), depth))


def _smallest(primary_turns, secondary_turns, primary_width, secondary_width, spacing,
              shape) -> tuple:
    """Least fitting inner diameters of primary and secondary, nm, or None."""
    def plan(primary_inner, secondary_inner):
        return _plan(primary_turns, secondary_turns, primary_width, secondary_width,
                     um(primary_inner), um(secondary_inner), spacing, shape)

    high_primary, high_secondary = _largest(primary_turns, secondary_turns, primary_width,
                                            secondary_width, spacing)
    primary = drawing_tools.smallest(
        lambda inner: _primary_fits(plan(inner, high_secondary)),
        drawing_tools.STEP, high_primary)
    secondary = drawing_tools.smallest(
        lambda inner: _secondary_fits(plan(high_primary, inner)),
        drawing_tools.STEP, high_secondary)
    return primary, secondary


def inner_diameter_ranges(primary_turns: int, secondary_turns: int, primary_width: float,
                          secondary_width: float, spacing: float = SPACING,
                          shape: str = "octagon") -> tuple:
    """(least, largest) inner diameter in um of primary and of secondary, or None
    for a winding that fits at no diameter."""
    least = _smallest(primary_turns, secondary_turns, primary_width, secondary_width,
                      spacing, shape)
    most = _largest(primary_turns, secondary_turns, primary_width, secondary_width, spacing)
    return tuple(None if low is None else (um(low), um(high)) for low, high in zip(least, most))


def check(primary_turns: int, secondary_turns: int, primary_width: float,
          secondary_width: float, primary_inner_diameter: float,
          secondary_inner_diameter: float, model, spacing: float = SPACING,
          shape: str = "octagon", reversed: bool = False) -> None:
    check_sizes(primary_turns, secondary_turns, primary_width, secondary_width,
                primary_inner_diameter, secondary_inner_diameter, spacing, shape, reversed)
    drawing_tools.check_model(model, MODEL_KEYS)


def check_sizes(primary_turns: int, secondary_turns: int, primary_width: float,
                secondary_width: float, primary_inner_diameter: float,
                secondary_inner_diameter: float, spacing: float = SPACING,
                shape: str = "octagon", reversed: bool = False) -> None:
    """Every parameter but the model."""
    pcell.check_integer("primary_turns", primary_turns, *PRIMARY_TURNS)
    pcell.check_integer("secondary_turns", secondary_turns, *SECONDARY_TURNS)
    drawing_tools.check_length("primary_width", primary_width, minimum_primary_width(),
                               drawing_tools.maximum_width())
    drawing_tools.check_length("secondary_width", secondary_width, minimum_secondary_width(),
                               drawing_tools.maximum_width())
    drawing_tools.check_length("spacing", spacing, minimum_spacing())
    drawing_tools.check_shape(shape)
    drawing_tools.check_flag("reversed", reversed)
    sizes = (primary_turns, secondary_turns, primary_width, secondary_width, spacing)
    least = _smallest(*sizes, shape)
    most = _largest(*sizes)
    drawing_tools.inner_limit("primary_inner_diameter", primary_inner_diameter, least[0],
                              most[0], f"{primary_turns} primary turns of {primary_width} um")
    drawing_tools.inner_limit("secondary_inner_diameter", secondary_inner_diameter, least[1],
                              most[1],
                              f"{secondary_turns} secondary turns of {secondary_width} um")


def current_paths(primary_turns: int, secondary_turns: int, primary_width: float,
                  secondary_width: float, primary_inner_diameter: float,
                  secondary_inner_diameter: float, spacing: float = SPACING,
                  shape: str = "octagon", reversed: bool = False) -> dict:
    """Centre lines of the two windings in um, each in the sense of a current
    that enters its port (LA or LB) and leaves at LC; leads left out."""
    check_sizes(primary_turns, secondary_turns, primary_width, secondary_width,
                primary_inner_diameter, secondary_inner_diameter, spacing, shape, reversed)
    plan = _plan(primary_turns, secondary_turns, primary_width, secondary_width,
                 primary_inner_diameter, secondary_inner_diameter, spacing, shape)
    primary, secondary = plan.primary, plan.secondary
    low = -primary.extent - primary.width
    segments = [segment for _, segment in primary.segments(-plan.a, primary.width)]
    segments.append(drawing_tools.down(plan.a, primary.width))
    forward = drawing_tools.centre_line(segments, (0, 1, low), (0, 1, low))
    low = -secondary.extent - secondary.width
    segments = [segment for _, segment in secondary.segments(plan.b, secondary.width)]
    inward = drawing_tools.centre_line(segments, (0, 1, low), (1, 0, secondary.width // 2))
    # Normal sense: LB to the inner end
    return {"primary": forward, "secondary": inward if reversed else inward[::-1]}


# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------

def name(primary_turns: int, secondary_turns: int, primary_width: float,
         secondary_width: float, primary_inner_diameter: float,
         secondary_inner_diameter: float, spacing: float = SPACING, shape: str = "octagon",
         reversed: bool = False) -> str:
    number = drawing_tools.name_number
    text = (f"transformer_t{primary_turns}x{secondary_turns}"
            f"_w{number(primary_width)}x{number(secondary_width)}"
            f"_d{number(primary_inner_diameter)}x{number(secondary_inner_diameter)}")
    if spacing != SPACING:
        text += f"_s{number(spacing)}"
    if shape != "octagon":
        text += f"_{shape}"
    if reversed:
        text += "_reversed"
    return text


def build(primary_turns: int, secondary_turns: int, primary_width: float,
          secondary_width: float, primary_inner_diameter: float,
          secondary_inner_diameter: float, model, spacing: float = SPACING,
          shape: str = "octagon", reversed: bool = False, cell_name: str = None) -> Built:
    settings = (primary_turns, secondary_turns, primary_width, secondary_width,
                primary_inner_diameter, secondary_inner_diameter)
    check(*settings, model, spacing, shape, reversed)
    layout = pcell.new_layout()
    cell = layout.create_cell(cell_name or name(*settings, spacing, shape, reversed))
    drawing = route.Drawing(layout, cell)
    plan = _plan(*settings, spacing, shape)
    gap, a, b = plan.spacing, plan.a, plan.b
    w1, w2 = plan.primary.width, plan.secondary.width

    # Rows below the windings
    pad_top = -plan.extent - gap
    pad_bottom = pad_top - w2
    strap_top = pad_bottom - gap
    strap_bottom = strap_top - w2
    run_top = strap_bottom - gap
    run_bottom = run_top - w2
    edge = run_bottom - gap - nm(drawing_tools.PIN)

    # Windings
    points, inner_pad = _secondary(plan, pad_bottom)
    drawing.region("TopMetal2", db.Region(drawing_tools.polygon(points)))
    pieces, bridge, bridge_pads = _primary(plan, edge, strap_bottom)
    for piece in pieces:
        drawing.region("TopMetal1", db.Region(drawing_tools.polygon(piece)))
    if bridge is not None:
        drawing.region("Metal5", db.Region(bridge))
        for pad in bridge_pads:
            drawing_tools.cuts(drawing, "Metal5", "TopMetal1", pad)

    # LC strap and its lead
    drawing.region("TopMetal2", box(-w2 // 2, strap_bottom, b + w2 // 2, strap_top))
    drawing.region("TopMetal2", box(a - w2 // 2, edge, a + w2 // 2, strap_bottom))
    sites = [inner_pad,
             db.Box(b - w2 // 2, pad_bottom, b + w2 // 2, pad_top),
             db.Box(a - w1 // 2, strap_bottom, a + w1 // 2, strap_top)]

    # Jumpers setting the sense
    underpass_top = inner_pad.top
    if reversed:
        drawing.region("TopMetal1", box(-w2 // 2, strap_bottom, w2 // 2, underpass_top))
        drawing.region("TopMetal1", box(b - w2 // 2, edge, b + w2 // 2, pad_top))
        sites.append(db.Box(-w2 // 2, strap_bottom, w2 // 2, strap_top))
    else:
        drawing.region("TopMetal1", box(-w2 // 2, run_bottom, w2 // 2, underpass_top))
        drawing.region("TopMetal1", box(-w2 // 2, run_bottom, b + w2 // 2, run_top))
        drawing.region("TopMetal1", box(b - w2 // 2, edge, b + w2 // 2, run_top))
        drawing.region("TopMetal1", box(b - w2 // 2, strap_bottom, b + w2 // 2, pad_top))
        sites.append(db.Box(b - w2 // 2, strap_bottom, b + w2 // 2, strap_top))
    for site in sites:
        drawing_tools.cuts(drawing, "TopMetal1", "TopMetal2", site)

    # Marker, ports, ring
    drawing_tools.frame(drawing, DEVICE, plan.extent, edge, [
        drawing_tools.Port("LA", "TopMetal1", -a, w1),
        drawing_tools.Port("LC", "TopMetal2", a, w2),
        drawing_tools.Port("LB", "TopMetal1", b, w2),
    ])
    drawing_tools.verify(drawing, {
        "TopMetal2": (w2, gap),
        "TopMetal1": (min(w1, w2), gap),
    })

    # Netlist with the deck's own measurement
    netlist = drawing_tools.netlist(cell, "XT1", PORTS, DEVICE, model, MODEL_KEYS)
    return Built(layout, cell, PORTS, netlist, {
        "primary_turns": primary_turns, "secondary_turns": secondary_turns,
        "primary_width": primary_width, "secondary_width": secondary_width,
        "primary_inner_diameter": primary_inner_diameter,
        "secondary_inner_diameter": secondary_inner_diameter,
        "spacing": spacing, "shape": shape, "reversed": reversed,
    })
