# ==========================================================================
# test_hv_mirror.py  sg13_hv mirror generator and its netlist
# ==========================================================================
import klayout.db as db
import pytest

from brila import route, tech
from brila.cells import guard_ring, hv_mirror


def _devices(built):
    return [line.split() for line in built.netlist if line.startswith("X")]


def _region(built, name):
    index = built.layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(built.cell.begin_shapes_rec(index)).merged()


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kind, body", [("nmos", "SUB"), ("pmos", "WELL")])
def test_one_to_one_has_four_units_a_side_and_shorted_dummies(kind, body):
    built = hv_mirror.build(kind, 1)
    assert built.ports == ["IN", "OUT", "S", body]
    devices = _devices(built)
    model = f"sg13_hv_{kind}"
    assert all(device[5] == model for device in devices)
    assert sum(device[1:4] == ["IN", "IN", "S"] for device in devices) == 4
    assert sum(device[1:4] == ["OUT", "IN", "S"] for device in devices) == 4
    dummies = [device for device in devices if device[1] == body]
    assert len(dummies) == 4
    assert all(device[1:5] == [body] * 4 for device in dummies)
    assert all(device[6:] == ["w=6u", "l=2u", "ng=2"] for device in devices)


def test_one_to_four_has_two_input_units_and_eight_output_units():
    devices = _devices(hv_mirror.build("nmos", 4))
    assert sum(device[1] == "IN" for device in devices) == 2
    assert sum(device[1] == "OUT" for device in devices) == 8


def test_names():
    assert hv_mirror.name("nmos", 1) == "hv_nmirror_1to1"
    assert hv_mirror.name("pmos", 4) == "hv_pmirror_1to4"
    assert hv_mirror.name("nmos", 4, units=4, width=4.0, length=1.5) \
        == "hv_nmirror_1to4_u4_w4_l1p5"


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def test_pmos_units_and_ntap_ring_share_one_well():
    built = hv_mirror.build("pmos", 1)
    well = _region(built, "NWell")
    assert well.count() == 1
    assert (_region(built, "Activ") - well).is_empty()
    assert _region(built, "pSD").overlapping(_region(built, "Activ")).count() > 0


def test_nmos_mirror_has_no_well():
    assert _region(hv_mirror.build("nmos", 1), "NWell").is_empty()


def test_one_gate_oxide_covers_every_unit():
    built = hv_mirror.build("nmos", 4)
    oxide = _region(built, "ThickGateOx")
    assert oxide.count() == 1
    gates = _region(built, "GatPoly") & _region(built, "Activ")
    assert (gates - oxide).is_empty()


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("settings, words", [
    ({"kind": "nokit", "factor": 1}, "kind must be"),
    ({"kind": "nmos", "factor": 0}, "factor must be"),
    ({"kind": "nmos", "factor": 9}, "factor must be"),
    ({"kind": "nmos", "factor": 4, "units": 3}, "no common-centroid pattern"),
    ({"kind": "nmos", "factor": 1, "width": 0.9}, "width must be"),
    ({"kind": "nmos", "factor": 1, "length": 0.45}, "length must be"),
    ({"kind": "pmos", "factor": 1, "width": 6.005}, "grid"),
    ({"kind": "pmos", "factor": 1, "length": "2u"}, "number of um"),
])
def test_bad_parameters_are_refused_before_drawing(settings, words):
    with pytest.raises(ValueError, match=words):
        hv_mirror.build(**settings)


def test_ntap_ring_refuses_an_opening():
    built = hv_mirror.build("nmos", 1)
    drawing = route.Drawing(built.layout, built.cell)
    with pytest.raises(ValueError, match="closed"):
        guard_ring.draw(drawing, db.DBox(0, 0, 40, 30), opening=2.0, kind="ntap")
    with pytest.raises(ValueError, match="kind must be"):
        guard_ring.draw(drawing, db.DBox(0, 0, 40, 30), kind="nokit")
