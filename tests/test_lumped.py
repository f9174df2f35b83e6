# ==========================================================================
# test_lumped.py  winding capacitors shared out by position and energy
# ==========================================================================
import klayout.db as db
import pytest

from brila import lumped, magnetics, tech
from tolerance import assert_held

TOP_METAL2 = tech.stack().conductors["TopMetal2"]
TOP_METAL1 = tech.stack().conductors["TopMetal1"]


def bar(x0, y0, x1, y1, width=10.0, conductor=TOP_METAL2):
    z = conductor.height + conductor.thickness / 2
    return magnetics.Segment((x0, y0, z), (x1, y1, z), width, conductor.thickness,
                             conductor.name)


def region(segment):
    found = db.Region()
    found.insert(lumped.outline(segment).to_itype(0.001))
    return found


# --------------------------------------------------------------------------
# Sharing rule
# --------------------------------------------------------------------------

def test_energy_rule_on_a_worked_case():
    """A 1 F capacitor from a quarter of the primary to three quarters of the
    secondary. Weights less weights: LA 0.75, LC -0.5, LB -0.25, and each
    branch is -C g_i g_j."""
    lumping = lumped.Lumping("inductor3")
    lumping.add(("primary", 0.25), ("secondary", 0.75), 1.0)
    assert lumping.signed[("LA", "LB")] == pytest.approx(0.1875)
    assert lumping.signed[("LA", "LC")] == pytest.approx(0.375)
    assert lumping.signed[("LB", "LC")] == pytest.approx(-0.125)
    assert ("LB", "LC") not in lumping.farads


def test_energy_rule_does_not_depend_on_the_order():
    first = lumped.Lumping("inductor3")
    first.add(("primary", 0.25), ("secondary", 0.75), 1.0)
    second = lumped.Lumping("inductor3")
    second.add(("secondary", 0.75), ("primary", 0.25), 1.0)
    assert first.signed == pytest.approx(second.signed)


def test_substrate_share_follows_the_position():
    lumping = lumped.Lumping("inductor2")
    lumping.add(("primary", 0.2), None, 1.0)
    assert lumping.farads[("LA", "SUB")] == pytest.approx(0.8)
    assert lumping.farads[("LB", "SUB")] == pytest.approx(0.2)


# --------------------------------------------------------------------------
# Capacitance of simple windings
# --------------------------------------------------------------------------

def test_lone_bar_splits_its_substrate_capacitance_in_half():
    segment = bar(0, 0, 200, 0)
    found = lumped.capacitances("inductor2", {"primary": [segment]})
    whole = magnetics.substrate_capacitance(region(segment), "TopMetal2")
    assert_held(found[("LA", "SUB")], whole / 2, 0.01)
    assert_held(found[("LB", "SUB")], whole / 2, 0.01)


def test_neighbouring_turn_takes_the_fringe_of_the_facing_side():
    near = lumped.capacitances("inductor2", {"primary": [bar(0, 0, 200, 0), bar(200, 0, 200, 12),
                                                         bar(200, 12, 0, 12)]})
    far = lumped.capacitances("inductor2", {"primary": [bar(0, 0, 200, 0), bar(200, 0, 200, 60),
                                                        bar(200, 60, 0, 60)]})
    substrate = [("LA", "SUB"), ("LB", "SUB")]
    assert sum(near[key] for key in substrate) < sum(far[key] for key in substrate)


def test_sidewall_of_parallel_bars_against_the_hand_value():
    """Two 10 um bars 2 um apart over 200 um, on one winding from end to end:
    eps0 er t L / gap, shared by (b - a) squared between LA and LB."""
    first, second = bar(0, 0, 200, 0), bar(200, 12, 0, 12)
    piece_a, piece_b = lumped.pieces({"primary": [first, second]})
    coupling, _ = lumped._sidewall(piece_a, piece_b)
    permittivity = tech.DielectricStack().permittivity_at(TOP_METAL2.height + 1.5)
    hand = tech.EPSILON_0 * permittivity * TOP_METAL2.thickness * 200 / 2
    assert_held(coupling, hand, 0.01)


def test_overlap_of_stacked_windings_reaches_the_ports():
    primary = [bar(0, 0, 200, 0, conductor=TOP_METAL1)]
    secondary = [bar(0, 0, 200, 0)]
    found = lumped.capacitances("inductor3", {"primary": primary, "secondary": secondary})
    overlap = magnetics.overlap_capacitance(region(primary[0]), "TopMetal1",
                                            region(secondary[0]), "TopMetal2")
    # Both windings meet the overlap at their middles, so LA to LB takes a quarter.
    assert_held(found[("LA", "LB")], overlap / 4, 0.01)


# --------------------------------------------------------------------------
# Refusals
# --------------------------------------------------------------------------

def test_wrong_windings_or_kind_fail():
    segment = bar(0, 0, 200, 0)
    with pytest.raises(lumped.LumpedError, match="needs windings"):
        lumped.lump("inductor3", {"primary": [segment]})
    with pytest.raises(lumped.LumpedError, match="no lumped model"):
        lumped.lump("cap_cmim", {"primary": [segment]})
    with pytest.raises(ValueError):
        lumped.lump("inductor2", {"primary": []})
