# ==========================================================================
# test_passive_arrays.py  rppd and cap_cmim array generators
# ==========================================================================
import klayout.db as db
import pytest

from brila import pcell, tech
from brila.build import CATALOGUE
from brila.cells import cmim_array, rppd_array
from brila.rules import check

ARRAYS = [name for name in CATALOGUE if name.startswith(("rppd_array", "cmim_array"))]
LABELS = {"rppd": {"A1": "B2", "A2": "B1"}, "cmim": {"TA": "TB", "BA": "BB"}}


def _built(name):
    generator, parameters = CATALOGUE[name]
    return generator(**parameters)


def _devices(built):
    return [line.split() for line in built.netlist if line.startswith("X")]


def _labels(built):
    """Port name to the point of its text, over every metal's text layer."""
    found = {}
    for metal in tech.METALS:
        index = built.layout.find_layer(*tech.layer(f"{metal}.text"))
        if index is None:
            continue
        for shape in built.cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = db.Point() + shape.text.trans.disp
    return found


@pytest.fixture
def no_drawing(monkeypatch):
    """Fail the test if a generator starts drawing before it validates."""
    def refuse():
        raise AssertionError("drawing started before validation")
    monkeypatch.setattr(pcell, "new_layout", refuse)


# --------------------------------------------------------------------------
# Netlists
# --------------------------------------------------------------------------

def test_parallel_halves_share_their_ends():
    built = rppd_array.build(10, 2.0, 5.4, "parallel")
    devices = _devices(built)
    halves = {"A": [], "B": [], "D": []}
    for device in devices:
        halves[device[0][1]].append(device)
    assert all(sorted(device[1:3]) == ["A1", "A2"] for device in halves["A"])
    assert all(sorted(device[1:3]) == ["B1", "B2"] for device in halves["B"])
    assert len(halves["A"]) == len(halves["B"]) == 10
    assert all(device[1:4] == ["SUB"] * 3 for device in halves["D"])
    assert len(halves["D"]) == 2
    assert all(device[4:] == ["rppd", "w=2u", "l=5.4u"] for device in devices)


@pytest.mark.parametrize("units", [2, 3, 4, 5])
def test_series_half_is_one_chain_from_end_to_end(units):
    built = rppd_array.build(units, 1.0, 7.47, "series")
    for letter, ends in (("A", ("A1", "A2")), ("B", ("B1", "B2"))):
        links = [device[1:3] for device in _devices(built) if device[0][1] == letter]
        assert len(links) == units
        degree = {}
        for first, second in links:
            degree[first] = degree.get(first, 0) + 1
            degree[second] = degree.get(second, 0) + 1
        assert {node for node, count in degree.items() if count == 1} == set(ends)
        assert all(count == 2 for node, count in degree.items() if node not in ends)
        assert len(degree) == units + 1


def test_cmim_core_and_ring_counts():
    built = cmim_array.build(8, 6.0)
    devices = _devices(built)
    plates = [tuple(device[1:3]) for device in devices]
    assert plates.count(("TA", "BA")) == plates.count(("TB", "BB")) == 8
    assert plates.count(("SUB", "SUB")) == 2 * 8 + 8
    assert len(devices) == 4 * (8 + 2)
    assert all(device[3:] == ["cap_cmim", "w=6u", "l=6u"] for device in devices)


# --------------------------------------------------------------------------
# Point symmetry of the drawn halves
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ARRAYS)
def test_turned_layout_maps_each_half_onto_the_other(name):
    built = _built(name)
    layout, cell = built.layout, built.cell
    centre = cell.bbox().center()
    turn = db.Trans(2, False, db.Vector(2 * centre.x, 2 * centre.y))
    sub_pin = layout.find_layer(*tech.layer("Metal1.pin"))
    checked = 0
    for index in layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty() or index == sub_pin:
            continue
        assert (region ^ region.transformed(turn)).is_empty(), layout.get_info(index)
        checked += 1
    assert checked >= 8

    labels = _labels(built)
    for first, second in LABELS[name.split("_")[0]].items():
        assert turn * labels[first] == labels[second]


def test_narrowed_track_breaks_the_symmetry():
    built = rppd_array.build(2, 1.0, 7.47, "parallel")
    layout, cell = built.layout, built.cell
    metal2 = layout.find_layer(*tech.layer("Metal2"))
    pin = db.Region(cell.shapes(layout.find_layer(*tech.layer("Metal2.pin"))))
    track = next(shape for shape in cell.shapes(metal2).each()
                 if db.Region(shape.polygon).interacting(pin).count())
    box = track.box
    track.box = db.Box(box.left, box.bottom, box.right, box.top - 500)
    centre = cell.bbox().center()
    turn = db.Trans(2, False, db.Vector(2 * centre.x, 2 * centre.y))
    region = db.Region(cell.begin_shapes_rec(metal2)).merged()
    assert not (region ^ region.transformed(turn)).is_empty()


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("units", [0, 17, 2.0, "4", True])
def test_rppd_refuses_units(units, no_drawing):
    with pytest.raises(ValueError, match=r"units must be"):
        rppd_array.build(units, 1.0, 7.47)


