# ==========================================================================
# test_magnetics.py  winding model against closed forms and limits
# ==========================================================================
import math

import klayout.db as db
import pytest
from scipy.special import ellipe, ellipk

from brila import magnetics, tech
from brila.magnetics import Segment
from tolerance import assert_held

MU_0 = 4e-7 * math.pi           # H/m
EPSILON_0 = 8.8541878128e-18    # F/um
DBU = 0.001                     # um

# The bar formula and its hand value are the same expression.
BAR_TOLERANCE = 1e-4

# Splitting a bar in two changes its Grover self terms by the corner
# term only, which the filament mutual of the halves makes up to 0.01 %.
SPLIT_TOLERANCE = 0.005

# Mohan's current-sheet expression is good to a few percent. The drawn
# spirals come out 4 to 5 % below it.
SHEET_TOLERANCE = 0.10

# An octagon of the circle's area differs from it by 0.2 % at this spacing.
LOOP_TOLERANCE = 0.01

# The dipole field is good to (size / distance) squared, 1e-4 here.
DIPOLE_TOLERANCE = 0.01

# The skin and temperature factors are the same closed forms as the code.
FACTOR_TOLERANCE = 0.002

# Plate and fringe are separated exactly by drawing two sizes.
PLATE_TOLERANCE = 0.01

# Edge fringe adds 2.4 % to a 2000 um TopMetal2 square and 3 % to the
# crossing of two 500 um strips.
TOTAL_TOLERANCE = 0.05

TOP_METAL2_Z = 11.63 + 1.5      # um, mid-thickness
TOP_METAL1_Z = 6.83 + 1.0       # um


# --------------------------------------------------------------------------
# Windings
# --------------------------------------------------------------------------

def chain(points, width, thickness=3.0, layer="TopMetal2", z=TOP_METAL2_Z):
    """Segments through the points in order, all in one plane."""
    return [Segment((a[0], a[1], z), (b[0], b[1], z), width, thickness, layer)
            for a, b in zip(points, points[1:])]


def reversed_winding(winding):
    return [Segment(segment.end, segment.start, segment.width, segment.thickness,
                    segment.layer) for segment in reversed(winding)]


def _meet(first, second):
    """Crossing point of two lines, each (unit normal, offset)."""
    (a, b), c = first
    (d, e), f = second
    determinant = a * e - b * d
    return ((c * e - b * f) / determinant, (a * f - c * d) / determinant)


def spiral(sides, outer, width, spacing, turns):
    """Centre-line corners of a polygon spiral of whole turns, outside in.

    Every side lies on a side of a regular polygon. The last side of each
    turn runs on until it meets the first side of the next turn.
    """
    apothem = (outer - width) / 2
    pitch = width + spacing
    normals = [(math.cos(2 * math.pi * side / sides - math.pi / 2),
                math.sin(2 * math.pi * side / sides - math.pi / 2)) for side in range(sides)]
    lines = [(normal, apothem - turn * pitch) for turn in range(turns) for normal in normals]
    lines.append((normals[0], apothem - (turns - 1) * pitch))
    corners = [_meet((normals[-1], apothem), lines[0])]
    corners += [_meet(first, second) for first, second in zip(lines, lines[1:])]
    return corners


def octagon(apothem, centre=(0.0, 0.0, 0.0), width=0.1, thickness=0.1):
    """A closed one-turn regular octagon, counter-clockwise from above."""
    radius = apothem / math.cos(math.pi / 8)
    x, y, z = centre
    corners = [(x + radius * math.cos(math.pi / 8 + step * math.pi / 4),
                y + radius * math.sin(math.pi / 8 + step * math.pi / 4)) for step in range(9)]
    return chain(corners, width, thickness, z=z)


def octagon_area(apothem):
    return 8 * apothem ** 2 * math.tan(math.pi / 8)


def bar(length, width=10.0, thickness=3.0, x=0.0, y=0.0, layer="TopMetal2"):
    return Segment((x, y, TOP_METAL2_Z), (x + length, y, TOP_METAL2_Z), width, thickness, layer)


def transformer():
    """Two stacked two-turn octagonal spirals wound the same way, 32 segments."""
    corners = spiral(8, 200.0, 8.0, 2.0, 2)
    primary = chain(corners, 8.0)
    secondary = chain(corners, 8.0, 2.0, "TopMetal1", TOP_METAL1_Z)
    return primary, secondary


# --------------------------------------------------------------------------
# Closed forms
# --------------------------------------------------------------------------

def mohan(sides, outer, width, spacing, turns):
    """Current-sheet inductance in H of Mohan et al., JSSC 1999."""
    c1, c2, c3, c4 = {4: (1.27, 2.07, 0.18, 0.13), 8: (1.07, 2.29, 0.00, 0.19)}[sides]
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    average = (outer + inner) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return (MU_0 * turns ** 2 * average * c1 / 2
            * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2))


