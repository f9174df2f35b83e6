# ==========================================================================
# test_generators.py  cell generators, their netlists and bad input
# ==========================================================================
import re

import klayout.db as db
import pytest

from brila import pcell, tech
from brila.build import CATALOGUE
from brila.cells import guard_ring, npn_array, npn_pair


def _units(built):
    """Drawn device units and inductor markers, one netlist line each."""
    units = [instance for instance in built.cell.each_inst()
             if instance.cell.name.startswith(("npn13G2", "nmosHV", "pmosHV", "rppd", "cmim"))]
    marker = built.layout.find_layer(*tech.layer("IND"))
    if marker is not None:
        units += list(built.cell.shapes(marker).each())
    return units


def _labels(built):
    texts = set()
    for name in tech.layer_table():
        if name.endswith(".text"):
            index = built.layout.find_layer(*tech.layer(name))
            if index is not None:
                texts |= {shape.text_string for shape in built.cell.shapes(index).each()
                          if shape.is_text()}
    return texts


# --------------------------------------------------------------------------
# Layout against netlist
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(CATALOGUE))
def test_netlist_lists_every_drawn_unit_and_port(name):
    generator, parameters = CATALOGUE[name]
    built = generator(**parameters)
    lines = built.spice().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == len(_units(built))
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[2:] == built.ports
    inner = {net for line in devices for net in line.split()[1:] if "=" not in net}
    labels = _labels(built)
    assert set(built.ports) <= labels
    assert labels - set(built.ports) <= inner


def test_pair_has_units_a_side_and_shorted_dummies():
    built = npn_pair.build(8)
    devices = [line.split() for line in built.netlist if line.startswith("X")]
    sides = [device for device in devices if device[1] in ("CA", "CB")]
    assert sum(device[1] == "CA" for device in sides) == 8
    assert sum(device[1] == "CB" for device in sides) == 8
    dummies = [device for device in devices if device[1] == "SUB"]
    assert len(dummies) == 4
    assert all(device[1:5] == ["SUB"] * 4 for device in dummies)


def test_array_units_share_all_terminals():
    built = npn_array.build(4, 10)
    devices = [line.split() for line in built.netlist if line.startswith("X")]
    active = [device for device in devices if device[1] != "SUB"]
    assert len(active) == 4
    assert all(device[1:5] == ["C", "B", "E", "SUB"] and device[-1] == "Nx=10"
               for device in active)


def test_no_multiplier_on_any_instance():
    for generator, parameters in CATALOGUE.values():
        text = generator(**parameters).spice()
        assert not re.search(r"\bm\s*=", text)


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.fixture
def no_drawing(monkeypatch):
    """Fail the test if a generator starts drawing before it validates."""
    def refuse():
        raise AssertionError("drawing started before validation")
    monkeypatch.setattr(pcell, "new_layout", refuse)


@pytest.mark.parametrize("nx", [0, 11, 2.5, "4", True])
def test_pair_refuses_nx(nx, no_drawing):
    with pytest.raises(ValueError, match=r"nx must be .*1 to 10"):
        npn_pair.build(2, nx=nx)


@pytest.mark.parametrize("units", [0, -3, 1.5, "8", None])
def test_pair_refuses_units(units, no_drawing):
    with pytest.raises(ValueError, match=r"units must be .*1 or more"):
        npn_pair.build(units)


@pytest.mark.parametrize("nx", [0, 11])
def test_array_refuses_nx(nx, no_drawing):
    with pytest.raises(ValueError, match=r"nx must be from 1 to 10"):
        npn_array.build(4, nx)


@pytest.mark.parametrize("units", [0, 2.0])
def test_array_refuses_units(units, no_drawing):
    with pytest.raises(ValueError, match=r"units must be"):
        npn_array.build(units, 10)


def test_array_refuses_rows(no_drawing):
    with pytest.raises(ValueError, match=r"rows must be from 1 to 2"):
        npn_array.build(6, 10, rows=3)
    with pytest.raises(ValueError, match=r"rows must divide units"):
        npn_array.build(3, 10, rows=2)


def test_ring_box_just_under_the_kit_minimum(no_drawing):
    smallest = guard_ring.minimum_inner()
    with pytest.raises(ValueError, match=rf"inner_width must be at least {smallest}"):
        guard_ring.build(smallest - tech.grid(), 10)
    with pytest.raises(ValueError, match=rf"inner_height must be at least {smallest}"):
        guard_ring.build(10, smallest - tech.grid())


def test_ring_width_just_under_one_contact(no_drawing):
    with pytest.raises(ValueError, match=r"width must be at least 0.30"):
        guard_ring.build(10, 10, width=guard_ring.minimum_width() - tech.grid())


def test_ring_refuses_text_size(no_drawing):
    with pytest.raises(ValueError, match=r"inner_width must be a number"):
        guard_ring.build("10", 10)


def test_limits_themselves_are_accepted():
    smallest = guard_ring.minimum_inner()
    built = guard_ring.build(smallest, smallest, width=guard_ring.minimum_width())
    assert built.cell.bbox().width() > 0
    assert npn_pair.build(1, nx=10).name == "npn_pair_n1_nx10"
    assert npn_array.build(1, 1).name == "npn_array_m1_nx1"


def test_ring_is_closed_in_activ_and_metal1():
    built = guard_ring.build(20, 10)
    for layer in ("Activ", "Metal1"):
        region = db.Region(built.cell.begin_shapes_rec(
            built.layout.find_layer(*tech.layer(layer)))).merged()
        assert region.count() == 1
        assert next(region.each()).holes() == 1
