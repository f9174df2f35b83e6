# ==========================================================================
# test_extract_passives.py  extracted resistor and cap_cmim units
# ==========================================================================
import re

import klayout.db as db
import pytest

from brila import extract, tech
from cases import extract_passive_layouts as cases
from test_extract import elements, resistance_between
from test_extract_mos import (deck_of, device_lines, extracted, net_of, on_the_deck,
                              rewritten)
from test_pair_offset import _run
from test_passive_ratio import resistor_spiceinit
from tolerance import assert_held

# Each strap meets its pad 0.07 um short of the head's Cont bar, and the
# spread into the bar adds about a quarter square to the strap's 20 or 30.
STRAP_TOLERANCE = 0.03

# The top and bottom nets meet only in the TopMetal1 over the Metal5 plate
# outside the MIM, which the plate term gives alone.
OVERLAP_TOLERANCE = 0.02

EPSILON_0 = 8.8541878128e-18    # F/um

# The rsil's strap meets its pad 0.05 um short of the Cont bar, and the pad
# and bar add about 0.6 of a square to the strap's 50 or 75.
RSIL_STRAP_TOLERANCE = 0.03

# Lines of one model on the same sizes simulate alike to solver precision.
SIMULATED_TOLERANCE = 1e-6

RPPD_SIZES = [f"w={cases.RPPD_WIDTH:g}u", f"l={cases.RPPD_LENGTH:g}u"]
RSIL_SIZES = [f"w={cases.RSIL_WIDTH:g}u", f"l={cases.RSIL_LENGTH:g}u"]

# Lines of the bent units: the call's sizes, with the default ps written out
BENT_LINES = {
    "XR1": ["rppd", "w=1u", "l=7.47u", "b=1", "ps=0.18u"],
    "XR2": ["rppd", "w=1u", "l=7.47u", "b=2", "ps=0.18u"],
    "XR3": ["rsil", "w=0.5u", "l=20u", "b=1", "ps=0.3u"],
    "XR4": ["rsil", "w=0.5u", "l=20u", "b=2", "ps=0.18u"],
}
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


def strap_resistance(out, pin, end, length, width, tolerance):
    head = device_lines(out)["XR1"][end]
    assert net_of(head) == pin and head != pin
    strap = [words for words in elements(out)["R"]
             if {net_of(node) for node in words[1:3]} == {pin}]
    measured = resistance_between(strap, pin, head)

    sheet = tech.stack().conductors["Metal1"].sheet_resistance
    assert_held(measured, sheet * length / width, tolerance)


def deck_settings(netlist):
    """Call name -> class and settings of the deck's line of a bent unit,
    whose ends lie on the nets An and Bn of call XRn."""
    found = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("R"):
            numbers = sorted(net[1:] for net in words[1:3])
            assert numbers[0] == numbers[1], line
            found[f"XR{numbers[0]}"] = [words[4], *words[5:]]
    return found


def simulated(lines, work):
    """Resistance in ohm between the ends of each device line at tt, body
    grounded, from one ngspice run with the kit's resistor models."""
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    resistor_spiceinit(work)
    names = sorted(lines)
    cards = []
    for number, name in enumerate(names):
        cards += [f"X{number} end{number} 0 0 {' '.join(lines[name])}",
                  f"V{number} end{number} 0 1"]
    control = ["set numdgt=12", "op"]
    for number in range(len(names)):
        control += [f"let r{number} = -1 / i(v{number})", f"print r{number}"]
    deck = work / "bench.sp"
    deck.write_text("\n".join(["resistances of device lines", f".lib {models} res_typ",
                               ".temp 27", *cards, ".control", *control, ".endc",
                               ".end"]) + "\n")
    output = _run(["ngspice", "-b", deck.name], work)
    found = {}
    for number, name in enumerate(names):
        values = re.findall(rf"^r{number} = (\S+)$", output, re.M)
        assert len(values) == 1, output[-2000:]
        found[name] = float(values[0])
    return found


# --------------------------------------------------------------------------
# Straight rppd and rsil units
# --------------------------------------------------------------------------

# Drawing, sizes, strap width and strap tolerance of each class
STRAIGHT = {
    "rppd": (cases.rppd_single, RPPD_SIZES, cases.STRAP_WIDTH, STRAP_TOLERANCE),
    "rsil": (cases.rsil_single, RSIL_SIZES, cases.RSIL_STRAP, RSIL_STRAP_TOLERANCE),
}


@pytest.fixture(scope="module")
def straight(tmp_path_factory):
    """Class -> GDS, schematic, extracted netlist and deck output of one unit."""
    found = {}
    for kind, (draw, *_) in STRAIGHT.items():
        folder = tmp_path_factory.mktemp(kind)
        gds, schematic = draw(folder / "drawn")
        found[kind] = (gds, schematic, extracted(gds, schematic, folder), deck_of(gds, folder))
    return found


@pytest.fixture(scope="module")
def rppd(straight):
    return straight["rppd"]