def maxwell(radius, distance):
    """Mutual inductance in H of two coaxial circular filaments of one radius."""
    parameter = 4 * radius ** 2 / (4 * radius ** 2 + distance ** 2)
    modulus = math.sqrt(parameter)
    return MU_0 * radius * 1e-6 * ((2 / modulus - modulus) * ellipk(parameter)
                                   - 2 / modulus * ellipe(parameter))


# --------------------------------------------------------------------------
# Self and mutual terms
# --------------------------------------------------------------------------

def test_bar_self_inductance_is_the_grover_hand_value():
    # 1000 x 10 x 3 um: 2e-7 H/m * 1 mm * (ln(2000 / 13) + 0.5 + 0.2235 * 13 / 1000)
    # = 2e-10 H * (5.035953 + 0.5 + 0.002906) = 1.10777 nH
    assert magnetics.length(bar(1000.0)) == 1000.0
    assert_held(magnetics.self_inductance(bar(1000.0)), 1.10777e-9, BAR_TOLERANCE)


def test_bar_split_in_two_keeps_its_inductance():
    halves = [bar(500.0), bar(500.0, x=500.0)]
    assert_held(magnetics.inductance(halves), magnetics.self_inductance(bar(1000.0)),
                SPLIT_TOLERANCE)


def test_mutual_sign_follows_the_currents():
    forward = magnetics.mutual_inductance(bar(100.0), bar(100.0, y=20.0))
    backward = magnetics.mutual_inductance(
        bar(100.0), Segment((100.0, 20.0, TOP_METAL2_Z), (0.0, 20.0, TOP_METAL2_Z),
                            10.0, 3.0, "TopMetal2"))
    across = magnetics.mutual_inductance(
        bar(100.0), Segment((150.0, 0.0, TOP_METAL2_Z), (150.0, 100.0, TOP_METAL2_Z),
                            10.0, 3.0, "TopMetal2"))
    assert forward > 0
    assert backward == pytest.approx(-forward, rel=1e-12)
    assert across == 0.0


@pytest.mark.parametrize("sides, outer, width, turns", [
    (4, 200.0, 8.0, 4),
    (8, 250.0, 10.0, 3),
])
def test_spiral_meets_the_current_sheet_expression(sides, outer, width, turns):
    winding = chain(spiral(sides, outer, width, 2.0, turns), width)
    hand = mohan(sides, outer, width, 2.0, turns)
    assert 2e-9 < hand < 6e-9
    assert_held(magnetics.inductance(winding), hand, SHEET_TOLERANCE)


def test_stacked_octagons_meet_maxwell_and_flip_with_direction():
    # scipy's complete elliptic integrals take the parameter m = k squared.
    assert ellipk(0.5) == pytest.approx(1.854075, rel=1e-6)
    assert ellipe(0.5) == pytest.approx(1.350644, rel=1e-6)

    radius, distance = 100.0, 50.0
    apothem = radius * math.sqrt(math.pi / (8 * math.tan(math.pi / 8)))
    assert octagon_area(apothem) == pytest.approx(math.pi * radius ** 2)
    lower = octagon(apothem)
    upper = octagon(apothem, (0.0, 0.0, distance))
    hand = maxwell(radius, distance)
    assert_held(magnetics.mutual(lower, upper), hand, LOOP_TOLERANCE)
    assert_held(-magnetics.mutual(lower, reversed_winding(upper)), hand, LOOP_TOLERANCE)


def test_distant_coils_meet_the_dipole_field():
    apothem, distance = 10.0, 1000.0
    area = octagon_area(apothem) * 1e-12
    cube = (distance * 1e-6) ** 3
    coil = octagon(apothem)

    coaxial = magnetics.mutual(coil, octagon(apothem, (0.0, 0.0, distance)))
    assert_held(coaxial, MU_0 * area ** 2 / (2 * math.pi * cube), DIPOLE_TOLERANCE)

    # Side by side in one plane the flux returns through the other coil.
    beside = magnetics.mutual(coil, octagon(apothem, (distance, 0.0, 0.0)))
    assert_held(beside, -MU_0 * area ** 2 / (4 * math.pi * cube), DIPOLE_TOLERANCE)


# --------------------------------------------------------------------------
# Transformer
# --------------------------------------------------------------------------

def test_reversed_secondary_flips_k_only():
    primary, secondary = transformer()
    l1, l2, k = magnetics.coupling(primary, secondary)
    l1_reversed, l2_reversed, k_reversed = magnetics.coupling(primary,
                                                              reversed_winding(secondary))
    assert 0.5 < k < 1.0
    assert k_reversed == pytest.approx(-k, rel=1e-9)
    assert l1_reversed == pytest.approx(l1, rel=1e-12)
    assert l2_reversed == pytest.approx(l2, rel=1e-9)
    assert magnetics.inductance(reversed_winding(primary)) == pytest.approx(l1, rel=1e-9)


