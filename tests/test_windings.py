# ==========================================================================
# test_windings.py  winding centre lines traced from inductor polygons
# ==========================================================================
import functools
import math

import klayout.db as db
import pytest

from brila import pcell, tech, windings
from brila.cells import spiral, transformer
from brila.cells import winding_drawing as drawing_tools
from brila.windings import WindingError, centre_line
from cases import windings_garbled, windings_layouts as layouts
from tolerance import assert_held

SPACE     = 2.1             # kit default s, um
STEP      = 0.01            # the kit widens each turn's pitch by one 10 nm step
BASE      = 30.0            # kit: outer turn's bottom edge above the marker's edge, um
TAN       = math.tan(math.radians(22.5))
TIGHT     = 0.005           # estimate against trace, where the estimate holds every term
LOOSE     = 0.02            # three-turn inductor3, see test_kit_length_against_octagons
DRAWN     = 0.02            # our generators' centre lines against the trace
JOINT     = 0.01            # um, via pads on the 10 nm step sit up to 5 nm off a band's line
MIRROR    = 0.01

# kind, w, nr_r, d; each d lies above the kit's minimum for its w and nr_r
KIT = [
    ("inductor2", 2, 1, 20),
    ("inductor2", 2, 2, 30),
    ("inductor2", 2, 3, 50),
    ("inductor2", 5, 1, 35),
    ("inductor2", 5, 2, 55),
    ("inductor2", 5, 3, 90),
    ("inductor3", 2, 2, 30),
    ("inductor3", 2, 3, 50),
]
INDUCTOR3 = [case for case in KIT if case[0] == "inductor3"]


def _name(case):
    kind, w, nr, d = case
    return f"{kind}-w{w}-nr{nr}"


@functools.lru_cache(maxsize=None)
def _kit(kind, w, nr, d):
    layout = pcell.new_layout()
    cell = pcell.pcell(layout, kind, {"w": f"{w}u", "s": f"{SPACE}u", "d": f"{d}u", "nr_r": nr})
    return layout, cell


@functools.lru_cache(maxsize=None)
def _device(kind, w, nr, d):
    devices = windings.trace(*_kit(kind, w, nr, d))
    assert len(devices) == 1
    return devices[0]


def _pins(layout, cell) -> dict:
    """Pin centres by label, read straight from IND.pin and IND.text."""
    pins = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer("IND.pin"))))
    texts = db.Texts(cell.begin_shapes_rec(layout.find_layer(*tech.layer("IND.text"))))
    found = {}
    for text in texts.each():
        for pin in pins.each():
            if pin.inside(db.Point(text.x, text.y)):
                centre = pin.bbox().center()
                found[text.string] = (centre.x * layout.dbu, centre.y * layout.dbu)
    return found


def _length(segments) -> float:
    return sum(math.dist(segment.start, segment.end) for segment in segments)


def _close(a, b, limit=1e-6) -> bool:
    return math.dist(a[:2], b[:2]) <= limit


# --------------------------------------------------------------------------
# Kit PCells
# --------------------------------------------------------------------------

def _estimate(kind, w, nr, d, lead_x) -> float:
    """Centre-line length of one winding from octagon perimeters.

    Turn k's centre line is a regular octagon of flat-to-flat d + w + 2k
    pitches. The leads run up from the marker's edge to the inner turn's
    bottom bar and skip the stretch of it between them, and each 45 degree
    crossover adds pitch (sqrt 2 - 1) to each conductor through it.
    """
    pitch = w + SPACE + STEP
    perimeters = [8 * TAN * (d + w + 2 * k * pitch) for k in range(nr)]
    lead = BASE + nr * w + (nr - 1) * SPACE - w / 2
    jog = pitch * TAN
    if kind == "inductor2":
        return sum(perimeters) + 2 * (lead - lead_x) + 2 * (nr - 1) * jog

    # Each half of the centre-tapped coil takes half of each connected turn,
    # then the tap. The kit's three-turn inductor3 connects only turns 0 and
    # 1; its outer turn hangs from the centre bar (see the test below) and
    # its middle turn drops to the bar on a 45 degree jog.
    halves = (perimeters[0] + perimeters[1]) / 2
    drop = (w + SPACE) * math.sqrt(2) if nr == 3 else 0.0
    return lead - lead_x + halves + jog + drop + BASE + w / 2


