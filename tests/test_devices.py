# ==========================================================================
# test_devices.py  npn13G2 device table, its reader and noise run
# ==========================================================================
import math
from pathlib import Path

import numpy
import pytest

from brila.design import characterise, devices
from tolerance import assert_held, within

GRID = Path(__file__).parent / "cases" / "devices_grid.csv"

STALE_TOLERANCE = 1e-3          # relative, committed table against a fresh run
GM_TOLERANCE    = 0.10          # relative, g_m against I_C / (n_f V_T)
NOISE_TOLERANCE = 1e-5          # relative, F of a resistor chain against its hand value

# High injection takes the model's g_m 10 % below I_C / (n_f V_T) near 3 mA,
# and r_e takes the terminal g_m there near 0.5 mA.
GM_MODEL_LIMIT    = 2e-3        # A
GM_TERMINAL_LIMIT = 0.3e-3      # A

BOLTZMANN = 1.380649e-23        # J/K
CHARGE    = 1.602176634e-19     # C


# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

def corner(name):
    return {entry.name: entry for entry in devices.corners()}[name]


def grid_lines():
    return GRID.read_text().splitlines()


def write(folder, lines):
    path = folder / "table.csv"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def rows_of(lines, name):
    return [index for index, line in enumerate(lines) if line.startswith(name + ",")]


def set_field(lines, row, column, text):
    header = lines[2].split(",")
    fields = lines[row].split(",")
    fields[header.index(column)] = text
    lines[row] = ",".join(fields)
    return lines


def drop_column(lines, column):
    position = lines[2].split(",").index(column)
    return lines[:2] + [",".join(field for number, field in enumerate(line.split(","))
                                 if number != position) for line in lines[2:]]


@pytest.fixture(scope="module")
def committed():
    return devices.load()


# --------------------------------------------------------------------------
# Reader refuses garbled and missing input
# --------------------------------------------------------------------------