def test_model_of_a_transformer_and_of_a_spiral():
    primary, secondary = transformer()
    assert len(primary) + len(secondary) >= 30
    found = magnetics.model(primary, secondary)

    l1, l2, k = magnetics.coupling(primary, secondary)
    assert (found.l1, found.l2, found.k) == pytest.approx((l1, l2, k))
    assert found.r1 == pytest.approx(magnetics.resistance(primary, 2.44e9))
    assert found.r2 == pytest.approx(magnetics.resistance(secondary, 2.44e9))
    assert found.tcr1 == pytest.approx(3800e-6)
    assert found.tcr2 == pytest.approx(3700e-6)

    alone = magnetics.model(primary)
    assert alone.l1 == pytest.approx(l1)
    assert (alone.l2, alone.k, alone.r2, alone.tcr2) == (None, None, None, None)


# --------------------------------------------------------------------------
# Resistance
# --------------------------------------------------------------------------

def test_skin_factor_is_one_at_dc_and_the_hand_value_at_2g44():
    winding = [bar(1000.0)]
    sheet = tech.stack().conductors["TopMetal2"].sheet_resistance
    direct = magnetics.resistance(winding, 0.0)
    assert direct == pytest.approx(sheet * 1000.0 / 10.0, rel=1e-12)

    # rho = 0.011 ohm * 3 um, delta = sqrt(rho / (pi f mu0)) = 1.851 um,
    # t / delta = 1.621 and the factor is 1.621 / (1 - exp(-1.621)) = 2.020.
    assert sheet == 0.011
    assert_held(magnetics.resistance(winding, 2.44e9) / direct, 2.020, FACTOR_TOLERANCE)


def test_resistance_rises_with_the_metal_coefficients():
    top = [bar(1000.0)]
    assert_held(magnetics.resistance(top, 0.0, 85.0) / magnetics.resistance(top, 0.0),
                1 + 3800e-6 * 58, FACTOR_TOLERANCE)

    mixed = [bar(400.0), Segment((400.0, 0.0, TOP_METAL1_Z), (400.0, 300.0, TOP_METAL1_Z),
                                 10.0, 2.0, "TopMetal1")]
    coefficient = magnetics.temperature_coefficient(mixed, 2.44e9)
    assert 3700e-6 < coefficient < 3800e-6
    for temperature in (-40.0, 85.0, 125.0):
        assert magnetics.resistance(mixed, 2.44e9, temperature) == pytest.approx(
            magnetics.resistance(mixed, 2.44e9) * (1 + coefficient * (temperature - 27.0)),
            rel=1e-12)


# --------------------------------------------------------------------------
# Capacitance
# --------------------------------------------------------------------------

def square(side, x=0.0, y=0.0):
    return db.Region(db.Box(round(x / DBU), round(y / DBU),
                            round((x + side) / DBU), round((y + side) / DBU)))


def strip(length, width, across=False):
    if across:
        return db.Region(db.Box(0, round(-length / 2 / DBU), round(width / DBU),
                                round(length / 2 / DBU)))
    return db.Region(db.Box(round(-length / 2 / DBU), 0, round(length / 2 / DBU),
                            round(width / DBU)))


def plate_and_fringe(capacitance, side):
    """Plate and edge terms of a drawing of one size, from it and its double."""
    small, large = capacitance(side), capacitance(2 * side)
    plate = (large - 2 * small) / 2
    return plate, small - plate


def test_substrate_capacitance_of_a_top_metal2_plate():
    stack = tech.stack()
    height = stack.conductors["TopMetal2"].height
    reciprocal = sum(layer.thickness / layer.permittivity for layer in stack.dielectrics
                     if layer.height + layer.thickness <= height + 1e-9)
    per_area = EPSILON_0 / reciprocal

    def capacitance(side):
        return magnetics.substrate_capacitance(square(side), "TopMetal2", DBU)

    plate, fringe = plate_and_fringe(capacitance, 1000.0)
    assert_held(plate, per_area * 1000.0 ** 2, PLATE_TOLERANCE)
    assert fringe > 0
    assert_held(capacitance(2000.0), per_area * 2000.0 ** 2, TOTAL_TOLERANCE)