@pytest.mark.parametrize("case", KIT, ids=_name)
def test_kit_length_against_octagons(case):
    kind, w, nr, d = case
    device = _device(*case)
    lead_x = abs(_pins(*_kit(*case))["LA"][0])
    for role, segments in device.windings.items():
        # The three-turn inductor3's primary runs its underpass out to a via
        # array 1 um past the end of the centre bar and back, which the
        # estimate leaves out.
        tolerance = LOOSE if (kind, nr, role) == ("inductor3", 3, "primary") else TIGHT
        assert_held(_length(segments), _estimate(kind, w, nr, d, lead_x), tolerance)


@pytest.mark.parametrize("case", KIT, ids=_name)
def test_kit_winding_runs_from_pin_to_pin(case):
    device = _device(*case)
    pins = _pins(*_kit(*case))
    assert device.kind == case[0]
    assert set(device.ports) == set(pins)
    for name, centre in pins.items():
        assert _close(device.ports[name], centre)

    conductors = tech.stack().conductors
    for role, (hot, cold) in windings.WINDINGS[case[0]].items():
        segments = device.windings[role]
        assert _close(segments[0].start, pins[hot])
        assert _close(segments[-1].end, pins[cold])
        for before, after in zip(segments, segments[1:]):
            assert _close(before.end, after.start)
        for segment in segments:
            conductor = conductors[segment.layer]
            assert segment.start[2] == segment.end[2]
            assert segment.start[2] == pytest.approx(conductor.height + conductor.thickness / 2)
            assert segment.thickness == conductor.thickness
        # The leads are TopMetal1 w wide, except the one-turn inductor2's TopMetal2 leads.
        lead_metal = "TopMetal2" if case[0] == "inductor2" and case[2] == 1 else "TopMetal1"
        assert segments[0].layer == lead_metal
        assert segments[0].width == pytest.approx(case[1], abs=1e-3)


def test_two_placed_instances_are_two_devices():
    layout, cell = _kit(*FAULTY)
    top = layout.create_cell("two_coils")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, 300000, 0)))
    devices = windings.trace(layout, top)
    assert len(devices) == 2
    single = _length(_device(*FAULTY).windings["primary"])
    for device in devices:
        assert _length(device.windings["primary"]) == pytest.approx(single, abs=1e-3)
    turned = max(devices, key=lambda device: device.ports["LA"][0])
    assert _close(turned.ports["LA"], (300.0, -2.05))
    assert _close(turned.windings["primary"][0].start, (300.0, -2.05))


def test_kit_heights_by_hand():
    """TopMetal1 mid-height 6.83 + 2.0/2 and TopMetal2 11.63 + 3.0/2, from the ITF stack."""
    segments = _device("inductor2", 2, 2, 30).windings["primary"]
    heights = {segment.layer: segment.start[2] for segment in segments}
    assert heights["TopMetal1"] == pytest.approx(7.83, abs=1e-6)
    assert heights["TopMetal2"] == pytest.approx(13.13, abs=1e-6)


@pytest.mark.parametrize("case", INDUCTOR3, ids=_name)
def test_kit_inductor3_halves_mirror(case):
    device = _device(*case)
    primary = _length(device.windings["primary"])
    secondary = _length(device.windings["secondary"])
    assert abs(primary / secondary - 1) <= MIRROR, (primary, secondary)


def test_kit_three_turn_inductor3_outer_turn_is_off_both_paths():
    """The kit's nr_r 3 inductor3 ties its outer turn's top ends to nothing."""
    kind, w, nr, d = case = ("inductor3", 2, 3, 50)
    pitch = w + SPACE + STEP
    middle = (d + w) / 2 + pitch
    outer = middle + pitch
    layout, cell = _kit(*case)
    drawn = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer("TopMetal2"))))
    assert drawn.bbox().right * layout.dbu == pytest.approx(outer + w / 2, abs=0.02)
    for segments in _device(*case).windings.values():
        reach = max(abs(point[0]) for segment in segments
                    for point in (segment.start, segment.end))
        assert reach == pytest.approx(middle, abs=0.02)


# --------------------------------------------------------------------------
# Drawn spirals
# --------------------------------------------------------------------------

