# ==========================================================================
# test_size.py  first sizing and the bare device's noise
# ==========================================================================
import json
import math

import pytest

from brila.design import characterise, devices, size, tfd
from tolerance import within

# ngspice's VBIC carries noise that Eq. 20 leaves out (r_c, the substrate
# network, the terminal capacitances), so its F_min sits about 10 % higher in
# F - 1. A band of 25 % still refuses a factor of 2.
NOISE_EXCESS = 0.25
OPTIMUM = 0.15              # R_S,opt, the same reasoning

MATCH = 1e-6                # ohm, what the sizing's root finder leaves


@pytest.mark.parametrize("tolerance", [NOISE_EXCESS, OPTIMUM])
def test_band_edges(tolerance):
    assert within(1 + 0.99 * tolerance, 1.0, tolerance)
    assert not within(1 + 1.01 * tolerance, 1.0, tolerance)
    assert not within(1 - 1.01 * tolerance, 1.0, tolerance)


# --------------------------------------------------------------------------
# Eq. 18 to 21 against ngspice's .noise of the bare device
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    return characterise.noise_factor(tmp_path_factory.mktemp("noise"))


@pytest.fixture(scope="module")
def device():
    figures = devices.at(devices.load(), characterise.NOISE_CORNER, characterise.NOISE_CURRENT)
    return (figures["gm_model_s"], figures["beta"], characterise.F_RF, figures["ft_hz"],
            figures["rbe_model_ohm"])


def test_optimum_noise_factor_against_ngspice(sweep, device):
    for equation in (tfd.optimum_noise_factor, tfd.optimum_noise_factor_simple):
        assert within(equation(*device) - 1, sweep.f_min - 1, NOISE_EXCESS)
    # Twice or half the excess noise is refused
    excess = tfd.optimum_noise_factor(*device) - 1
    assert not within(2 * excess, sweep.f_min - 1, NOISE_EXCESS)
    assert not within(excess / 2, sweep.f_min - 1, NOISE_EXCESS)


def test_optimum_source_resistance_against_ngspice(sweep, device):
    for equation in (tfd.optimum_source_resistance, tfd.optimum_source_resistance_simple):
        assert within(equation(*device), sweep.r_s_opt, OPTIMUM)
    assert not within(tfd.optimum_source_resistance(*device) / 2, sweep.r_s_opt, OPTIMUM)


def test_noise_factor_against_ngspice_away_from_the_optimum(sweep, device):
    for resistance, factor in zip(sweep.resistances, sweep.factors):
        if 100 <= resistance <= 3200:
            assert within(tfd.noise_factor(*device, resistance) - 1, factor - 1, NOISE_EXCESS)


# --------------------------------------------------------------------------
# Sizing
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    out = tmp_path_factory.mktemp("size") / "tfd_lna.json"
    assert size.main(["--out", str(out)]) == 0
    return json.loads(out.read_text())


def test_every_element_has_a_value_and_its_equation(sized):
    names = {"i_c1_a", "q1_units", "c_be_f", "l1_h", "l2_h", "k", "l_g_h"}
    assert set(sized["elements"]) == names
    for entry in sized["elements"].values():
        assert entry["value"] > 0
        assert len(entry["equation"]) > 20


def test_sized_stage_is_matched_at_the_typical_corner(sized):
    real, imaginary = sized["corners"]["tt"]["z_in_ohm"]
    assert abs(real - 50) < MATCH and abs(imaginary) < MATCH


def test_sized_values_follow_their_equations(sized):
    elements = {name: entry["value"] for name, entry in sized["elements"].items()}
    assert elements["i_c1_a"] == pytest.approx(4.5e-3)
    factor = elements["k"] * math.sqrt(elements["l1_h"] / elements["l2_h"])
    assert factor == pytest.approx(size.FACTOR)
    assert sized["figures"]["feedback_factor"] == pytest.approx(size.FACTOR)
    figures = sized["figures"]
    # Eq. 5 with the sized f_T,eff gives close to 50 ohm; r_b and C_mu take the rest
    leakage = (1 - elements["k"] ** 2) * elements["l1_h"]
    assert within(2 * math.pi * figures["f_t_effective_hz"] * leakage, 50.0, 0.2)
    # The nodal noise figure and Eq. 15 with the weighted r_EF agree
    assert abs(figures["nf_db"] - figures["nf_eq15_db"]) < 0.2
    assert figures["nf_eq15_paper_db"] > figures["nf_eq15_db"] + 0.5


def test_sizing_covers_the_five_corners(sized):
    assert set(sized["corners"]) == {corner.name for corner in devices.corners()}
    for entry in sized["corners"].values():
        assert entry["s11_max_db"] < 0
        assert 0 < entry["nf_max_db"] < 10


def test_nearest_size_in_both_orders():
    four = {"units": 4, "i_c_opt_a": 4.4e-3}
    five = {"units": 5, "i_c_opt_a": 5.4e-3}
    assert size.nearest([four, five], 4.5e-3) is four
    assert size.nearest([five, four], 4.5e-3) is four
    assert size.nearest([four, five], 5.2e-3) is five
    assert size.nearest([five, four], 5.2e-3) is five
    # Equal ratios either side pick the smaller device
    low = {"units": 3, "i_c_opt_a": 2e-3}
    high = {"units": 6, "i_c_opt_a": 8e-3}
    assert size.nearest([high, low], 4e-3) is low


def test_no_candidate_fails():
    with pytest.raises(size.SizingError, match="no Q1 size"):
        size.nearest([], 4.5e-3)


@pytest.mark.parametrize("edge", [0, 1])
def test_band_worst_finds_either_edge(edge):
    peak = size.BAND[edge]
    assert size.band_worst(lambda frequency: -abs(frequency - peak) / 1e9) == 0.0


def test_missing_table_fails(tmp_path, capsys):
    out = tmp_path / "tfd_lna.json"
    assert size.main(["--table", str(tmp_path / "none.csv"), "--out", str(out)]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_table_fails(tmp_path, capsys):
    lines = devices.TABLE.read_text().splitlines()
    header = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    fields = lines[header + 3].split(",")
    fields[4] = "eight hundred"
    lines[header + 3] = ",".join(fields)
    table = tmp_path / "garbled.csv"
    table.write_text("\n".join(lines) + "\n")
    out = tmp_path / "tfd_lna.json"
    assert size.main(["--table", str(table), "--out", str(out)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not out.exists()
