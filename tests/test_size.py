# ==========================================================================
# test_size.py  sizing on drawn windings, bare device noise
# ==========================================================================
import json
import math
import tomllib

import pytest

from brila import build
from brila.design import characterise, devices, size, tfd
from tolerance import within

# ngspice's VBIC carries noise that Eq. 20 leaves out (r_c, the substrate
# network, the terminal capacitances), so its F_min sits about 10 % higher in
# F - 1. A band of 25 % still refuses a factor of 2.
NOISE_EXCESS = 0.25
OPTIMUM = 0.15              # R_S,opt, the same reasoning

MATCH = 1e-6                # ohm, what the sizing's root finder leaves
TARGET_ROUNDING = 1e-3      # relative, four figures in inductor_targets.toml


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
    names = {"i_c1_a", "q1_units", "c_be_f", "l1_h", "l2_h", "k", "l_g_h", "c_in_f"}
    assert set(sized["elements"]) == names
    for entry in sized["elements"].values():
        assert entry["value"] > 0
        assert len(entry["equation"]) > 20


def test_sized_stage_is_matched_at_the_typical_corner(sized):
    real, imaginary = sized["corners"]["tt"]["z_in_ohm"]
    assert abs(real - 50) < MATCH and abs(imaginary) < MATCH


def test_sized_values_follow_their_equations(sized):
    elements = {name: entry["value"] for name, entry in sized["elements"].items()}
    figures = sized["figures"]
    assert elements["i_c1_a"] == pytest.approx(4.5e-3)
    assert sized["inputs"]["q1_units_schematic"] == 6
    factor = elements["k"] * math.sqrt(elements["l1_h"] / elements["l2_h"])
    assert figures["feedback_factor"] == pytest.approx(factor)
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


def test_sized_transformer_is_the_best_quality_within_resolution(sized):
    rated = sized["transformer"]["candidates"]
    assert len(rated) == len(size.read_candidates())
    chosen = sized["transformer"]["chosen"]
    least = min(entry["worst_s11_db"] for entry in rated)
    assert least <= chosen["worst_s11_db"] <= least + size.S11_RESOLUTION
    near = [entry for entry in rated if entry["worst_s11_db"] <= least + size.S11_RESOLUTION]
    assert chosen["q_primary"] == max(entry["q_primary"] for entry in near)
    assert set(chosen["capacitors_f"]) == {"LA-SUB", "LA-LB", "LB-SUB", "LB-LC", "LC-SUB"}
    assert sum(1 for entry in rated if entry["library_cell"] == size.LIBRARY_CELL) == 1
    assert sized["transformer"]["chosen_is_library_cell"]
    elements = sized["elements"]
    for key in ("l1_h", "l2_h", "k"):
        assert elements[key]["value"] == chosen[key]


def test_sized_spiral_is_within_reach_of_the_matched_lg(sized):
    spiral = sized["spiral"]
    coil = spiral["chosen"]
    assert abs(coil["l1_h"] / spiral["l_g_target_h"] - 1) <= size.SPIRAL_REACH
    assert coil["l1_h"] == sized["elements"]["l_g_h"]["value"]
    assert coil["q"] == pytest.approx(2 * math.pi * size.FREQUENCY * coil["l1_h"] / coil["r1_ohm"])
    near = [entry for entry in spiral["sweep"] if abs(entry["miss"]) <= size.SPIRAL_REACH]
    assert coil["q"] == max(entry["q"] for entry in near)


def test_schematic_spiral_is_within_reach_of_the_recentred_lg(sized):
    search = sized["series_inductor_schematic"]
    coil = search["chosen"]
    assert search["l_g_target_h"] == size.SERIES_RECENTRED
    assert abs(coil["l1_h"] / size.SERIES_RECENTRED - 1) <= size.SPIRAL_REACH
    near = [entry for entry in search["sweep"] if abs(entry["miss"]) <= size.SPIRAL_REACH]
    assert coil["q"] == max(entry["q"] for entry in near)
    assert set(coil["capacitors_f"]) == {"LA-SUB", "LB-SUB"}
    assert coil["tcr1"] > 0


def test_schematic_spiral_carries_its_netlist_sizes(sized):
    coil = sized["series_inductor_schematic"]["chosen"]
    built = size.draw_spiral(coil["turns"], coil["width_um"], coil["inner_diameter_um"])
    line = next(line for line in built.netlist if line.startswith("XL1 "))
    sizes = " ".join(f"{key}={coil['netlist_sizes'][key]}" for key in size.DECK_SIZES)
    assert f" inductor2 {sizes} " in line
    assert coil["netlist_sizes"]["w"] == f"{coil['width_um']:g}u"


def test_targets_carry_the_sized_windings(sized):
    targets = tomllib.loads(build.TARGETS.read_text())["tfd_lna"]
    transformer = sized["transformer"]["chosen"]
    schematic = sized["series_inductor_schematic"]["chosen"]
    assert targets["XT1"]["model"] == "inductor3" and targets["XLG"]["model"] == "inductor2"
    for key in ("l1", "l2", "k"):
        wanted = transformer["k"] if key == "k" else transformer[f"{key}_h"]
        assert targets["XT1"][key] == pytest.approx(wanted, rel=TARGET_ROUNDING)
    assert targets["XLG"]["l1"] == pytest.approx(schematic["l1_h"], rel=TARGET_ROUNDING)