@pytest.mark.parametrize("style", layouts.STYLES)
def test_spiral_traces_back_to_its_centre_line(style):
    layout, cell, top, underpass = layouts.spiral(style)
    (device,) = windings.trace(layout, cell)
    segments = device.windings["primary"]

    # Inside the marker the lines start at y = 0.
    drawn = layouts.line_length([(top[0][0], 0.0)] + top[1:]) + underpass[0][1]
    assert_held(_length(segments), drawn, 1e-5)
    assert _close(segments[0].start, (layouts.LEAD_X, 0.0))
    assert _close(segments[-1].end, (layouts.TAP_X, 0.0))
    for segment in segments:
        assert segment.width == pytest.approx(layouts.WIDTH, abs=0.005)

    # The metal changes at the via array's centre, the spiral's inner end.
    change = [index for index, (before, after) in enumerate(zip(segments, segments[1:]))
              if before.layer != after.layer]
    assert len(change) == 1
    assert _close(segments[change[0]].end, underpass[0], 0.005)
    assert segments[change[0]].layer == "TopMetal2"
    assert segments[change[0] + 1].layer == "TopMetal1"

    # Every corner of the drawn line is a corner of the trace.
    corners = {(round(segment.end[0], 2), round(segment.end[1], 2)) for segment in segments}
    for point in top[1:]:
        assert (round(point[0], 2), round(point[1], 2)) in corners


def test_pin_off_the_lead_gets_a_lead_in():
    shift = 1.0
    layout, cell, top, underpass = layouts.spiral("path", pin_shift=shift)
    (device,) = windings.trace(layout, cell)
    segments = device.windings["primary"]
    drawn = layouts.line_length([(top[0][0], 0.0)] + top[1:]) + underpass[0][1]
    assert_held(_length(segments), drawn + shift, 1e-5)
    assert _close(segments[0].start, (layouts.LEAD_X + shift, 0.0))
    assert _close(segments[0].end, (layouts.LEAD_X, 0.0))
    assert segments[0].layer == "TopMetal2"


def test_metal5_bridge_under_the_spiral():
    layout, cell, top, underpass = layouts.spiral("mitre", bridge=True)
    (device,) = windings.trace(layout, cell)
    segments = device.windings["primary"]
    drawn = layouts.line_length([(top[0][0], 0.0)] + top[1:]) + underpass[0][1]
    assert_held(_length(segments), drawn, 1e-5)
    metals = [segment.layer for segment in segments]
    changes = [metal for before, metal in zip(metals, metals[1:]) if metal != before]
    assert changes == ["TopMetal1", "Metal5", "TopMetal1"]
    bridge = [segment for segment in segments if segment.layer == "Metal5"]
    high, low = layouts.BRIDGE_ENDS
    assert _close(bridge[0].start, (layouts.TAP_X, high))
    assert _close(bridge[-1].end, (layouts.TAP_X, low))
    conductor = tech.stack().conductors["Metal5"]
    assert bridge[0].start[2] == pytest.approx(conductor.height + conductor.thickness / 2)


def test_bars_stopping_short_of_their_corner_meet_at_it():
    """Square-cut bars 2 um wide overlap 0.2 um by 0.8 um, each short of the corner."""
    metal = [("TopMetal2", db.DBox(9, -2, 11, 19.8)),
             ("TopMetal2", db.DBox(10.8, 19, 30, 21)),
             ("TopMetal2", db.DBox(29, -2, 31, 21))]
    layout, cell = layouts.boxes(metal, {"LA": (10, 0), "LB": (30, 0)}, db.DBox(0, 0, 40, 40))
    (device,) = windings.trace(layout, cell)
    segments = device.windings["primary"]
    corners = [segments[0].start] + [segment.end for segment in segments]
    assert [(round(x, 6), round(y, 6)) for x, y, _ in corners] == \
        [(10, 0), (10, 20), (30, 20), (30, 0)]


# Layout, and the metal of each stretch of its line
WIDE_CUTS = {
    "underpass_past_wide_end": (layouts.underpass_past_wide_end,
                                ["TopMetal1", "TopMetal2", "TopMetal1", "TopMetal1"]),
    "via_in_wide_corner":      (layouts.via_in_wide_corner,
                                ["TopMetal2", "TopMetal2", "TopMetal1", "TopMetal1"]),
}


