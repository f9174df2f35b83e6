# ==========================================================================
# test_extract_passives.py  extracted rppd and cap_cmim units
# ==========================================================================
import klayout.db as db
import pytest

from brila import extract, tech
from cases import extract_passive_layouts as cases
from test_extract import elements, resistance_between
from test_extract_mos import device_lines, extracted, net_of, rewritten
from tolerance import assert_held

# Each strap meets its pad 0.07 um short of the head's Cont bar, and the
# spread into the bar adds about a quarter square to the strap's 20 or 30.
STRAP_TOLERANCE = 0.03

# The top and bottom nets meet only in the TopMetal1 over the Metal5 plate
# outside the MIM, which the plate term gives alone.
OVERLAP_TOLERANCE = 0.02

EPSILON_0 = 8.8541878128e-18    # F/um

RPPD_SIZES = [f"w={cases.RPPD_WIDTH:g}u", f"l={cases.RPPD_LENGTH:g}u"]
CMIM_SIZES = [f"w={cases.MIM_SIDE:g}u", f"l={cases.MIM_SIDE:g}u"]


# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

def between(capacitors, first, second):
    """Total capacitance between the nodes of two nets, "0" for ground."""
    return sum(float(words[3]) for words in capacitors
               if sorted(net_of(node) for node in words[1:3]) == sorted((first, second)))


def permittivity_at(height):
    return next(layer.permittivity for layer in tech.stack().dielectrics
                if layer.height <= height < layer.height + layer.thickness)