GARBLED = {
    "empty file":          (lambda lines: [], "is empty"),
    "comments only":       (lambda lines: lines[:2], "is empty"),
    "header only":         (lambda lines: lines[:3], "holds no rows"),
    "missing column":      (lambda lines: drop_column(lines, "beta"), "missing column beta"),
    "unknown column":      (lambda lines: [lines[0], lines[1], lines[2] + ",noise_db"]
                            + [line + ",1" for line in lines[3:]], "unknown column noise_db"),
    "renamed column":      (lambda lines: lines[:2] + [lines[2].replace("ft_hz", "ft_ghz")]
                            + lines[3:], "unknown column ft_ghz"),
    "text value":          (lambda lines: set_field(lines, 4, "gm_s", "fast"), "not a number"),
    "empty value":         (lambda lines: set_field(lines, 4, "cpi_f", ""), "not a number"),
    "nan value":           (lambda lines: set_field(lines, 4, "ft_hz", "nan"), "not finite"),
    "infinite value":      (lambda lines: set_field(lines, 4, "beta", "inf"), "not finite"),
    "zero value":          (lambda lines: set_field(lines, 4, "rbe_ohm", "0"), "must be positive"),
    "negative value":      (lambda lines: set_field(lines, 4, "cmu_f", "-1e-15"), "must be positive"),
    "short line":          (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0]] + lines[6:],
                            "21 fields, the header has 22"),
    "long line":           (lambda lines: lines[:5] + [lines[5] + ",1"] + lines[6:],
                            "23 fields, the header has 22"),
    "comment in rows":     (lambda lines: lines[:5] + ["# late note"] + lines[5:], "comment line after"),
    "missing corner":      (lambda lines: [line for line in lines if not line.startswith("fast_hot,")],
                            "corner fast_hot missing"),
    "unknown corner":      (lambda lines: [line.replace("slow_hot,", "slow_warm,") for line in lines],
                            "unknown corner slow_warm"),
    "corner lacks a row":  (lambda lines: [line for index, line in enumerate(lines)
                                           if index != rows_of(lines, "slow_cold")[1]],
                            "corner slow_cold lacks currents that corner tt holds"),
    "tt lacks a row":      (lambda lines: [line for index, line in enumerate(lines)
                                           if index != rows_of(lines, "tt")[2]],
                            "corner tt lacks currents that corner slow_cold holds"),
    "corner moved a row":  (lambda lines: set_field(lines, rows_of(lines, "fast_hot")[1], "ic_a", "2e-3"),
                            "corners fast_hot and tt hold different currents"),
    "corner of one row":   (lambda lines: [line for index, line in enumerate(lines)
                                           if index not in rows_of(lines, "fast_cold")[1:]],
                            "corner fast_cold holds 1 current"),
    "repeated current":    (lambda lines: lines + [lines[rows_of(lines, "tt")[0]]],
                            "corner tt repeats a current"),
    "wrong temperature":   (lambda lines: set_field(lines, rows_of(lines, "tt")[0], "temp_c", "25"),
                            "corner tt is not at 27 degC"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_reader_refuses(case, tmp_path):
    edit, message = GARBLED[case]
    path = write(tmp_path, edit(grid_lines()))
    with pytest.raises(devices.DeviceTableError, match=message):
        devices.load(path)


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(devices.DeviceTableError, match="does not exist"):
        devices.load(tmp_path / "absent.csv")


def test_reader_refuses_missing_corner_list(tmp_path):
    with pytest.raises(devices.DeviceTableError, match="corner list unreadable"):
        devices.load(GRID, limits=tmp_path / "absent.toml")


def test_corner_list_refuses_unknown_hbt_section(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nhbt = "nokit"\ntemp = 27\n')
    with pytest.raises(devices.CornerError, match="HBT section 'nokit'"):
        devices.corners(limits)


def test_corner_list_matches_limits_file():
    found = devices.corners()
    assert [entry.name for entry in found] == ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    assert [(entry.hbt, entry.temp) for entry in found] == [
        ("typ", 27), ("wcs", -40), ("wcs", 85), ("bcs", -40), ("bcs", 85)]


# --------------------------------------------------------------------------
# Interpolation in log I_C
# --------------------------------------------------------------------------

def test_grid_point_is_the_row():
    table = devices.load(GRID)
    figures = devices.at(table, "slow_hot", 1e-3)
    assert figures["ic_a"] == 1e-3 and figures["temp_c"] == 85
    assert all(figures[name] == 2.0 for name in devices.NUMBERS if name not in ("ic_a", "temp_c"))


def test_log_mid_point_is_the_mean():
    table = devices.load(GRID)
    low = devices.at(table, "tt", math.sqrt(1e-4 * 1e-3))
    high = devices.at(table, "tt", math.sqrt(1e-3 * 1e-2))
    assert low["gm_s"] == pytest.approx(1.5, rel=1e-12)
    assert high["ft_hz"] == pytest.approx(2.5, rel=1e-12)
    # Linear in I_C would give 1.18 at the first point.
    assert devices.at(table, "tt", 0.55e-3)["gm_s"] == pytest.approx(1 + math.log(5.5) / math.log(10))


def test_table_ends_are_inside():
    table = devices.load(GRID)
    assert devices.at(table, "fast_cold", 1e-4)["beta"] == 1.0
    assert devices.at(table, "fast_cold", 1e-2)["beta"] == 3.0


@pytest.mark.parametrize("current", [0.999e-4, 1.001e-2, 0.0, -1e-3, float("nan"), float("inf")])
def test_current_outside_table_refused(current):
    table = devices.load(GRID)
    with pytest.raises(devices.DeviceTableError, match="outside"):
        devices.at(table, "tt", current)


def test_unknown_corner_refused():
    table = devices.load(GRID)
    with pytest.raises(devices.DeviceTableError, match="corner 'typical'"):
        devices.at(table, "typical", 1e-3)


# --------------------------------------------------------------------------
# Committed table against a fresh ngspice run
# --------------------------------------------------------------------------

def test_committed_table_covers_every_corner(committed):
    assert "Generated by `python3 -m brila.design.characterise`" in devices.TABLE.read_text()
    assert list(committed.corners) == [entry.name for entry in devices.corners()]
    for columns in committed.corners.values():
        assert numpy.allclose(columns["ic_a"], characterise.CURRENTS, rtol=1e-6, atol=0)


def test_committed_row_matches_fresh_run(committed, tmp_path):
    fresh = characterise.characterise(corner("tt"), 0.75e-3, tmp_path / "tt")
    row = devices.at(committed, "tt", 0.75e-3)
    for name in devices.NUMBERS:
        assert_held(fresh[name], row[name], STALE_TOLERANCE)


# --------------------------------------------------------------------------
# Physical sanity of the committed table
# --------------------------------------------------------------------------

def test_gm_follows_collector_current(committed, tmp_path):
    model = characterise.model_parameters(("nf", "tnf", "tnom"), tmp_path / "model")
    for name, columns in committed.corners.items():
        junction = columns["temp_c"] + characterise.KELVIN + columns["dtemp_k"]
        n_f = model["nf"] * (1 + model["tnf"] * (junction - model["tnom"] - characterise.KELVIN))
        ideal = columns["ic_a"] / (n_f * BOLTZMANN * junction / CHARGE)
        for current, gm, gm_model, reference in zip(columns["ic_a"], columns["gm_s"],
                                                    columns["gm_model_s"], ideal):
            assert gm < gm_model, (name, current)
            if current <= GM_MODEL_LIMIT:
                assert within(gm_model, reference, GM_TOLERANCE), (name, current, gm_model, reference)
            if current <= GM_TERMINAL_LIMIT:
                assert within(gm, reference, GM_TOLERANCE), (name, current, gm, reference)


def test_ft_rises_up_to_its_peak(committed):
    for name, columns in committed.corners.items():
        f_t = columns["ft_hz"]
        peak = int(numpy.argmax(f_t))
        assert columns["ic_a"][peak] >= characterise.NOISE_CURRENT, name
        assert numpy.all(numpy.diff(f_t[: peak + 1]) > 0), name
        assert numpy.all(columns["ft_unity_hz"] > f_t), name


def test_beta_in_the_kit_order(committed, tmp_path):
    # At 27 degC, as the kit orders its sections
    beta = {hbt: characterise.characterise(devices.Corner(f"{hbt}_27", hbt, 27.0), 0.75e-3,
                                           tmp_path / hbt)["beta"]
            for hbt in ("wcs", "bcs")}
    typical = devices.at(committed, "tt", 0.75e-3)["beta"]
    assert beta["wcs"] < typical < beta["bcs"]

    # The corners pair by temperature; cold raises beta more than the
    # section does, so slow_cold is above tt.
    table = committed.corners
    assert numpy.all(table["slow_cold"]["beta"] < table["fast_cold"]["beta"])
    assert numpy.all(table["slow_hot"]["beta"] < table["fast_hot"]["beta"])
    assert numpy.all(table["slow_hot"]["beta"] < table["tt"]["beta"])
    assert numpy.all(table["tt"]["beta"] < table["fast_cold"]["beta"])


# --------------------------------------------------------------------------
# Small-signal helpers on made-up values
# --------------------------------------------------------------------------

def test_input_fit_recovers_series_resistance():
    series, conductance, capacitance = 7.0, 3e-5, 5e-14
    y11 = [1 / (series + 1 / (conductance + 2j * math.pi * frequency * capacitance))
           for frequency in (5e8, 2.44e9)]
    found = characterise.input_fit(*y11, 5e8, 2.44e9)
    assert found == pytest.approx((series, conductance, capacitance), rel=1e-8)


def test_input_fit_refuses_a_falling_input_resistance():
    y11 = [1 / (1e4 - 1j * 1e3), 1 / (2e4 - 1j * 2e2)]
    with pytest.raises(characterise.CharacteriseError, match="does not fit"):
        characterise.input_fit(*y11, 5e8, 2.44e9)


def test_unity_crossing_of_a_single_pole():
    frequencies = numpy.logspace(9, 12, 31)
    assert characterise.unity_crossing(frequencies, 8e10 / frequencies) == pytest.approx(8e10, rel=1e-12)


@pytest.mark.parametrize("magnitudes, message", [
    (numpy.full(31, 2.0), "stays above 1"),
    (numpy.full(31, 0.5), "lies below the sweep"),
    (numpy.r_[numpy.full(15, 2.0), numpy.nan, numpy.full(15, 0.5)], "bad value"),
])
def test_unity_crossing_refuses(magnitudes, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.unity_crossing(numpy.logspace(9, 12, 31), magnitudes)


# --------------------------------------------------------------------------
# ngspice runs that cannot be read
# --------------------------------------------------------------------------

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(characterise.CharacteriseError, match="not on PATH"):
        characterise.characterise(corner("tt"), 0.75e-3, tmp_path / "run")


def test_failed_deck_fails(tmp_path):
    deck = "* bad deck\nX1 c b 0 0 nokit_npn\n.control\nop\n.endc\n.end\n"
    with pytest.raises(characterise.CharacteriseError):
        characterise.run_deck(deck, tmp_path / "run")


def test_run_folder_is_not_reused(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(characterise.CharacteriseError, match="exists already"):
        characterise.run_deck("* empty\n.end\n", tmp_path / "run")


@pytest.mark.parametrize("log, message", [
    ("v(c) = 5.5e-01\n", "printed no v\\(b\\)"),
    ("v(c) = 5.5e-01\nv(b) = 7.8e-01\nv(c) = 5.5e-01\n", "printed v\\(c\\) twice"),
    ("v(c) = 5.5e-01\nv(b) = -nan\n", "printed v\\(b\\) not finite"),
    ("v(c) = 5.5e-01\nv(b) = 7.8e-0l\n", "printed v\\(b\\) = 7.8e-0l"),
])
def test_garbled_log_fails(log, message, tmp_path):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.need(characterise.printed(log, tmp_path), ["v(c)", "v(b)"], tmp_path)


# --------------------------------------------------------------------------
# Noise factor against source resistance
# --------------------------------------------------------------------------

# Series 10 ohm, shunt 1 kohm, noiseless transconductance: referred to the
# source, F = 1 + R_x / R_S + (R_S + R_x)^2 / (R_S R_p).
SERIES, SHUNT = 10.0, 1000.0
CHAIN = f"Rx b n {SERIES:g}\nRp n 0 {SHUNT:g}\nGm c 0 n 0 0.03"


def chain_factor(r_s):
    return 1 + SERIES / r_s + (r_s + SERIES) ** 2 / (r_s * SHUNT)


def test_noise_of_resistor_chain(tmp_path):
    sweep = characterise.noise_factor(tmp_path, resistances=(20.0, 50.0, 100.0, 200.0, 500.0),
                                      body=CHAIN)
    assert sweep.temperature == pytest.approx(300.15)
    for r_s, factor in zip(sweep.resistances, sweep.factors):
        assert_held(factor, chain_factor(r_s), NOISE_TOLERANCE)

    r_opt = math.sqrt(SERIES * (SERIES + SHUNT))
    assert_held(sweep.r_s_opt, r_opt, NOISE_TOLERANCE)
    assert_held(sweep.f_min, chain_factor(r_opt), NOISE_TOLERANCE)
    assert_held(sweep.f_min_complex, chain_factor(r_opt), NOISE_TOLERANCE)
    assert abs(sweep.z_s_opt.imag) < NOISE_TOLERANCE * r_opt


def test_noise_of_resistor_chain_behind_inductor(tmp_path):
    inductance = 5e-9
    body = f"Lx b m {inductance:g}\nRx m n {SERIES:g}\nRp n 0 {SHUNT:g}\nGm c 0 n 0 0.03"
    sweep = characterise.noise_factor(tmp_path, resistances=(20.0, 50.0, 100.0, 200.0, 500.0),
                                      body=body)
    r_opt = math.sqrt(SERIES * (SERIES + SHUNT))
    assert_held(sweep.z_s_opt.imag, -2 * math.pi * 2.44e9 * inductance, NOISE_TOLERANCE)
    assert_held(sweep.z_s_opt.real, r_opt, NOISE_TOLERANCE)
    assert_held(sweep.f_min_complex, chain_factor(r_opt), NOISE_TOLERANCE)
    assert sweep.f_min > sweep.f_min_complex


def test_noise_of_device(tmp_path):
    sweep = characterise.noise_factor(tmp_path)
    assert 1.0 < sweep.f_min_complex < sweep.f_min <= min(sweep.factors)
    assert sweep.resistances[0] < sweep.r_s_opt < sweep.resistances[-1]
    assert sweep.factors[0] > sweep.factors[len(sweep.factors) // 2] < sweep.factors[-1]


def test_noise_fit_tolerance_edge(monkeypatch):
    impedances = [complex(r, 0) for r in (20.0, 50.0, 100.0, 200.0, 500.0)] + [complex(100.0, 80.0)]
    voltage, current, correlation = 4e-19, 5e-25, complex(-1e-22, 2e-22)
    powers = [voltage + current * abs(z) ** 2 + 2 * (z.conjugate() * correlation).real
              for z in impedances]
    powers[2] *= 1 + 1e-5
    measured = numpy.asarray(powers)

    design = numpy.column_stack([numpy.ones(6), numpy.abs(impedances) ** 2,
                                 2 * numpy.real(impedances), 2 * numpy.imag(impedances)])
    solution, *_ = numpy.linalg.lstsq(design / measured[:, None], numpy.ones(6), rcond=None)
    residual = float(numpy.max(numpy.abs(design @ solution / measured - 1.0)))

    monkeypatch.setattr(characterise, "NOISE_FIT_TOLERANCE", residual * 1.01)
    characterise.noise_parameters(impedances, measured, 300.15)
    monkeypatch.setattr(characterise, "NOISE_FIT_TOLERANCE", residual * 0.99)
    with pytest.raises(characterise.CharacteriseError, match="two-port form"):
        characterise.noise_parameters(impedances, measured, 300.15)


def test_noise_needs_a_reactive_run():
    impedances = [complex(r, 0) for r in (20.0, 50.0, 100.0, 200.0)]
    with pytest.raises(characterise.CharacteriseError, match="second source reactance"):
        characterise.noise_parameters(impedances, [1e-18] * 4, 300.15)