@pytest.mark.parametrize("reverse", (False, True), ids=("drawn", "reversed"))
@pytest.mark.parametrize("case", WIDE_CUTS)
def test_via_group_joins_the_line_under_its_cuts(case, reverse):
    """The wide bar's centre line reaches each via group too, in either drawing order."""
    draw, metals = WIDE_CUTS[case]
    layout, cell, line = draw(reverse)
    (device,) = windings.trace(layout, cell)
    segments = device.windings["primary"]
    corners = [segments[0].start] + [segment.end for segment in segments]
    assert [(round(x, 6), round(y, 6)) for x, y, _ in corners] == line
    assert _length(segments) == pytest.approx(layouts.line_length(line), abs=1e-6)
    assert [segment.layer for segment in segments] == metals


def test_spiral_read_back_from_file(tmp_path):
    layout, cell, top, underpass = layouts.spiral("mitre")
    path = tmp_path / "spiral.gds"
    layout.write(str(path))
    (device,) = windings.trace_file(path)
    (direct,) = windings.trace(layout, cell)
    assert device.windings == direct.windings


# --------------------------------------------------------------------------
# Centre line of one shape
# --------------------------------------------------------------------------

def test_bar_runs_along_its_longer_side():
    (piece,) = centre_line([(0, 0), (0, 2), (2.1, 2), (2.1, 0)])
    assert {piece[0], piece[1]} == {(0.0, 1.0), (2.1, 1.0)}
    assert piece[2] == pytest.approx(2.0)
    (piece,) = centre_line([(0, 0), (0, 2.1), (2, 2.1), (2, 0)])
    assert {piece[0], piece[1]} == {(1.0, 0.0), (1.0, 2.1)}
    assert piece[2] == pytest.approx(2.0)


def test_square_is_refused():
    with pytest.raises(WindingError, match="chain"):
        centre_line([(0, 0), (0, 2), (2, 2), (2, 0)], "square")


def test_square_corner_meets_on_the_centre_line():
    chain = centre_line([(0, 0), (0, 2), (8, 2), (8, 10), (10, 10), (10, 0)])
    ends = [chain[0][0], chain[0][1], chain[1][1]]
    assert sorted(ends) == sorted([(0.0, 1.0), (9.0, 1.0), (9.0, 10.0)])
    assert chain[0][1] == chain[1][0]


@pytest.mark.parametrize("mirror", (1, -1))
def test_u_takes_the_nearest_facing_edge(mirror):
    """Each arm's outer edge faces its own inner edge 2 um off and the far arm 12 um off."""
    hull = [(0, 0), (0, 10), (2, 10), (2, 2), (10, 2), (10, 10), (12, 10), (12, 0)]
    chain = centre_line([(mirror * x, y) for x, y in hull])
    assert len(chain) == 3
    assert all(piece[2] == pytest.approx(2.0) for piece in chain)
    points = {point for piece in chain for point in piece[:2]}
    assert points == {(mirror * 1.0, 10.0), (mirror * 1.0, 1.0),
                      (mirror * 11.0, 1.0), (mirror * 11.0, 10.0)}


def test_crossover_keeps_its_short_flat_ends():
    """The kit's TopMetal2 jog: flat ends 0.89 and 1.72 um long on a 2 um strip."""
    hull = [(-3.35, 61.94), (-3.35, 63.94), (-2.46, 63.94), (1.66, 68.06), (3.35, 68.06),
            (3.35, 66.06), (2.49, 66.06), (-1.63, 61.94)]
    chain = centre_line(hull)
    assert len(chain) == 3
    ends = {chain[0][0], chain[-1][1]}
    assert {(round(x, 3), round(y, 3)) for x, y in ends} == {(-3.35, 62.94), (3.35, 67.06)}


def test_short_side_between_corners_is_bridged():
    """A one-turn square ring with its lead: the lower left side has no pair
    of edges, and its end must not jump the gap in the ring to the right."""
    hull = [(-6.05, -26.055), (-6.05, -11.055), (-11.055, -11.055), (-11.055, 11.055),
            (11.055, 11.055), (11.055, -11.055), (1.05, -11.055), (1.05, -6.055),
            (6.055, -6.055), (6.055, 6.055), (-6.055, 6.055), (-6.055, -6.055),
            (-1.05, -6.055), (-1.05, -26.055)]
    chain = centre_line(hull)
    corners = [chain[0][0]] + [piece[1] for piece in chain]
    if corners[0][1] > corners[-1][1]:
        corners.reverse()
    expected = [(-3.55, -26.055), (-3.55, -8.555), (-8.555, -8.555), (-8.555, 8.555),
                (8.555, 8.555), (8.555, -8.555), (1.05, -8.555)]
    assert [(round(x, 3), round(y, 3)) for x, y in corners] == expected


