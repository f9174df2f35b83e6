# ==========================================================================
# test_tech.py  kit data read at run time
# ==========================================================================
import shutil

import pytest

from brila import tech


@pytest.fixture
def fresh_tables():
    caches = (tech.layer_table, tech.rule_table, tech.stack)
    for cache in caches:
        cache.cache_clear()
    yield
    for cache in caches:
        cache.cache_clear()


# --------------------------------------------------------------------------
# Values from the kit
# --------------------------------------------------------------------------

def test_layers_and_rules():
    assert tech.layer("Metal1") == (8, 0)
    assert tech.layer("Metal1.pin") == (8, 2)
    assert tech.layer("TopMetal2") == (134, 0)
    assert tech.rule("M1_b") == 0.18
    assert tech.grid() == 0.005


def test_stack_order_and_resistance():
    stack = tech.stack()
    heights = [stack.conductors[name].height for name in tech.METALS]
    assert heights == sorted(heights)
    assert stack.conductors["Metal3"].sheet_resistance == 0.088
    assert stack.cuts["Via1"].resistance == 9
    assert stack.conductors["Metal1"].height == pytest.approx(1.48)


def test_snap_rounds_up_to_the_grid():
    assert tech.snap(0.1) == 0.1
    assert tech.snap(0.1001) == 0.105


# --------------------------------------------------------------------------
# Missing or garbled kit
# --------------------------------------------------------------------------

def test_unset_kit_fails(monkeypatch, fresh_tables):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.layer("Metal1")


def test_wrong_kit_fails(monkeypatch, tmp_path, fresh_tables):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tech.KitError, match="does not exist"):
        tech.rule("M1_b")


def _copy_kit(tmp_path, monkeypatch):
    root = tmp_path / "kit"
    source = tech.kit_root()
    for relative in ("libs.tech/klayout/tech/sg13g2.lyp",
                     "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
                     "libs.tech/parasitics/itf/sg13g2_typ.itf"):
        target = root / tech.KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / relative, target)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root / tech.KIT


def test_garbled_itf_line_fails(monkeypatch, tmp_path, fresh_tables):
    kit = _copy_kit(tmp_path, monkeypatch)
    itf = kit / "libs.tech/parasitics/itf/sg13g2_typ.itf"
    itf.write_text(itf.read_text() + "CONDUCTOR Metal9 THICKNESS 1\n")
    with pytest.raises(tech.KitError, match="unparsed line"):
        tech.stack()


def test_garbled_rule_table_fails(monkeypatch, tmp_path, fresh_tables):
    kit = _copy_kit(tmp_path, monkeypatch)
    (kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").write_text("{")
    with pytest.raises(tech.KitError, match="no drc_rules table"):
        tech.rule("M1_b")


def test_missing_rule_and_layer_fail():
    with pytest.raises(tech.KitError, match="rule NOPE"):
        tech.rule("NOPE")
    with pytest.raises(tech.KitError, match="layer Metal9.drawing"):
        tech.layer("Metal9")
