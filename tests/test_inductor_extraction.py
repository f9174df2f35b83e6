# ==========================================================================
# test_inductor_extraction.py  own extraction and model_match of drawn coils
# ==========================================================================
import math

import pytest

from brila import build, extract, lumped, model_match, windings
from brila.cells import spiral, transformer

TRANSFORMER = build.CATALOGUE["transformer_1to5"][1]
SKETCH      = build.SKETCH["inductor3"]


def extracted(built, tmp_path):
    gds, spice = built.write(tmp_path / "gds", tmp_path / "netlist")
    result = extract.extract(built.name, gds, spice, tmp_path / "work" / built.name)
    return result.text


def mismatches(text, cell, targets=build.TARGETS):
    return model_match.differences(model_match.instances(text, cell),
                                   model_match.targets(targets, cell))


def geometry(**changes):
    settings = {key: value for key, value in TRANSFORMER.items() if key != "cell_name"}
    settings.update(changes)
    return settings


# --------------------------------------------------------------------------
# Signed-off cells
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["transformer_1to5", "transformer_1to1", "spiral_2n",
                                  "spiral_6n"])
def test_every_signed_off_inductor_meets_its_targets(name, tmp_path):
    generator, parameters = build.CATALOGUE[name]
    text = extracted(generator(**parameters), tmp_path)
    assert mismatches(text, name) == []


def test_device_line_and_capacitors_come_from_the_traced_windings(tmp_path):
    built = build.designed(transformer.build, "transformer_1to5", **geometry())
    text = extracted(built, tmp_path)
    traced = windings.trace(built.layout, built.cell)
    model = lumped.lump("inductor3", traced[0].windings)

    line = next(line for line in text.splitlines() if line.startswith("XT1"))
    values = dict(word.split("=") for word in line.split() if "=" in word)
    for key in ("l1", "l2", "k", "r1", "r2"):
        assert model_match.number(values[key]) == pytest.approx(model.parameters[key], rel=1e-3)

    # Every winding capacitor, and the wire capacitors of the leads beside them
    capacitors = [line for line in text.splitlines() if line.startswith("C")]
    total = sum(model_match.number(line.split()[3]) for line in capacitors)
    assert model.total() < total < model.total() * 1.1


# --------------------------------------------------------------------------
# Faults that LVS does not see
# --------------------------------------------------------------------------

def test_reversed_secondary_counts_one_mismatch(tmp_path):
    normal = build.designed(transformer.build, "transformer_1to5", **geometry())
    line = next(line for line in normal.netlist if line.startswith("XT1"))
    twin = transformer.build(**geometry(), model=SKETCH, reversed=True,
                             cell_name="transformer_1to5")

    # The twin keeps the normal cell's schematic line, as a patched layout would.
    twin.netlist = [text if not text.startswith("XT1") else line for text in twin.netlist]
    found = mismatches(extracted(twin, tmp_path), "transformer_1to5")
    assert len(found) == 1
    assert "other sign" in found[0][1]


def test_primary_with_fewer_turns_counts_one_mismatch(tmp_path):
    settings = dict(primary_turns=2, secondary_turns=2, primary_width=10, secondary_width=10,
                    primary_inner_diameter=150, secondary_inner_diameter=200)
    drawn = transformer.build(**settings, model=SKETCH, cell_name="coil")
    model = lumped.lump("inductor3", windings.trace(drawn.layout, drawn.cell)[0].windings)
    targets = tmp_path / "targets.toml"
    targets.write_text("[coil.XT1]\nmodel = \"inductor3\"\n" + "".join(
        f"{key} = {model.parameters[key]!r}\n" for key in ("l1", "l2", "k")))
    assert mismatches(extracted(drawn, tmp_path / "two"), "coil", targets) == []

    fewer = transformer.build(**dict(settings, primary_turns=1), model=SKETCH, cell_name="coil")
    found = mismatches(extracted(fewer, tmp_path / "one"), "coil", targets)
    assert len(found) == 1
    assert "l1" in found[0][1]


# --------------------------------------------------------------------------
# Drawn spirals against the current-sheet expression
# --------------------------------------------------------------------------

def mohan_octagon(turns, width, spacing, inner):
    """Mohan et al., "Simple Accurate Expressions for Planar Spiral
    Inductances", current-sheet form with the octagon's coefficients."""
    outer = inner + 2 * turns * width + 2 * (turns - 1) * spacing
    average = (outer + inner) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return 4e-7 * math.pi * turns ** 2 * average * 1.07 / 2 * (
        math.log(2.29 / fill) + 0.19 * fill ** 2)


@pytest.mark.parametrize("name", ["spiral_2n", "spiral_6n"])
def test_drawn_spiral_against_the_current_sheet_expression(name):
    parameters = build.CATALOGUE[name][1]
    built = spiral.build(parameters["turns"], parameters["width"],
                         parameters["inner_diameter"], model=build.SKETCH["inductor2"])
    found = lumped.lump("inductor2", windings.trace(built.layout, built.cell)[0].windings)
    hand = mohan_octagon(parameters["turns"], parameters["width"], spiral.SPACING,
                         parameters["inner_diameter"])
    assert abs(found.parameters["l1"] / hand - 1) <= 0.10, (found.parameters["l1"], hand)