def test_end_cap_facing_across_the_hole_is_no_side():
    """The inner end's cap faces the outer turn 31.9 um away across the hole."""
    line = [(29.94, 12.40), (29.94, -12.40), (12.40, -29.94), (-12.40, -29.94),
            (-29.94, -12.40), (-29.94, 12.40), (-12.40, 29.94), (12.40, 29.94),
            (21.84, 9.05), (21.84, -9.05), (17.15, -13.74), (1.05, -13.74)]
    hull = db.DPath([db.DPoint(*point) for point in line], 6.0).polygon()
    chain = centre_line([(point.x, point.y) for point in hull.each_point_hull()])
    assert sum(math.dist(a, b) for a, b, _ in chain) == \
        pytest.approx(layouts.line_length(line), abs=1e-6)


def _corners(chain) -> list:
    """Chain corners in um to the nm, from the end with the higher y."""
    corners = [chain[0][0]] + [piece[1] for piece in chain]
    if corners[0][1] < corners[-1][1]:
        corners.reverse()
    return [(round(x, 3), round(y, 3)) for x, y in corners]


def test_stubs_follow_one_another_on_a_wide_lead():
    """The LC end of a 25 um one-turn primary: the bottom side and the lead
    down are each shorter than they are wide."""
    hull = [(110, 0), (110, -45.57), (45.57, -110), (31.1, -110), (31.1, -130.2),
            (6.1, -130.2), (6.1, -85), (35.21, -85), (85, -35.21), (85, 0)]
    chain = centre_line(hull)
    assert _corners(chain) == \
        [(97.5, 0), (97.5, -40.39), (40.39, -97.5), (18.6, -97.5), (18.6, -130.2)]
    assert all(piece[2] == pytest.approx(25.0, abs=0.005) for piece in chain)


@pytest.mark.parametrize("drop", (24.97, 12.53, 12.51))
def test_wide_lead_runs_to_its_square_end(drop):
    """The LC end of a 25 um one-turn primary whose bottom side is too short
    for its edges to overlap. The lead's line runs drop um from the bottom
    side's centre to the square end. It must reach past the turn's outer
    edge by more than SNAP (0.02 um); below that the end is a 25.01 um bar
    whose line runs along the bottom to x = 6.1."""
    end = -87.5 - drop
    hull = [(100, 0), (100, -41.43), (41.43, -100), (31.1, -100), (31.1, end), (6.1, end),
            (6.1, -75), (31.07, -75), (75, -31.07), (75, 0)]
    turn = [(87.5, 0), (87.5, -36.25), (36.25, -87.5)]
    if drop > 12.5 + windings.SNAP:
        rest = [(18.6, -87.5), (18.6, round(end, 3))]
    else:
        rest = [(31.085, -87.505), (6.1, -87.505)]
    assert _corners(centre_line(hull)) == turn + rest


def test_wide_corner_too_short_to_pair_keeps_both_sides():
    """The LA corner of a 29.99 um one-turn primary: the bottom side's edges
    do not overlap, and the line runs across it instead of cutting the corner."""
    hull = [(-36.09, -144.9), (-36.09, -99.99), (-41.42, -99.99), (-99.99, -41.42),
            (-99.99, 0), (-70, 0), (-70, -28.995), (-28.995, -70), (-6.1, -70), (-6.1, -144.9)]
    corners = _corners(centre_line(hull))
    assert corners == [(-84.995, 0), (-84.995, -35.207), (-35.208, -84.995),
                       (-21.095, -84.995), (-21.095, -144.9)]