@pytest.mark.parametrize("kind", list(STRAIGHT))
def test_line_carries_the_call_nets_and_sizes(straight, kind):
    _, _, out, _ = straight[kind]
    lines = device_lines(out)
    assert list(lines) == ["XR1"]
    nodes, rest = lines["XR1"][:3], lines["XR1"][3:]
    assert [net_of(node) for node in nodes] == ["A", "B", "SUB"]
    assert nodes[2] == "SUB"
    assert rest == [kind, *STRAIGHT[kind][1]]


@pytest.mark.parametrize("kind", list(STRAIGHT))
@pytest.mark.parametrize("pin, end, length", [("A", 0, cases.LOW_STRAP),
                                              ("B", 1, cases.HIGH_STRAP)])
def test_strap_resistance_is_sheet_resistance_times_squares(straight, kind, pin, end, length):
    _, _, out, _ = straight[kind]
    _, _, width, tolerance = STRAIGHT[kind]
    strap_resistance(out, pin, end, length, width, tolerance)


@pytest.mark.parametrize("kind", list(STRAIGHT))
def test_call_with_the_ends_reversed_takes_the_call_order(straight, kind, tmp_path,
                                                          monkeypatch):
    gds, schematic, _, deck = straight[kind]
    on_the_deck(monkeypatch, deck)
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


@pytest.mark.parametrize("kind, drawn, wrong", [
    ("rppd", "l=5.4u", "l=5.405u"), ("rppd", "l=5.4u", "l=5.395u"),
    ("rppd", "w=2u", "w=2.005u"), ("rppd", "l=5.4u", "l=5.4u b=1"),
    ("rsil", "l=20u", "l=20.005u"), ("rsil", "w=0.5u", "w=0.495u"),
    ("rsil", "l=20u", "l=20u b=1"),
])
def test_size_off_the_drawn_unit_fails(straight, tmp_path, monkeypatch, kind, drawn, wrong):
    gds, schematic, _, deck = straight[kind]
    on_the_deck(monkeypatch, deck)
    changed = rewritten(schematic, tmp_path / "wrong", drawn, wrong)
    with pytest.raises(extract.ExtractError) as raised:
        extracted(gds, changed, tmp_path)
    message = str(raised.value)
    assert "XR1" in message
    assert wrong in message and drawn in message


@pytest.mark.parametrize("length", ["5400n", "5.402u"])
def test_rppd_length_within_half_a_grid_step_passes(rppd, tmp_path, monkeypatch, length):
    gds, schematic, _, deck = rppd
    on_the_deck(monkeypatch, deck)
    same = rewritten(schematic, tmp_path / "same", "l=5.4u", f"l={length}")
    assert device_lines(extracted(gds, same, tmp_path))["XR1"][5] == "l=5.4u"


