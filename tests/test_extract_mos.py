# ==========================================================================
# test_extract_mos.py  extracted hv MOS units against their drawing
# ==========================================================================
import re

import pytest

from brila import extract, tech
from cases import extract_mos_layouts as cases
from test_extract import elements, resistance_between
from tolerance import assert_held

# The strap meets the source strip along its full width, so the spread into
# the contact column adds well under one of the strap's 60 squares.
STRAP_TOLERANCE = 0.02

SIZES = f"w={cases.WIDTH:g}u l={cases.LENGTH:g}u"


# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

def extracted(gds, schematic, folder):
    result = extract.extract(gds.stem, gds, schematic, folder / "work" / gds.stem)
    path = folder / f"{gds.stem}_extracted.spice"
    path.write_text(result.text)
    return path


def deck_of(gds, folder):
    """The lvsdb and netlist that `extracted` left from the kit's deck."""
    work = folder / "work" / gds.stem
    return work / f"{gds.stem}.lvsdb", work / f"{gds.stem}_extracted.cir"


def on_the_deck(monkeypatch, deck):
    # The deck's devices and nets do not depend on the schematic, so a changed
    # call is checked against the fixture's one deck run.
    monkeypatch.setattr(extract, "run_deck", lambda *arguments: deck)


def device_lines(path):
    return {words[0]: words[1:] for words in elements(path)["X"]}


def net_of(node):
    """The net of a node the extractor names NET or NET_k."""
    return re.sub(r"_\d+$", "", node)


def rewritten(schematic, folder, old, new):
    """A copy of the schematic with one call's text changed."""
    folder.mkdir(parents=True, exist_ok=True)
    changed = folder / schematic.name
    text = schematic.read_text()
    assert old in text
    changed.write_text(text.replace(old, new))
    return changed