def test_wide_square_turn_between_offset_leads():
    """A 25 um one-turn square primary round a 20 um hole: every side of the
    turn is shorter than it is wide, and each lead meets it 3.9 um off its
    corner. By hand the turn's line lies 20 / 2 + 25 / 2 = 22.5 um out and
    the leads' (25 + 8) / 2 + 2.1 = 18.6 um out, for an 8 um secondary."""
    hull = [(-31.1, -77.8), (-31.1, -35), (-35, -35), (-35, 35), (35, 35), (35, -35),
            (31.1, -35), (31.1, -64.6), (6.1, -64.6), (6.1, -10), (10, -10), (10, 10),
            (-10, 10), (-10, -10), (-6.1, -10), (-6.1, -77.8)]
    corners = _corners(centre_line(hull))
    if corners[0][0] > 0:
        corners.reverse()
    assert corners == [(-18.6, -77.8), (-18.6, -22.5), (-22.5, -22.5), (-22.5, 22.5),
                       (22.5, 22.5), (22.5, -22.5), (18.6, -22.5), (18.6, -64.6)]


@pytest.mark.parametrize("offset", (4.99, 5.01))
def test_run_of_stubs_within_half_a_width_of_two_free_ends(offset):
    """Two 10 um traces and a run of three stubs whose ends lie offset um from theirs."""
    traces = [((0, -50), (0, 0), 10.0), ((40, 0), (40, -50), 10.0)]
    run = [((offset, 0), (offset, 30), 12.0), ((offset, 30), (40 - offset, 30), 12.0),
           ((40 - offset, 30), (40 - offset, 0), 12.0)]
    for stubs in (run, run[::-1]):
        assert windings._continuing(traces, stubs) == (stubs if offset < 5 else [])


@pytest.mark.parametrize("gap", (0.01, 0.03))
def test_ends_apart_are_bridged_past_snap(gap):
    """Ends up to SNAP (0.02 um) apart meet at their middle; farther ones get a piece between."""
    chain = windings._chain([((0, 0), (10, 0), 2.0), ((10 + gap, 0), (10 + gap, 10), 2.0)], "pair")
    length = sum(math.dist(a, b) for a, b, _ in chain)
    if gap <= windings.SNAP:
        assert len(chain) == 2 and chain[0][1] == chain[1][0]
        assert chain[0][1] == pytest.approx((10 + gap / 2, 0))
        assert length == pytest.approx(20 + gap / 2, abs=1e-5)
    else:
        assert chain[1] == ((10, 0), (10 + gap, 0), 2.0)
        assert length == pytest.approx(20 + gap, abs=1e-9)


@pytest.mark.parametrize("cap", (26.2, 26.185, 26.145))
def test_cap_of_a_side_too_short_to_pair_gives_no_second_line(cap):
    """The first turn of a 12 um two-turn square primary, cut at x = cap for
    the bridge. Down to 26.185 the bottom side's inner edge is no longer
    than SNAP, and the cap lies 0.005 to 0.02 um farther from the right
    side's outer edge than that side's own inner edge does. At 26.145 the
    bottom side pairs and its line runs out to the cap."""
    hull = [(-24.1, -123.6), (-24.1, -38.205), (-38.205, -38.205), (-38.205, 38.205),
            (38.205, 38.205), (38.205, -24.105), (cap, -24.105), (cap, -12.105),
            (26.205, -12.105), (26.205, 26.205), (-26.205, 26.205), (-26.205, -26.205),
            (-12.1, -26.205), (-12.1, -123.6)]
    chain = centre_line(hull)
    corners = [(-18.1, -123.6), (-18.1, -32.205), (-32.205, -32.205), (-32.205, 32.205),
               (32.205, 32.205), (32.205, -18.105)]
    if 26.205 - cap > windings.SNAP:
        corners.append((cap, -18.105))
    found = _corners(chain)
    assert found[::-1] == corners
    assert all(piece[2] == pytest.approx(12.0) for piece in chain)


def test_end_cap_facing_the_far_side_of_its_turn_is_no_lead():
    """The inner turn of a 16 um two-turn square primary ends on a square cap
    20 um from the turn's outer side; the bottom side it closes is 16 um wide."""
    hull = [(6.1, -64.6), (6.1, 8), (10.1, 8), (10.1, 10.1), (-10.1, 10.1), (-10.1, -10.1),
            (-6.1, -10.1), (-6.1, -26.1), (-26.1, -26.1), (-26.1, 26.1), (26.1, 26.1),
            (26.1, -8), (22.1, -8), (22.1, -64.6)]
    chain = centre_line(hull)
    corners = _corners(chain)
    assert (corners[0], corners[-1]) == ((-6.1, -18.1), (14.1, -64.6))
    assert all(piece[2] == pytest.approx(16.0) for piece in chain)