# --------------------------------------------------------------------------
# rppd
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rppd(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rppd")
    gds, schematic = cases.rppd_single(folder / "drawn")
    return gds, schematic, extracted(gds, schematic, folder)


def test_rppd_line_carries_the_call_nets_and_sizes(rppd):
    _, _, out = rppd
    lines = device_lines(out)
    assert list(lines) == ["XR1"]
    nodes, rest = lines["XR1"][:3], lines["XR1"][3:]
    assert [net_of(node) for node in nodes] == ["A", "B", "SUB"]
    assert nodes[2] == "SUB"
    assert rest == ["rppd", *RPPD_SIZES]


@pytest.mark.parametrize("pin, end, length", [("A", 0, cases.LOW_STRAP),
                                              ("B", 1, cases.HIGH_STRAP)])
def test_rppd_strap_resistance_is_sheet_resistance_times_squares(rppd, pin, end, length):
    _, _, out = rppd
    head = device_lines(out)["XR1"][end]
    assert net_of(head) == pin and head != pin
    strap = [words for words in elements(out)["R"]
             if {net_of(node) for node in words[1:3]} == {pin}]
    measured = resistance_between(strap, pin, head)

    sheet = tech.stack().conductors["Metal1"].sheet_resistance
    hand = sheet * length / cases.STRAP_WIDTH
    assert_held(measured, hand, STRAP_TOLERANCE)


def test_rppd_call_with_the_ends_reversed_takes_the_call_order(rppd, tmp_path):
    gds, schematic, _ = rppd
    swapped = rewritten(schematic, tmp_path / "swapped", "XR1 A B SUB", "XR1 B A SUB")
    nodes = device_lines(extracted(gds, swapped, tmp_path))["XR1"][:3]
    assert [net_of(node) for node in nodes] == ["B", "A", "SUB"]


@pytest.mark.parametrize("longer_first", [False, True])
def test_rppd_pair_names_each_unit_by_its_length(tmp_path, longer_first):
    gds, schematic = cases.rppd_pair(tmp_path / "drawn", longer_first)
    lines = device_lines(extracted(gds, schematic, tmp_path))
    assert sorted(lines) == ["XR1", "XR2"]
    assert lines["XR1"][3:] == ["rppd", *RPPD_SIZES]
    assert lines["XR2"][3:] == ["rppd", RPPD_SIZES[0], f"l={cases.RPPD_LONGER:g}u"]


@pytest.mark.parametrize("drawn, wrong", [("l=5.4u", "l=5.405u"), ("l=5.4u", "l=5.395u"),
                                          ("w=2u", "w=2.005u"), ("l=5.4u", "l=5.4u b=1")])
def test_rppd_size_off_the_drawn_unit_fails(rppd, tmp_path, drawn, wrong):
    gds, schematic, _ = rppd
    changed = rewritten(schematic, tmp_path / "wrong", drawn, wrong)
    with pytest.raises(extract.ExtractError) as raised:
        extracted(gds, changed, tmp_path)
    message = str(raised.value)
    assert "XR1" in message
    assert wrong in message and drawn in message


@pytest.mark.parametrize("length", ["5400n", "5.402u"])
def test_rppd_length_within_half_a_grid_step_passes(rppd, tmp_path, length):
    gds, schematic, _ = rppd
    same = rewritten(schematic, tmp_path / "same", "l=5.4u", f"l={length}")
    assert device_lines(extracted(gds, same, tmp_path))["XR1"][5] == "l=5.4u"


@pytest.mark.parametrize("drawn, garbled, message", [
    ("XR1 A B SUB", "XR1 A B", "schematic call XR1 has 2 nets, a rppd 3"),
    ("l=5.4u", "l=5.4u b=one", "schematic call XR1 has b=one"),
    ("l=5.4u", "l=5.4u b=-1", "schematic call XR1 has w=2u l=5.4u b=-1"),
])
def test_garbled_rppd_call_fails(rppd, tmp_path, drawn, garbled, message):
    gds, schematic, _ = rppd
    changed = rewritten(schematic, tmp_path / "garbled", drawn, garbled)
    with pytest.raises(extract.ExtractError, match=message):
        extracted(gds, changed, tmp_path)


def test_rppd_head_without_cont_fails(tmp_path):
    # The deck still finds the unit, with its lower end on a net of its own.
    gds, schematic = cases.rppd_single(tmp_path / "drawn", head_contact=False)
    with pytest.raises(extract.ExtractError, match="rppd at .* no Cont on the head of its rppd_1"):
        extracted(gds, schematic, tmp_path)


def test_rppd_without_a_substrate_tie_fails(tmp_path):
    gds, schematic = cases.rppd_single(tmp_path / "drawn", ring=False)
    with pytest.raises(extract.ExtractError, match=r"the deck's net \$\d+ reaches no metal"):
        extracted(gds, schematic, tmp_path)


def test_rppd_without_its_lower_head_fails(tmp_path):
    # The deck finds one port where it needs two and reports no unit.
    gds, schematic = cases.rppd_single(tmp_path / "drawn", head=False)
    with pytest.raises(extract.ExtractError, match="layout holds 0 rppd on SUB A B, "
                                                   "the schematic 1"):
        extracted(gds, schematic, tmp_path)


# --------------------------------------------------------------------------
# cap_cmim
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cmim(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmim")
    gds, schematic = cases.cmim_single(folder / "drawn")
    return gds, schematic, extracted(gds, schematic, folder)


def test_cmim_line_carries_the_call_nets_and_sizes(cmim):
    _, _, out = cmim
    lines = device_lines(out)
    assert list(lines) == ["XC1"]
    assert [net_of(node) for node in lines["XC1"][:2]] == ["T", "BOT"]
    assert lines["XC1"][2:] == ["cap_cmim", *CMIM_SIZES]


def test_cmim_wiring_between_the_plates_leaves_out_the_mim(cmim):
    _, _, out = cmim
    measured = between(elements(out)["C"], "T", "BOT")

    # TopMetal1 over Metal5 outside the MIM: the PCell's TopMetal1 rim around
    # the MIM, and the top strap up to the Metal5 plate's edge.
    plates = cases.cmim_boxes()
    mim, plate, cover = plates["MIM"], plates["Metal5"], plates["TopMetal1"]
    rim = cover.area() - mim.area()
    strap = cases.PLATE_STRAP * (plate.top - cover.top)

    # One oxide fills the gap from Metal5 up to TopMetal1.
    stack = tech.stack()
    low = stack.conductors["Metal5"].height + stack.conductors["Metal5"].thickness
    high = stack.conductors["TopMetal1"].height
    per_area = EPSILON_0 * permittivity_at((low + high) / 2) / (high - low)
    hand = per_area * (rim + strap)
    assert_held(measured, hand, OVERLAP_TOLERANCE)

    # The plate overlap alone is about 27 times the rest.
    assert per_area * mim.area() > 20 * measured


def test_cmim_bottom_plate_couples_to_the_substrate(cmim):
    _, _, out = cmim
    measured = between(elements(out)["C"], "BOT", "0")

    # er / h of a layered dielectric is the reciprocal of the sum of t / er below the plate.
    height = tech.stack().conductors["Metal5"].height
    reciprocal = sum(layer.thickness / layer.permittivity for layer in tech.stack().dielectrics
                     if layer.height + layer.thickness <= height + 1e-9)
    plates = cases.cmim_boxes()
    area = plates["Metal5"].area() + cases.PLATE_STRAP * cases.PLATE_LENGTH
    assert measured > EPSILON_0 * area / reciprocal


def test_cmim_call_with_the_plates_reversed_fails(cmim, tmp_path):
    gds, schematic, _ = cmim
    swapped = rewritten(schematic, tmp_path / "swapped", "XC1 T BOT", "XC1 BOT T")
    with pytest.raises(extract.ExtractError, match="layout holds 0 cap_cmim on BOT T, "
                                                   "the schematic 1"):
        extracted(gds, swapped, tmp_path)


@pytest.mark.parametrize("drawn, wrong", [("w=10u", "w=10.005u"), ("l=10u", "l=9.995u")])
def test_cmim_size_off_the_drawn_unit_fails(cmim, tmp_path, drawn, wrong):
    gds, schematic, _ = cmim
    changed = rewritten(schematic, tmp_path / "wrong", drawn, wrong)
    with pytest.raises(extract.ExtractError) as raised:
        extracted(gds, changed, tmp_path)
    message = str(raised.value)
    assert "XC1" in message
    assert wrong in message and drawn in message


def test_cmim_without_vmim_fails(tmp_path):
    # The deck still finds the unit, with its top plate on a net of its own.
    gds, schematic = cases.cmim_single(tmp_path / "drawn", vias=False)
    with pytest.raises(extract.ExtractError, match="cap_cmim at .* no Vmim for its mim_top"):
        extracted(gds, schematic, tmp_path)


def test_cmim_without_its_metal5_plate_fails(tmp_path):
    # The deck needs a bottom plate that covers the MIM and reports no unit.
    gds, schematic = cases.cmim_single(tmp_path / "drawn", bottom=False)
    with pytest.raises(extract.ExtractError, match="layout holds 0 cap_cmim on T BOT, "
                                                   "the schematic 1"):
        extracted(gds, schematic, tmp_path)


def test_cmim_with_a_slot_in_the_middle_of_its_top_plate_lands(tmp_path):
    gds, schematic = cases.cmim_single(tmp_path / "drawn", slot=True)
    lines = device_lines(extracted(gds, schematic, tmp_path))
    assert [net_of(node) for node in lines["XC1"][:2]] == ["T", "BOT"]


def test_large_cmim_lands_each_plate_as_one_port(tmp_path):
    gds, schematic = cases.cmim_single(tmp_path / "drawn", side=cases.LARGE_SIDE)
    layout = db.Layout()
    layout.read(str(gds))
    cuts = layout.layer(*tech.layer("Vmim"))
    assert db.Region(layout.top_cell().begin_shapes_rec(cuts)).count() > 1000

    out = extracted(gds, schematic, tmp_path)
    side = f"{cases.LARGE_SIDE:g}u"
    assert device_lines(out)["XC1"][2:] == ["cap_cmim", f"w={side}", f"l={side}"]
    # One strap between two ports on each net
    assert len(elements(out)["R"]) == 2


# --------------------------------------------------------------------------
# Dummies
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kind, model, sizes", [("rppd", "rppd", RPPD_SIZES),
                                                ("cmim", "cap_cmim", CMIM_SIZES)])
def test_dummy_sits_on_the_ring(tmp_path, kind, model, sizes):
    gds, schematic = cases.dummy(tmp_path / "drawn", kind)
    out = extracted(gds, schematic, tmp_path)
    lines = device_lines(out)
    assert list(lines) == ["XD1"]
    nodes = lines["XD1"][:-len(sizes) - 1]
    assert [net_of(node) for node in nodes] == ["SUB"] * len(nodes)
    assert lines["XD1"][len(nodes):] == [model, *sizes]
    assert not elements(out)["C"]