# --------------------------------------------------------------------------
# Choices
# --------------------------------------------------------------------------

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


def test_least_reflection_in_both_orders():
    quiet = {"worst_s11_db": -18.0, "q_primary": 5.0}
    loud = {"worst_s11_db": -15.0, "q_primary": 7.0}
    assert size.least_reflection([quiet, loud]) is quiet
    assert size.least_reflection([loud, quiet]) is quiet
    with pytest.raises(size.SizingError, match="no drawable transformer"):
        size.least_reflection([])


@pytest.mark.parametrize("offset, higher_q_wins", [(0.99, True), (1.01, False)])
def test_resolution_edge_in_both_orders(offset, higher_q_wins):
    quiet = {"worst_s11_db": -18.0, "q_primary": 5.0}
    other = {"worst_s11_db": -18.0 + offset * size.S11_RESOLUTION, "q_primary": 6.0}
    wanted = other if higher_q_wins else quiet
    assert size.least_reflection([quiet, other]) is wanted
    assert size.least_reflection([other, quiet]) is wanted



@pytest.mark.parametrize("edge", [0, 1])
def test_band_worst_finds_either_edge(edge):
    peak = size.BAND[edge]
    assert size.band_worst(lambda frequency: -abs(frequency - peak) / 1e9) == 0.0


# --------------------------------------------------------------------------
# Candidate table
# --------------------------------------------------------------------------

def table_lines():
    lines = size.CANDIDATES.read_text().splitlines()
    assert lines[0].startswith("#")
    drawable = [number for number, line in enumerate(lines) if line.endswith(",yes,")]
    assert len(drawable) >= 2
    return lines, drawable


def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_two_candidates_choose_alike_in_both_orders(tmp_path):
    lines, drawable = table_lines()
    first, second = lines[drawable[0]], lines[drawable[-1]]
    table = devices.load()
    current = size.SUPPLY - size.FOLLOWER - size.BIAS
    chosen = []
    for name, rows in (("forward", [first, second]), ("backward", [second, first])):
        path = write_table(tmp_path / f"{name}.csv", lines[:2] + rows)
        best, rated = size.choose_transformer(table, current, size.Q1_UNITS_SCHEMATIC, path)
        assert len(rated) == 2
        least = min(entry["worst_s11_db"] for entry in rated)
        assert best["worst_s11_db"] <= least + size.S11_RESOLUTION
        chosen.append(best["candidate"].geometry)
    assert chosen[0] == chosen[1]


def test_table_without_drawable_row_fails(tmp_path):
    lines, drawable = table_lines()
    for number in drawable:
        lines[number] = lines[number].replace(",yes,", ",no,")
    path = write_table(tmp_path / "none_drawable.csv", lines)
    with pytest.raises(size.SizingError, match="no drawable transformer"):
        size.read_candidates(path)


def test_garbled_candidate_fails(tmp_path, capsys):
    lines, drawable = table_lines()
    fields = lines[drawable[0]].split(",")
    fields[6] = "half a nanohenry"
    lines[drawable[0]] = ",".join(fields)
    path = write_table(tmp_path / "garbled.csv", lines)
    with pytest.raises(size.SizingError, match="l1_nh .* not a number"):
        size.read_candidates(path)
    out = tmp_path / "tfd_lna.json"
    assert size.main(["--candidates", str(path), "--out", str(out)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not out.exists()


def test_missing_candidate_table_fails(tmp_path, capsys):
    out = tmp_path / "tfd_lna.json"
    assert size.main(["--candidates", str(tmp_path / "none.csv"), "--out", str(out)]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not out.exists()


# --------------------------------------------------------------------------
# Spiral search
# --------------------------------------------------------------------------

def test_spiral_search_lands_within_reach():
    target = 4.0e-9
    coil, sweep = size.choose_spiral(target, turns=(4,), widths=(12.0,))
    assert len(sweep) == 1
    assert abs(coil["l1_h"] / target - 1) <= size.SPIRAL_REACH
    # The neighbours in whole micrometres lie no nearer
    for step in (-1, 1):
        model = size.spiral_model(4, 12.0, coil["inner_diameter_um"] + step)
        assert abs(model.parameters["l1"] - target) >= abs(coil["l1_h"] - target)


def test_deck_sizes_of_a_catalogue_spiral():
    sizes = size.deck_sizes(5, 8.0, 130)
    assert sizes == {"w": "8u", "s": "2.1u", "d": "210.8u", "nr_r": "1"}


def test_netlist_line_without_a_deck_size_fails(monkeypatch):
    built = size.draw_spiral(5, 8.0, 130)
    built.netlist = [line.replace(" nr_r=1", "") for line in built.netlist]
    monkeypatch.setattr(size, "draw_spiral", lambda *sizes: built)
    with pytest.raises(size.SizingError, match="lacks nr_r"):
        size.deck_sizes(5, 8.0, 130)


def test_unreachable_spiral_fails():
    with pytest.raises(size.SizingError, match="within 1 %"):
        size.choose_spiral(40e-9, turns=(3,), widths=(12.0,))


# --------------------------------------------------------------------------
# Device table
# --------------------------------------------------------------------------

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