def test_branching_shape_is_refused():
    tee = [(0, 0), (0, 2), (9, 2), (9, 10), (11, 10), (11, 2), (20, 2), (20, 0)]
    with pytest.raises(WindingError, match="branches|chain"):
        centre_line(tee, "tee")


def test_shape_with_hole_is_refused():
    layout, cell, _, _ = layouts.spiral("mitre")
    ring = db.DPolygon(db.DBox(20, 20, 30, 30))
    ring.insert_hole(db.DBox(22, 22, 28, 28))
    cell.shapes(layout.layer(*tech.layer("TopMetal2"))).insert(ring)
    with pytest.raises(WindingError, match="hole"):
        windings.trace(layout, cell)


# --------------------------------------------------------------------------
# Wide windings of our generators
# --------------------------------------------------------------------------

TRANSFORMER_MODEL = dict(l1=1e-9, l2=1e-9, k=0.5, r1=1, r2=1, tcr1=3.7e-3, tcr2=3.8e-3)
SPIRAL_MODEL      = dict(l1=1e-9, r1=1, tcr1=3.8e-3)
SWEEP_WIDTHS      = (8, 12, 16, 20, 25, 29.99)

# primary turns, secondary turns, primary width, secondary width, inner diameters
WIDE_TRANSFORMERS = [
    (1, 4, 25, 8, 170, 125),
    (1, 4, 25, 8, 150, 125),
    (1, 5, 25, 8, 160, 110),
    (1, 4, 29.99, 8, 170, 150),
]


def _primary_against_drawing(sizes, shape="octagon"):
    """Trace of a built transformer's primary, checked from LA to LC, and the
    generator's own centre line with its leads run out to the pins."""
    built = transformer.build(*sizes, model=TRANSFORMER_MODEL, shape=shape)
    (device,) = windings.trace(built.layout, built.cell)
    pins = _pins(built.layout, built.cell)
    segments = device.windings["primary"]
    assert _close(segments[0].start, pins["LA"])
    assert _close(segments[-1].end, pins["LC"])
    for before, after in zip(segments, segments[1:]):
        assert _close(before.end, after.start, JOINT)

    line = transformer.current_paths(*sizes, shape=shape)["primary"]
    assert line[0][0] == pytest.approx(pins["LA"][0]) and \
        line[-1][0] == pytest.approx(pins["LC"][0])
    line = [(line[0][0], pins["LA"][1])] + line[1:-1] + [(line[-1][0], pins["LC"][1])]
    return segments, layouts.line_length(line)


@pytest.mark.parametrize("sizes", WIDE_TRANSFORMERS,
                         ids=lambda sizes: "t{}x{}_w{}x{}_d{}x{}".format(*sizes))
def test_wide_transformer_primary_follows_its_drawing(sizes):
    segments, drawn = _primary_against_drawing(sizes)
    assert_held(_length(segments), drawn, DRAWN)
    assert segments[0].layer == "TopMetal1"
    assert segments[0].width == pytest.approx(sizes[2], abs=0.005)
    # The LC lead is the strap's TopMetal2, reached through the TopVia2 array.
    assert [segment.layer for segment in segments][-2:] == ["TopMetal1", "TopMetal2"]


@pytest.mark.parametrize("secondary_width", (8, 20))
@pytest.mark.parametrize("shape", drawing_tools.SHAPES)
@pytest.mark.parametrize("turns", transformer.PRIMARY_TURNS)
@pytest.mark.parametrize("width", SWEEP_WIDTHS)
def test_transformer_primary_traces_at_each_width(width, turns, shape, secondary_width):
    """The least and largest primary inner diameter, with a four-turn secondary."""
    primary, secondary = transformer.inner_diameter_ranges(turns, 4, width, secondary_width,
                                                           shape=shape)
    for inner in primary:
        sizes = (turns, 4, width, secondary_width, inner, secondary[0])
        segments, drawn = _primary_against_drawing(sizes, shape)
        assert_held(_length(segments), drawn, DRAWN)