# --------------------------------------------------------------------------
# Single units
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nmos(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nmos")
    gds, schematic = cases.single(folder / "drawn", "nmosHV", 2)
    return gds, schematic, extracted(gds, schematic, folder), deck_of(gds, folder)


def test_nmos_unit_line_carries_nets_and_sizes(nmos):
    _, _, out, _ = nmos
    lines = device_lines(out)
    assert list(lines) == ["XM1"]
    nodes, rest = lines["XM1"][:4], lines["XM1"][4:]
    assert [net_of(node) for node in nodes] == ["D", "G", "S", "SUB"]
    assert nodes[3] == "SUB"
    assert rest == ["sg13_hv_nmos", *SIZES.split(), "ng=2"]


def test_nmos_unit_takes_drain_and_source_in_the_schematic_order(nmos, tmp_path, monkeypatch):
    gds, schematic, _, deck = nmos
    on_the_deck(monkeypatch, deck)
    swapped = rewritten(schematic, tmp_path / "swapped", "XM1 D G S SUB", "XM1 S G D SUB")
    nodes = device_lines(extracted(gds, swapped, tmp_path))["XM1"][:4]
    assert [net_of(node) for node in nodes] == ["S", "G", "D", "SUB"]


def test_pmos_unit_sits_on_its_well_net(tmp_path):
    gds, schematic = cases.single(tmp_path / "drawn", "pmosHV", 2)
    out = extracted(gds, schematic, tmp_path)
    nodes, rest = device_lines(out)["XM1"][:4], device_lines(out)["XM1"][4:]
    assert [net_of(node) for node in nodes] == ["D", "G", "S", "NW"]
    assert nodes[3] == "NW"
    assert rest == ["sg13_hv_pmos", *SIZES.split(), "ng=2"]

    # No ptap is drawn, so the wires couple to ground and the well is no substrate.
    capacitors = elements(out)["C"]
    assert any("NW" in words[1:3] and "0" in words[1:3] for words in capacitors)


@pytest.mark.parametrize("kind", ["nmosHV", "pmosHV"])
def test_dummy_unit_sits_on_the_body_net(kind, tmp_path):
    gds, schematic = cases.with_dummy(tmp_path / "drawn", kind)
    body = cases.BODY[kind]
    lines = device_lines(extracted(gds, schematic, tmp_path))
    assert sorted(lines) == ["XM1", "XM2"]
    assert [net_of(node) for node in lines["XM1"][:4]] == ["D", "G", "S", body]
    assert [net_of(node) for node in lines["XM2"][:4]] == [body] * 4
    assert lines["XM2"][4:] == [cases.MODELS[kind], *SIZES.split(), "ng=2"]


def test_dummy_missing_from_schematic_fails(tmp_path):
    gds, schematic = cases.with_dummy(tmp_path / "drawn", "nmosHV")
    shorter = rewritten(schematic, tmp_path / "shorter", "XM2 SUB SUB SUB SUB", "* XM2")
    with pytest.raises(extract.ExtractError, match="layout holds 1 sg13_hv_nmos .* schematic 0"):
        extracted(gds, shorter, tmp_path)


# --------------------------------------------------------------------------
# Sizes
# --------------------------------------------------------------------------

@pytest.mark.parametrize("drawn, wrong", [("w=4u", "w=4.005u"), ("w=4u", "w=3.995u"),
                                          ("l=2u", "l=2.005u"), ("ng=2", "ng=1")])
def test_schematic_size_off_the_drawn_unit_fails(nmos, tmp_path, monkeypatch, drawn, wrong):
    gds, schematic, _, deck = nmos
    on_the_deck(monkeypatch, deck)
    changed = rewritten(schematic, tmp_path / "wrong", drawn, wrong)
    with pytest.raises(extract.ExtractError) as raised:
        extracted(gds, changed, tmp_path)
    message = str(raised.value)
    assert "XM1" in message
    assert wrong in message and drawn in message


@pytest.mark.parametrize("width", ["4000n", "4.002u"])
def test_schematic_width_within_half_a_grid_step_passes(nmos, tmp_path, monkeypatch, width):
    gds, schematic, _, deck = nmos
    on_the_deck(monkeypatch, deck)
    same = rewritten(schematic, tmp_path / "same", "w=4u", f"w={width}")
    assert device_lines(extracted(gds, same, tmp_path))["XM1"][5] == "w=4u"


@pytest.mark.parametrize("drawn, garbled", [("w=4u ", ""), ("w=4u", "w=four")])
def test_schematic_call_without_a_readable_width_fails(nmos, tmp_path, monkeypatch, drawn,
                                                      garbled):
    gds, schematic, _, deck = nmos
    on_the_deck(monkeypatch, deck)
    changed = rewritten(schematic, tmp_path / "garbled", drawn, garbled)
    with pytest.raises(extract.ExtractError, match="schematic call XM1 (gives no w|has w=four)"):
        extracted(gds, changed, tmp_path)


def test_schematic_width_from_a_generated_wrong_unit_fails(tmp_path):
    gds, schematic = cases.single(tmp_path / "drawn", "nmosHV", 2, schematic_width=5.0)
    with pytest.raises(extract.ExtractError, match=r"w=5u .* w=4u"):
        extracted(gds, schematic, tmp_path)


# --------------------------------------------------------------------------
# Missing contacts
# --------------------------------------------------------------------------

def test_gate_poly_without_cont_fails(tmp_path):
    gds, schematic = cases.single(tmp_path / "drawn", "nmosHV", 2, gate_contact=False)
    with pytest.raises(extract.ExtractError, match="gate poly .* reaches no Cont"):
        extracted(gds, schematic, tmp_path)


def test_well_without_ntap_cont_fails(tmp_path):
    gds, schematic = cases.single(tmp_path / "drawn", "pmosHV", 2, well_taps=False)
    with pytest.raises(extract.ExtractError, match=r"net \$\d+ reaches no metal"):
        extracted(gds, schematic, tmp_path)


def test_well_named_by_its_own_label_without_ntap_cont_fails(tmp_path):
    # The deck names the NWell's net from the label on the well, so the
    # body's name alone would reach the ring's metal.
    gds, schematic = cases.single(tmp_path / "drawn", "pmosHV", 2, well_taps=False,
                                  well_label=True)
    with pytest.raises(extract.ExtractError, match="NWell .* no ntap Cont"):
        extracted(gds, schematic, tmp_path)


# --------------------------------------------------------------------------
# Hand value
# --------------------------------------------------------------------------

def test_source_strap_resistance_is_sheet_resistance_times_squares(tmp_path):
    gds, schematic = cases.strapped_source(tmp_path / "drawn")
    out = extracted(gds, schematic, tmp_path)
    source = device_lines(out)["XM1"][2]
    assert net_of(source) == "S" and source != "S"
    strap = [words for words in elements(out)["R"]
             if {net_of(node) for node in words[1:3]} == {"S"}]
    measured = resistance_between(strap, "S", source)

    sheet = tech.stack().conductors["Metal1"].sheet_resistance
    hand = sheet * cases.STRAP_LENGTH / cases.STRAP_WIDTH
    assert_held(measured, hand, STRAP_TOLERANCE)