@pytest.mark.parametrize("kind, drawn, garbled, message", [
    ("rppd", "XR1 A B SUB", "XR1 A B", "schematic call XR1 has 2 nets, a rppd 3"),
    ("rppd", "l=5.4u", "l=5.4u b=one", "schematic call XR1 has b=one"),
    ("rppd", "l=5.4u", "l=5.4u b=-1", "schematic call XR1 has w=2u l=5.4u b=-1"),
    ("rsil", "l=20u", "l=20u b=x", "schematic call XR1 has b=x"),
    ("rsil", "w=0.5u l=20u", "l=20u", "schematic call XR1 gives no w"),
    ("rsil", "l=20u", "l=20u b=1 ps=wide", "schematic call XR1 has ps=wide"),
    ("rsil", "l=20u", "l=20u b=1 ps=0u", "schematic call XR1 has w=0.5u l=20u b=1 ps=0u"),
])
def test_garbled_call_fails(straight, tmp_path, monkeypatch, kind, drawn, garbled, message):
    gds, schematic, _, deck = straight[kind]
    on_the_deck(monkeypatch, deck)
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
# Bent resistors
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bent(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bent")
    gds, schematic = cases.bent(folder / "drawn")
    return gds, schematic, extracted(gds, schematic, folder), deck_of(gds, folder)


def test_bent_lines_carry_the_call_l_b_and_ps(bent):
    _, _, out, _ = bent
    lines = device_lines(out)
    assert sorted(lines) == sorted(BENT_LINES)
    for name, rest in BENT_LINES.items():
        number = name[2:]
        assert [net_of(node) for node in lines[name][:3]] == [f"A{number}", f"B{number}", "SUB"]
        assert lines[name][3:] == rest


def test_deck_reports_a_bent_unit_longer_than_its_pcell(bent):
    # A bend adds w, and a second bend also the heads that the PCell pushes out.
    _, _, _, (_, netlist) = bent
    reported = deck_settings(netlist)
    assert sorted(reported) == sorted(BENT_LINES)
    for name, kind, width, length, bends, space in cases.BENT:
        model, *written = reported[name]
        settings = dict(word.split("=", 1) for word in written)
        assert model == kind and settings["b"] == str(bends), name
        assert settings["ps"] == f"{space or extract.BEND_SPACE:g}u", name
        deck = float(settings["l"].rstrip("u"))
        if bends == 1:
            assert deck == pytest.approx(length + width, abs=1e-6), name
        else:
            assert deck > length + width + tech.grid(), name


@pytest.mark.parametrize("name, drawn, wrong", [
    ("XR1", "l=7.47u b=1", "l=7.475u b=1"),
    ("XR1", "l=7.47u b=1", "l=7.47u b=2"),
    ("XR1", "l=7.47u b=1", "l=8.47u b=1"),
    ("XR2", "l=7.47u b=2", "l=7.465u b=2"),
    ("XR2", "l=7.47u b=2", "l=7.47u b=1"),
    ("XR3", "l=20u b=1 ps=0.3u", "l=20.005u b=1 ps=0.3u"),
    ("XR3", "l=20u b=1 ps=0.3u", "l=20u b=1 ps=0.305u"),
    ("XR3", "l=20u b=1 ps=0.3u", "l=20u"),
    ("XR4", "l=20u b=2", "l=19.995u b=2"),
    ("XR4", "l=20u b=2", "l=20u b=3"),
])
def test_bent_call_off_the_drawn_unit_fails(bent, tmp_path, monkeypatch, name, drawn, wrong):
    gds, schematic, _, deck = bent
    on_the_deck(monkeypatch, deck)
    changed = rewritten(schematic, tmp_path / "wrong", drawn, wrong)
    with pytest.raises(extract.ExtractError) as raised:
        extracted(gds, changed, tmp_path)
    message = str(raised.value)
    assert message.startswith(f"{name} is a ")
    assert wrong in message and drawn in message


def test_bent_lines_simulate_the_schematic_resistance(bent, tmp_path):
    _, schematic, out, (_, netlist) = bent
    calls = {words[0]: words[4:] for words in
             (line.split() for line in schematic.read_text().splitlines())
             if words and words[0].startswith("X")}
    lines = {name: words[3:] for name, words in device_lines(out).items()}
    wanted = simulated(calls, tmp_path / "schematic")
    found = simulated(lines, tmp_path / "extracted")
    for name in BENT_LINES:
        assert found[name] == pytest.approx(wanted[name], rel=SIMULATED_TOLERANCE), name

    # The same lines with the deck's l read over a thousand tolerances high.
    longer = {name: [word for word in words if not word.startswith("m=")]
              for name, words in deck_settings(netlist).items()}
    too_long = simulated(longer, tmp_path / "deck")
    for name in BENT_LINES:
        assert too_long[name] / wanted[name] - 1 > 1000 * SIMULATED_TOLERANCE, name


# --------------------------------------------------------------------------
# cap_cmim
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cmim(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmim")
    gds, schematic = cases.cmim_single(folder / "drawn")
    return gds, schematic, extracted(gds, schematic, folder), deck_of(gds, folder)


def test_cmim_line_carries_the_call_nets_and_sizes(cmim):
    _, _, out, _ = cmim
    lines = device_lines(out)
    assert list(lines) == ["XC1"]
    assert [net_of(node) for node in lines["XC1"][:2]] == ["T", "BOT"]
    assert lines["XC1"][2:] == ["cap_cmim", *CMIM_SIZES]


def test_cmim_wiring_between_the_plates_leaves_out_the_mim(cmim):
    _, _, out, _ = cmim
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
    _, _, out, _ = cmim
    measured = between(elements(out)["C"], "BOT", "0")

    # er / h of a layered dielectric is the reciprocal of the sum of t / er below the plate.
    height = tech.stack().conductors["Metal5"].height
    reciprocal = sum(layer.thickness / layer.permittivity for layer in tech.stack().dielectrics
                     if layer.height + layer.thickness <= height + 1e-9)
    plates = cases.cmim_boxes()
    area = plates["Metal5"].area() + cases.PLATE_STRAP * cases.PLATE_LENGTH
    assert measured > EPSILON_0 * area / reciprocal


def test_cmim_call_with_the_plates_reversed_fails(cmim, tmp_path, monkeypatch):
    gds, schematic, _, deck = cmim
    on_the_deck(monkeypatch, deck)
    swapped = rewritten(schematic, tmp_path / "swapped", "XC1 T BOT", "XC1 BOT T")
    with pytest.raises(extract.ExtractError, match="layout holds 0 cap_cmim on BOT T, "
                                                   "the schematic 1"):
        extracted(gds, swapped, tmp_path)


@pytest.mark.parametrize("drawn, wrong", [("w=10u", "w=10.005u"), ("l=10u", "l=9.995u")])
def test_cmim_size_off_the_drawn_unit_fails(cmim, tmp_path, monkeypatch, drawn, wrong):
    gds, schematic, _, deck = cmim
    on_the_deck(monkeypatch, deck)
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