def test_series_needs_two_units(no_drawing):
    with pytest.raises(ValueError, match=r"units must be from 2 to 16"):
        rppd_array.build(1, 1.0, 7.47, "series")


@pytest.mark.parametrize("width", [0.495, 10.005, "1u", None])
def test_rppd_refuses_width(width, no_drawing):
    with pytest.raises(ValueError, match=r"width must be"):
        rppd_array.build(2, width, 7.47)


@pytest.mark.parametrize("length", [0.495, 100.005])
def test_rppd_refuses_length(length, no_drawing):
    with pytest.raises(ValueError, match=r"length must be from 0.5 to 100.0 um"):
        rppd_array.build(2, 1.0, length)


def test_rppd_refuses_size_off_the_grid(no_drawing):
    with pytest.raises(ValueError, match=r"width 1.0025 um is off the 0.005 um grid"):
        rppd_array.build(2, 1.0025, 7.47)


def test_rppd_refuses_unknown_connection(no_drawing):
    with pytest.raises(ValueError, match=r"connection must be one of parallel, series"):
        rppd_array.build(2, 1.0, 7.47, "ladder")


@pytest.mark.parametrize("units", [6, 10])
def test_cmim_refuses_counts_that_do_not_turn_into_themselves(units, no_drawing):
    with pytest.raises(ValueError, match=r"units must be a multiple of 4"):
        cmim_array.build(units, 10.0)


@pytest.mark.parametrize("units", [0, 2, 20, 4.0])
def test_cmim_refuses_units_out_of_range(units, no_drawing):
    with pytest.raises(ValueError, match=r"units must be"):
        cmim_array.build(units, 10.0)


@pytest.mark.parametrize("side", [5.995, 30.005])
def test_cmim_refuses_side_just_past_each_limit(side, no_drawing):
    with pytest.raises(ValueError, match=r"side must be from 6.0 to 30.0 um"):
        cmim_array.build(4, side)


def test_cmim_refuses_side_off_the_grid_or_as_text(no_drawing):
    with pytest.raises(ValueError, match=r"side 10.0025 um is off the 0.005 um grid"):
        cmim_array.build(4, 10.0025)
    with pytest.raises(ValueError, match=r"side must be a number"):
        cmim_array.build(4, "10u")


def test_limits_themselves_are_accepted():
    assert rppd_array.build(16, 0.5, 0.5).name == "rppd_array_p16_w0p5_l0p5"
    assert rppd_array.build(2, 10.0, 100.0, "series").name == "rppd_array_s2_w10_l100"
    assert cmim_array.build(4, 6.0).name == "cmim_array_n4_w6"
    assert cmim_array.build(16, 30.0).name == "cmim_array_n16_w30"


# --------------------------------------------------------------------------
# Dummies of the drawn arrays
# --------------------------------------------------------------------------

def _counts(built, path):
    built.layout.write(str(path))
    result = check(path, built.name)
    return result.missing_rings, result.missing_dummies


def _instances(built):
    return sorted(built.cell.each_inst(), key=lambda item: (item.bbox().center().y,
                                                            item.bbox().center().x))


@pytest.mark.parametrize("name", ARRAYS)
def test_drawn_array_has_its_ring_and_dummies(name, tmp_path):
    assert _counts(_built(name), tmp_path / f"{name}.gds") == (0, 0)


@pytest.mark.parametrize("end", [0, -1])
def test_rppd_row_without_an_end_dummy(end, tmp_path):
    built = _built("rppd_array_s4_w1_l7p47")
    _instances(built)[end].delete()
    assert _counts(built, tmp_path / "removed.gds") == (0, 1)


def test_rppd_dummy_with_its_ties_cut(tmp_path):
    built = _built("rppd_array_p10_w2_l5p4")
    layout, cell = built.layout, built.cell
    right = _instances(built)[-1].bbox()
    metal1 = layout.find_layer(*tech.layer("Metal1"))
    ties = [shape for shape in cell.shapes(metal1).each()
            if shape.bbox().left >= right.left and shape.bbox().right > right.right]
    assert len(ties) == 2
    for shape in ties:
        cell.shapes(metal1).erase(shape)
    assert _counts(built, tmp_path / "cut.gds") == (0, 1)


def test_cmim_ring_without_one_edge_dummy(tmp_path):
    built = _built("cmim_array_n8_w6")
    bottom = [item for item in _instances(built)
              if item.bbox().center().y == _instances(built)[0].bbox().center().y]
    bottom[len(bottom) // 2].delete()
    assert _counts(built, tmp_path / "removed.gds") == (0, 1)


def test_cmim_array_without_its_ring(tmp_path):
    built = _built("cmim_array_n4_w10")
    layout, cell = built.layout, built.cell
    activ = layout.find_layer(*tech.layer("Activ"))
    cell.shapes(activ).clear()
    assert _counts(built, tmp_path / "open.gds")[0] == 1