def test_overlap_capacitance_of_crossing_top_metals():
    # oxTopMetal1 (er 4.1) fills TopMetal1's top face at 8.83 um up to TopMetal2 at 11.63 um.
    per_area = EPSILON_0 * 4.1 / (11.63 - 8.83)

    def capacitance(side):
        return magnetics.overlap_capacitance(strip(4 * side, side), "TopMetal1",
                                             strip(4 * side, side, across=True), "TopMetal2",
                                             DBU)

    plate, fringe = plate_and_fringe(capacitance, 250.0)
    assert_held(plate, per_area * 250.0 ** 2, PLATE_TOLERANCE)
    assert fringe > 0
    assert_held(capacitance(500.0), per_area * 500.0 ** 2, TOTAL_TOLERANCE)
    assert magnetics.overlap_capacitance(square(100.0), "TopMetal1", square(100.0, 200.0),
                                         "TopMetal2", DBU) == 0.0


def test_overlap_capacitance_refuses_swapped_layers_and_unknown_names():
    with pytest.raises(ValueError, match="does not lie above"):
        magnetics.overlap_capacitance(square(10.0), "TopMetal2", square(10.0), "TopMetal1")
    with pytest.raises(ValueError, match="does not lie above"):
        magnetics.overlap_capacitance(square(10.0), "TopMetal1", square(10.0), "TopMetal1")
    with pytest.raises(ValueError, match="not a kit metal"):
        magnetics.substrate_capacitance(square(10.0), "nokit")
    with pytest.raises(ValueError, match="not a klayout.db.Region"):
        magnetics.substrate_capacitance([(0, 0), (10, 10)], "TopMetal2")
    with pytest.raises(ValueError, match="database unit"):
        magnetics.substrate_capacitance(square(10.0), "TopMetal2", 0.0)


# --------------------------------------------------------------------------
# Refused input
# --------------------------------------------------------------------------

def test_tiny_segment_is_accepted():
    segment = Segment((0.0, 0.0, 0.0), (1e-3, 0.0, 0.0), 1e-3, 1e-3, "TopMetal2")
    assert magnetics.length(segment) == pytest.approx(1e-3)
    assert magnetics.self_inductance(segment) > 0


@pytest.mark.parametrize("segment, message", [
    (Segment((1.0, 2.0, 3.0), (1.0, 2.0, 3.0), 10.0, 3.0, "TopMetal2"), "zero length"),
    (Segment((0.0, 0.0, 0.0), (10.0, 0.0, 0.0), 0.0, 3.0, "TopMetal2"), "width"),
    (Segment((0.0, 0.0, 0.0), (10.0, 0.0, 0.0), -1.0, 3.0, "TopMetal2"), "width"),
    (Segment((0.0, 0.0, 0.0), (10.0, 0.0, 0.0), 10.0, 0.0, "TopMetal2"), "thickness"),
    (Segment((0.0, 0.0, 0.0), (10.0, math.nan, 0.0), 10.0, 3.0, "TopMetal2"), "non-finite"),
    (Segment((0.0, 0.0, -math.inf), (10.0, 0.0, 0.0), 10.0, 3.0, "TopMetal2"), "non-finite"),
    (Segment((0.0, 0.0), (10.0, 0.0), 10.0, 3.0, "TopMetal2"), "not an"),
])
def test_garbled_segment_fails(segment, message):
    with pytest.raises(ValueError, match=message):
        magnetics.length(segment)
    with pytest.raises(ValueError, match=message):
        magnetics.inductance([bar(100.0), segment])


def test_empty_winding_fails():
    with pytest.raises(ValueError, match="empty"):
        magnetics.inductance([])
    with pytest.raises(ValueError, match="empty"):
        magnetics.mutual([bar(100.0)], [])
    with pytest.raises(ValueError, match="empty"):
        magnetics.resistance([], 2.44e9)


def test_overlapping_segments_fail():
    with pytest.raises(ValueError, match="overlap"):
        magnetics.inductance([bar(100.0), bar(100.0, x=50.0)])


def test_resistance_refuses_unknown_metal_thickness_and_frequency():
    with pytest.raises(ValueError, match="not a kit metal"):
        magnetics.resistance([bar(100.0, layer="nokit")], 0.0)
    with pytest.raises(ValueError, match="differs from the kit"):
        magnetics.resistance([bar(100.0, thickness=2.0)], 0.0)
    with pytest.raises(ValueError, match="frequency"):
        magnetics.resistance([bar(100.0)], -1.0)
    with pytest.raises(ValueError, match="temperature"):
        magnetics.resistance([bar(100.0)], 0.0, math.nan)


def test_emitter_lead_of_the_second_review():
    """The second review put a 100 um by 10 um emitter lead at about 0.065 nH."""
    lead = magnetics.Segment((0.0, 0.0, 13.13), (100.0, 0.0, 13.13), 10.0, 3.0, "TopMetal2")
    assert_held(magnetics.self_inductance(lead), 0.065e-9, 0.01)