def test_wide_spiral_follows_its_drawing():
    turns, width, inner = 3, 29.99, 150
    built = spiral.build(turns, width, inner, model=SPIRAL_MODEL)
    (device,) = windings.trace(built.layout, built.cell)
    segments = device.windings["primary"]
    pins = _pins(built.layout, built.cell)
    assert _close(segments[0].start, pins["LA"])
    assert _close(segments[-1].end, pins["LB"])

    # TopMetal2 from LA to the via pad's centre, then the underpass down to LB
    winding = spiral._winding(turns, width, spiral.SPACING, inner, "octagon")
    start, end = spiral._leads(winding.width, winding.spacing)
    sides = [side for _, side in winding.segments(start, winding.width)]
    line = drawing_tools.centre_line(sides, (0, 1, drawing_tools.nm(pins["LA"][1])),
                                     (1, 0, end))
    line.append((line[-1][0], pins["LB"][1]))
    assert line[-1] == pytest.approx(pins["LB"])
    assert_held(_length(segments), layouts.line_length(line), DRAWN)
    assert [segment.layer for segment in segments][-2:] == ["TopMetal2", "TopMetal1"]


# --------------------------------------------------------------------------
# Faults
# --------------------------------------------------------------------------

FAULTY = ("inductor2", 2, 2, 30)


@pytest.fixture
def flat():
    """A flat copy of the two-turn inductor2 and its outer turn's right side (x, y)."""
    layout, cell = layouts.flat_copy(*_kit(*FAULTY))
    kind, w, nr, d = FAULTY
    side_x = (d + w) / 2 + (w + SPACE + STEP)
    marker = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer("IND"))))
    side_y = marker.bbox().center().y * layout.dbu
    return layout, cell, side_x, side_y


def test_flat_copy_traces_as_the_pcell(flat):
    layout, cell, _, _ = flat
    (device,) = windings.trace(layout, cell)
    assert device.windings == _device(*FAULTY).windings


@pytest.mark.parametrize("gap", (0.5, 0.005))
def test_gap_opens_the_winding(flat, gap):
    layout, cell, x, y = flat
    cut = db.DBox(x - 2, y - gap / 2, x + 2, y + gap / 2)
    assert layouts.cut_across(layout, cell, "TopMetal2", cut) == 1
    with pytest.raises(WindingError, match="open"):
        windings.trace(layout, cell)


def test_bridge_between_turns_is_a_short(flat):
    layout, cell, x, y = flat
    inner = x - (2 + SPACE + STEP)
    layouts.add_box(layout, cell, "TopMetal2", db.DBox(inner, y - 1, x, y + 1))
    with pytest.raises(WindingError, match="more than one path"):
        windings.trace(layout, cell)


def test_missing_port_label(flat):
    layout, cell, _, _ = flat
    assert layouts.relabel(layout, cell, "IND.text", "LB") == 1
    with pytest.raises(WindingError, match="no IND.pin labelled LB"):
        windings.trace(layout, cell)


def test_duplicated_port_label(flat):
    layout, cell, _, _ = flat
    assert layouts.relabel(layout, cell, "IND.text", "LB", "LA") == 1
    with pytest.raises(WindingError, match="LA is on 2 pins"):
        windings.trace(layout, cell)


def test_marker_without_device_label(flat):
    layout, cell, _, _ = flat
    assert layouts.relabel(layout, cell, "TEXT", "inductor2") == 1
    with pytest.raises(WindingError, match="no TEXT label"):
        windings.trace(layout, cell)


def test_cell_without_marker(flat):
    layout, cell, _, _ = flat
    cell.shapes(layout.layer(*tech.layer("IND"))).clear()
    with pytest.raises(WindingError, match="no IND.drawing marker"):
        windings.trace(layout, cell)


@pytest.mark.parametrize("offset", (0.01, 0.03))
def test_via_group_off_its_metal(offset):
    """The centroid of two arrays lies offset um off the metal; SNAP is 0.02 um."""
    layout, cell = layouts.group_beside_arm(offset)
    if offset > windings.SNAP:
        with pytest.raises(WindingError, match="TopVia2 group at .* lands on no TopMetal1"):
            windings.trace(layout, cell)
        return
    (device,) = windings.trace(layout, cell)
    assert _length(device.windings["primary"]) == pytest.approx(3 * 38.0, abs=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(WindingError, match="does not exist"):
        windings.trace_file(tmp_path / "absent.gds")


def test_garbled_file():
    windings_garbled.TARGET.write_bytes(windings_garbled.garbled())
    with pytest.raises(WindingError, match="cannot be read"):
        windings.trace_file(windings_garbled.TARGET)
