# ==========================================================================
# test_feedback.py  stated values of the HEMT feedback paper
# ==========================================================================
import dataclasses
import re
import subprocess
import sys

import numpy
import pytest
from scipy.optimize import brentq

from brila.design import feedback
from tolerance import within

# 5.375, 268.75 and 7.75 follow exactly from the model values, so only
# floating-point error is left.
EXACT = 1e-9

# 1.338 is printed to four figures, a unit in the last of them is 0.07 %.
FOUR_FIGURES = 0.001

# A unit in the third printed figure is at most 0.7 % of the three-figure
# values here (135 ohm). A whole unit is allowed rather than half, because
# the paper cuts some values instead of rounding them.
THREE_FIGURES = 0.01

# A unit in the second printed figure is 1.2 to 2.2 % of the two-figure
# values here, 0.057 being 0.0576 cut. 2 % is used for all of them.
TWO_FIGURES = 0.02

# Half a unit of a single printed figure is 8 % of the bracket 6, 10 % of
# the five of Eq. 12 and 17 % of 30 pH. 10 % still refuses a factor of 2.
ONE_FIGURE = 0.10

TOLERANCES = (EXACT, FOUR_FIGURES, THREE_FIGURES, TWO_FIGURES, ONE_FIGURE)

F            = feedback.CHECK_FREQUENCY
TEXT_C_GS    = feedback.TEXT_C_GS       # 113 fF
CAPTION_C_GS = feedback.C_GS            # 115 fF
TEXT_R_DS    = feedback.TEXT_R_DS       # 50 ohm
CAPTION_R_DS = feedback.R_DS            # 42 ohm
C_FB         = 457e-15                  # F, Eq. 23 as printed
L_FB         = 200e-12                  # H, Fig. 7 and 8


# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

def assert_reproduced(value, stated, tolerance):
    """Within tolerance, and the comparison refuses a value just past it, off by 2 or negated."""
    assert within(value, stated, tolerance), (value, stated, value / stated - 1)
    for past in (1 + 1.01 * tolerance, 1 - 1.01 * tolerance, 1 + tolerance + 0.01):
        assert not within(stated * past, stated, tolerance)
    for wrong in (2 * value, value / 2, -value):
        assert not within(wrong, stated, tolerance)


def assert_refused(value, stated, tolerance):
    assert not within(value, stated, tolerance), (value, stated, value / stated - 1)


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

@pytest.mark.parametrize("tolerance", TOLERANCES)
def test_comparison_edges(tolerance):
    stated = 194e-12
    assert within(stated * (1 + 0.99 * tolerance), stated, tolerance)
    assert within(stated * (1 - 0.99 * tolerance), stated, tolerance)
    assert not within(stated * (1 + 1.01 * tolerance), stated, tolerance)
    assert not within(stated * (1 - 1.01 * tolerance), stated, tolerance)
    assert not within(stated * (1 + tolerance + 0.01), stated, tolerance)


def test_comparison_refuses_garbled_values():
    assert not within(float("nan"), 5.375, ONE_FIGURE)
    assert not within(-5.375, 5.375, ONE_FIGURE)
    assert not within(2 * 5.375, 5.375, ONE_FIGURE)
    with pytest.raises(AssertionError):
        assert_reproduced(5.375 * (1 + 1.01 * EXACT), 5.375, EXACT)


# --------------------------------------------------------------------------
# Transistor model
# --------------------------------------------------------------------------

def test_caption_values_are_the_defaults():
    hemt = feedback.Hemt()
    assert (hemt.c_gs, hemt.c_gd, hemt.g_m) == (115e-15, 59e-15, 0.175)
    assert (hemt.r_ds, hemt.c_ds) == (42.0, 10e-15)
    assert (hemt.c_g, hemt.r_g, hemt.l_g) == (8e-15, 3.4, 13e-12)
    assert (hemt.c_d, hemt.r_d, hemt.l_d) == (8e-15, 2.4, 14e-12)
    assert (hemt.r_s, hemt.l_s, hemt.r_i, hemt.tau) == (0.8, 3e-12, 0.0, 0.0)
    assert (hemt.v_d, hemt.i_d) == (0.6, 12e-3)
    assert feedback.Z0 == 50.0
    assert (feedback.C_GS, feedback.R_DS) == (115e-15, 42.0)


def test_model_holds_fifteen_elements_and_the_bias():
    names = [field.name for field in dataclasses.fields(feedback.Hemt)]
    assert len(names) == 15 + 2


def test_text_values_change_only_c_gs_and_r_ds():
    caption = dataclasses.asdict(feedback.TRW_200UM)
    text = dataclasses.asdict(feedback.TRW_200UM_TEXT)
    changed = {name for name in caption if caption[name] != text[name]}
    assert changed == {"c_gs", "r_ds"}
    assert (text["c_gs"], text["r_ds"]) == (113e-15, 50.0)


def test_model_is_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        feedback.TRW_200UM.c_gs = 113e-15


@pytest.mark.parametrize("name, value", [
    ("c_gs", 0.0), ("c_gd", -59e-15), ("g_m", float("nan")), ("r_ds", 0.0),
    ("c_ds", -1e-15), ("l_g", "13 pH"), ("r_i", None),
])
def test_model_refuses_bad_values(name, value):
    with pytest.raises(ValueError, match=name):
        feedback.Hemt(**{name: value})


# --------------------------------------------------------------------------
# Resistive feedback, Section II
# --------------------------------------------------------------------------

def test_miller_factor_needs_50_ohm():
    assert_reproduced(feedback.miller_factor(r_ds=TEXT_R_DS), 5.375, EXACT)
    assert_refused(feedback.miller_factor(r_ds=CAPTION_R_DS), 5.375, TWO_FIGURES)
    assert feedback.miller_factor() > 1


def test_printed_form_of_eq3_is_not_the_factor():
    # Eq. 3 prints G_m [1 + (R_ds || Z0)], which adds ohms to 1.
    printed = feedback.G_M * (1 + TEXT_R_DS * feedback.Z0 / (TEXT_R_DS + feedback.Z0))
    assert_refused(printed, 5.375, ONE_FIGURE)


def test_equivalent_feedback_resistance_needs_50_ohm():
    assert_reproduced(feedback.equivalent_feedback_resistance(r_ds=TEXT_R_DS), 268.75, EXACT)
    assert_refused(feedback.equivalent_feedback_resistance(r_ds=CAPTION_R_DS), 268.75, TWO_FIGURES)


def test_noise_factor_is_eq5_bracket_over_g_m_squared():
    assert_reproduced(feedback.feedback_noise_factor(270.0), 1.338, FOUR_FIGURES)
    bracket = (1 / 50 + 2 / 270 + 0.175) ** 2
    assert_refused(bracket, 1.338, ONE_FIGURE)


def test_feedback_resistor_temperature():
    temperature = feedback.feedback_resistor_temperature(270.0)
    assert_reproduced(temperature, 74.0, TWO_FIGURES)
    assert temperature < feedback.T_AMBIENT
    assert feedback.feedback_resistor_temperature(270.0, susceptance=0.01) > temperature


# --------------------------------------------------------------------------
# Inductive feedback, Section III.A
# --------------------------------------------------------------------------

def test_eq7_ratio_needs_113_ff():
    def ratio(c_gs):
        simple = feedback.simple_feedback_inductance(c_gs)
        return feedback.inductor_capacitor_product(F, simple, c_gs)
    assert_reproduced(ratio(TEXT_C_GS), 0.057, TWO_FIGURES)
    assert_refused(ratio(CAPTION_C_GS), 0.057, TWO_FIGURES)
    assert ratio(TEXT_C_GS) > 0.057     # cut, not rounded


@pytest.mark.parametrize("c_gs", [TEXT_C_GS, CAPTION_C_GS])
def test_simple_inductance_is_30_ph(c_gs):
    assert_reproduced(feedback.simple_feedback_inductance(c_gs), 30e-12, ONE_FIGURE)


def test_eq10_ratio():
    simple = feedback.simple_feedback_inductance(TEXT_C_GS)
    ratio = feedback.inductor_load_ratio(F, simple)
    assert_reproduced(ratio, 0.081, TWO_FIGURES)
    assert_reproduced(ratio, 2 * numpy.pi * F * TEXT_C_GS / feedback.G_M, EXACT)


@pytest.mark.parametrize("c_gs", [TEXT_C_GS, CAPTION_C_GS])
def test_miller_ratio_is_one_fifth(c_gs):
    ratio = feedback.miller_ratio(c_gs)
    assert_reproduced(ratio, 1 / 5, ONE_FIGURE)
    assert_reproduced(1 / ratio, 5.0, ONE_FIGURE)


@pytest.mark.parametrize("c_gs", [TEXT_C_GS, CAPTION_C_GS])
def test_miller_bracket_is_six(c_gs):
    assert_reproduced(feedback.miller_bracket(c_gs), 6.0, ONE_FIGURE)


def test_194_ph_needs_113_ff_and_the_bracket_rounded_to_6():
    def inductance(c_gs, bracket=None):
        return feedback.miller_feedback_inductance(c_gs, bracket=bracket)
    rounded = feedback.PAPER_BRACKET
    assert_reproduced(inductance(TEXT_C_GS, rounded), 194e-12, THREE_FIGURES)
    assert_refused(inductance(CAPTION_C_GS, rounded), 194e-12, THREE_FIGURES)
    assert_refused(inductance(TEXT_C_GS), 194e-12, THREE_FIGURES)
    assert_refused(inductance(CAPTION_C_GS), 194e-12, THREE_FIGURES)


def test_miller_inductance_is_six_times_the_simple_one():
    miller = feedback.miller_feedback_inductance(TEXT_C_GS)
    assert_reproduced(miller / feedback.simple_feedback_inductance(TEXT_C_GS), 6.0, ONE_FIGURE)


def test_eq15_reactance_and_ratios():
    assert_reproduced(feedback.inductive_reactance(F, 194e-12), 24.0, TWO_FIGURES)

    # Eq. 15 calls both terms much less than one. They are about a third and a half.
    product = feedback.inductor_capacitor_product(F, 194e-12, TEXT_C_GS)
    assert_reproduced(product, 0.3462, THREE_FIGURES)
    assert_reproduced(feedback.inductor_load_ratio(F, 194e-12), 0.4876, THREE_FIGURES)


@pytest.mark.parametrize("c_gs", [TEXT_C_GS, CAPTION_C_GS])
def test_39_5_ohm_needs_50_ohm(c_gs):
    def resistance(r_ds):
        return feedback.drain_input_resistance(194e-12, c_gs, r_ds=r_ds)
    assert_reproduced(resistance(TEXT_R_DS), 39.5, THREE_FIGURES)
    assert_refused(resistance(CAPTION_R_DS), 39.5, THREE_FIGURES)


@pytest.mark.parametrize("c_gs", [TEXT_C_GS, CAPTION_C_GS])
def test_246_ph_needs_50_ohm(c_gs):
    def inductance(r_ds):
        return feedback.drain_feedback_inductance(c_gs, r_ds=r_ds)
    assert_reproduced(inductance(TEXT_R_DS), 246e-12, THREE_FIGURES)
    assert_refused(inductance(CAPTION_R_DS), 246e-12, THREE_FIGURES)


def test_246_ph_by_the_paper_scaling():
    assert_reproduced(194e-12 * 50 / 39.5, 246e-12, THREE_FIGURES)


def test_fig5_250_ph():
    inductance = feedback.drain_feedback_inductance(TEXT_C_GS, r_ds=TEXT_R_DS)
    assert_reproduced(inductance, 250e-12, TWO_FIGURES)


def test_each_inductance_gives_z0():
    frequencies = numpy.array([1e9, 5e9, 20e9])
    simple = feedback.simple_feedback_inductance(TEXT_C_GS)
    miller = feedback.miller_feedback_inductance(TEXT_C_GS)
    drain = feedback.drain_feedback_inductance(TEXT_C_GS, r_ds=TEXT_R_DS)
    for value in feedback.simple_input_impedance(frequencies, simple, TEXT_C_GS).real:
        assert_reproduced(value, feedback.Z0, EXACT)
    for value in feedback.miller_input_impedance(frequencies, miller, TEXT_C_GS).real:
        assert_reproduced(value, feedback.Z0, EXACT)
    resistance = feedback.drain_input_resistance(drain, TEXT_C_GS, r_ds=TEXT_R_DS)
    assert_reproduced(resistance, feedback.Z0, EXACT)


def test_miller_current_lowers_input_resistance():
    simple = feedback.simple_input_impedance(F, 194e-12, TEXT_C_GS)
    miller = feedback.miller_input_impedance(F, 194e-12, TEXT_C_GS)
    assert 0 < miller.real < simple.real
    assert simple.imag < 0 and miller.imag < 0
    assert_reproduced(simple.real / miller.real, feedback.miller_bracket(TEXT_C_GS), EXACT)


def test_degradation_factor_is_below_one():
    gamma = feedback.degradation_factor(TEXT_R_DS)
    assert_reproduced(gamma, 0.5, EXACT)
    assert 0 < feedback.degradation_factor(CAPTION_R_DS) < gamma < 1

    complex_gamma = feedback.complex_degradation_factor(F, 246e-12, TEXT_R_DS)
    assert complex_gamma.imag < 0
    assert 0 < abs(complex_gamma) < gamma


def test_drain_resistance_lowers_input_resistance():
    miller = feedback.miller_input_impedance(F, 194e-12, TEXT_C_GS)
    drain = feedback.drain_input_resistance(194e-12, TEXT_C_GS, r_ds=TEXT_R_DS)
    assert 0 < drain < miller.real


def test_drain_impedance_forms_agree():
    resistance = feedback.drain_input_resistance(246e-12, TEXT_C_GS, r_ds=TEXT_R_DS)
    for frequency in (1e9, 20e9):
        approximate = feedback.drain_input_impedance(frequency, 246e-12, TEXT_C_GS, r_ds=TEXT_R_DS,
                                                     approximate=True)
        assert_reproduced(approximate.real, resistance, EXACT)
        assert approximate.imag < 0

    # The j omega L_FB that Eq. 17 drops from gamma makes the Miller bracket
    # complex, and its imaginary part over j omega C_gs is a real term that
    # does not vanish at low frequency.
    c_gs, c_gd, g_m, z0 = TEXT_C_GS, feedback.C_GD, feedback.G_M, feedback.Z0
    r_ds, l_fb = TEXT_R_DS, 246e-12
    gamma = r_ds / (r_ds + z0)
    bracket = 1 + c_gd / c_gs * (1 + gamma * g_m * z0)
    term = c_gd / c_gs * g_m * z0 * gamma * l_fb / ((r_ds + z0) * c_gs * bracket ** 2)
    exact = feedback.drain_input_impedance(1e6, l_fb, c_gs, r_ds=r_ds)
    assert_reproduced(exact.real - resistance, term, 1e-4)
    for frequency in (1e9, 5e9, 20e9):
        assert feedback.drain_input_impedance(frequency, l_fb, c_gs, r_ds=r_ds).real > resistance


# --------------------------------------------------------------------------
# Capacitive feedback, Section III.B
# --------------------------------------------------------------------------

def test_eq20_susceptance():
    assert_reproduced(feedback.capacitive_susceptance(F, feedback.C_GD), 7.4e-3, TWO_FIGURES)
    assert feedback.capacitive_susceptance(F, feedback.C_GD) < feedback.G_M / 10


def test_feedback_capacitance_is_457_ff():
    capacitance = feedback.feedback_capacitance()
    assert_reproduced(capacitance / feedback.C_GD, 7.75, EXACT)
    assert_reproduced(capacitance, 457e-15, THREE_FIGURES)
    assert capacitance > 0


def test_feedback_capacitance_gives_z0():
    capacitance = feedback.feedback_capacitance()
    for frequency in (1e8, 5e9, 20e9):
        approximate = feedback.capacitive_input_admittance(frequency, capacitance)
        exact = feedback.capacitive_input_admittance(frequency, capacitance, approximate=False)
        assert_reproduced(approximate.real, 1 / feedback.Z0, EXACT)
        assert_reproduced(exact.real, approximate.real, EXACT)
        assert 0 < exact.imag < approximate.imag


def test_capacitive_inductance_is_49_ph():
    assert_reproduced(feedback.capacitive_feedback_inductance(TEXT_C_GS), 49e-12, TWO_FIGURES)


def test_capacitive_inductance_flattens_the_input():
    frequencies = numpy.linspace(0.1e9, 20e9, 21)
    matched = feedback.capacitive_feedback_inductance()
    impedance = feedback.capacitive_input_impedance(frequencies, matched)
    assert numpy.allclose(impedance, feedback.Z0, rtol=EXACT, atol=0)
    assert numpy.all(feedback.capacitive_input_impedance(frequencies, 0.5 * matched).imag < 0)
    assert numpy.all(feedback.capacitive_input_impedance(frequencies, 2 * matched).imag > 0)
    assert numpy.all(feedback.capacitive_input_impedance(frequencies, 0.0).real <= feedback.Z0)


def test_6_1_ohm_needs_113_ff():
    def reactance(c_gs):
        return feedback.inductive_reactance(F, feedback.capacitive_feedback_inductance(c_gs))
    assert_reproduced(reactance(TEXT_C_GS), 6.1, TWO_FIGURES)
    assert_refused(reactance(CAPTION_C_GS), 6.1, TWO_FIGURES)
    assert reactance(TEXT_C_GS) > 6.15     # cut, not rounded


def test_0_045_is_not_omega_squared_l_c_gs():
    for c_gs in (TEXT_C_GS, CAPTION_C_GS):
        inductance = feedback.capacitive_feedback_inductance(c_gs)
        product = feedback.inductor_capacitor_product(F, inductance, c_gs)
        assert_refused(product, 0.045, ONE_FIGURE)
        assert_reproduced(product, 0.0877 if c_gs == TEXT_C_GS else 0.0903, THREE_FIGURES)

    # With C_gd in place of C_gs the product is the printed one.
    inductance = feedback.capacitive_feedback_inductance(TEXT_C_GS)
    product = feedback.inductor_capacitor_product(F, inductance, feedback.C_GD)
    assert_reproduced(product, 0.045, TWO_FIGURES)


def test_reactances_at_20_ghz():
    for c_gs in (TEXT_C_GS, CAPTION_C_GS):
        assert_reproduced(feedback.capacitive_reactance(F, c_gs), 70.0, TWO_FIGURES)
    assert_reproduced(feedback.capacitive_reactance(F, feedback.C_GD), 135.0, THREE_FIGURES)


def test_18_5_ohm_is_not_the_reactance_of_457_ff():
    reactance = feedback.capacitive_reactance(F, C_FB)
    assert_refused(reactance, 18.5, TWO_FIGURES)
    assert_reproduced(reactance, 17.41, THREE_FIGURES)
    assert_reproduced(feedback.capacitive_reactance(F, 430e-15), 18.5, THREE_FIGURES)


def test_matching_constant_needs_50_ohm():
    assert_reproduced(feedback.matching_constant(r_ds=TEXT_R_DS), 0.051, TWO_FIGURES)
    assert_refused(feedback.matching_constant(r_ds=CAPTION_R_DS), 0.051, TWO_FIGURES)


def test_matching_frequency_needs_50_ohm():
    assert_reproduced(feedback.matching_frequency(C_FB, L_FB, r_ds=TEXT_R_DS), 5.3e9, TWO_FIGURES)
    assert_refused(feedback.matching_frequency(C_FB, L_FB, r_ds=CAPTION_R_DS), 5.3e9, TWO_FIGURES)
    assert_reproduced(feedback.matching_frequency(C_FB, L_FB, r_ds=TEXT_R_DS),
                      0.051 / numpy.sqrt(L_FB * C_FB), TWO_FIGURES)


def test_matching_frequency_falls_with_either_reactance():
    frequency = feedback.matching_frequency
    assert frequency(C_FB, 100e-12) > frequency(C_FB, 200e-12)
    assert frequency(C_FB, 200e-12) > frequency(2 * C_FB, 200e-12)
    assert frequency(C_FB, 200e-12) < frequency(0.5 * C_FB, 200e-12)


def test_miller_admittance_resonates_at_f0():
    f0 = feedback.matching_frequency(C_FB, L_FB, r_ds=TEXT_R_DS)

    def branch(frequency):
        omega = 2 * numpy.pi * frequency
        admittance = feedback.miller_admittance(frequency, C_FB, L_FB, r_ds=TEXT_R_DS)
        return admittance - 1j * omega * feedback.C_GD

    resistance, _, _ = feedback.miller_branch(C_FB, L_FB, r_ds=TEXT_R_DS)
    assert_reproduced(branch(f0).real, 1 / resistance, EXACT)
    assert abs(branch(f0).imag) < EXACT * branch(f0).real
    assert branch(0.5 * f0).imag > 0
    assert branch(2 * f0).imag < 0
    assert feedback.miller_admittance(f0, C_FB, L_FB, r_ds=TEXT_R_DS).real > 0


def test_bandwidth_constant_needs_50_ohm():
    assert_reproduced(feedback.bandwidth_constant(r_ds=TEXT_R_DS), 2.55, THREE_FIGURES)
    assert_refused(feedback.bandwidth_constant(r_ds=CAPTION_R_DS), 2.55, THREE_FIGURES)


def test_matching_bandwidth_is_the_half_power_width():
    resistance, inductance, capacitance = feedback.miller_branch(C_FB, L_FB, r_ds=TEXT_R_DS)
    f0 = feedback.matching_frequency(C_FB, L_FB, r_ds=TEXT_R_DS)
    bandwidth = feedback.matching_bandwidth(L_FB, r_ds=TEXT_R_DS)

    def excess(frequency):
        omega = 2 * numpy.pi * frequency
        return (omega * inductance - 1 / (omega * capacitance)) ** 2 - resistance ** 2

    lower = brentq(excess, f0 / 100, f0, xtol=1, rtol=1e-14, maxiter=200)
    upper = brentq(excess, f0, 100 * f0, xtol=1, rtol=1e-14, maxiter=200)
    assert_reproduced(upper - lower, bandwidth, 1e-9)
    assert_reproduced(bandwidth, 2 * numpy.pi * f0 ** 2 * C_FB * TEXT_R_DS, 1e-12)
    assert_reproduced(bandwidth, 4.081e9, THREE_FIGURES)


# --------------------------------------------------------------------------
# Derivations
# --------------------------------------------------------------------------

@pytest.mark.parametrize("derivation", feedback.DERIVATIONS, ids=lambda function: function.__name__)
def test_derivation_holds(derivation):
    assert derivation() == 0


# --------------------------------------------------------------------------
# Invalid input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("function, arguments, name", [
    (feedback.simple_feedback_inductance, {"c_gs": 0.0}, "c_gs"),
    (feedback.simple_feedback_inductance, {"g_m": -0.175}, "g_m"),
    (feedback.simple_feedback_inductance, {"z0": 0.0}, "z0"),
    (feedback.miller_feedback_inductance, {"c_gd": -59e-15}, "c_gd"),
    (feedback.miller_feedback_inductance, {"bracket": 0.0}, "bracket"),
    (feedback.miller_bracket, {"gamma": -0.5}, "gamma"),
    (feedback.drain_feedback_inductance, {"r_ds": 0.0}, "r_ds"),
    (feedback.drain_input_resistance, {"l_fb": -1e-12}, "l_fb"),
    (feedback.feedback_capacitance, {"g_m": 0.02}, r"g_m \* z0"),
    (feedback.feedback_capacitance, {"g_m": 0.01}, r"g_m \* z0"),
    (feedback.feedback_capacitance, {"c_gd": 0.0}, "c_gd"),
    (feedback.capacitive_feedback_inductance, {"c_gs": float("nan")}, "c_gs"),
    (feedback.matching_frequency, {"c_fb": 0.0, "l_fb": 200e-12}, "c_fb"),
    (feedback.matching_frequency, {"c_fb": 457e-15, "l_fb": 0.0}, "l_fb"),
    (feedback.matching_bandwidth, {"l_fb": 200e-12, "r_ds": float("inf")}, "r_ds"),
    (feedback.miller_admittance, {"frequency": 0.0, "c_fb": 457e-15, "l_fb": 200e-12}, "frequency"),
    (feedback.miller_admittance, {"frequency": 1e9, "c_fb": -457e-15, "l_fb": 200e-12}, "c_fb"),
    (feedback.simple_input_impedance, {"frequency": 1e9, "l_fb": -1e-12}, "l_fb"),
    (feedback.capacitive_input_impedance, {"frequency": -1e9, "l_fb": 49e-12}, "frequency"),
    (feedback.inductive_reactance, {"frequency": "20 GHz", "inductance": 1e-12}, "frequency"),
    (feedback.capacitive_reactance, {"frequency": 1e9, "capacitance": None}, "capacitance"),
    (feedback.miller_factor, {"r_ds": -42.0}, "r_ds"),
    (feedback.feedback_noise_factor, {"r_fb": 0.0}, "r_fb"),
    (feedback.feedback_resistor_temperature, {"r_fb": 270.0, "g_g": 0.0}, "g_g"),
    (feedback.feedback_resistor_temperature, {"r_fb": 270.0, "t_ambient": -300.0}, "t_ambient"),
])
def test_invalid_input_names_the_parameter(function, arguments, name):
    with pytest.raises(ValueError, match=name):
        function(**arguments)


def test_zero_feedback_inductance_is_allowed_where_the_paper_plots_it():
    assert feedback.simple_input_impedance(1e9, 0.0).real == 0
    assert feedback.capacitive_input_impedance(1e9, 0.0).real > 0


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

ROW = re.compile(r"^(?P<quantity>\S.{36}\S?)\s+(?P<stated>\S+(?: \S+)?)"
                 r"\s+(?P<recomputed>\S+(?: \S+)?)"
                 r"\s+(?P<difference>[+-]\d+\.\d\d %)  (?P<model>\S.*)$")


def test_table_has_one_fixed_line_a_row():
    lines = feedback.table().splitlines()
    rows = feedback.rows()
    column_end = lines[2].index("difference") + len("difference")
    assert lines[2].split() == ["quantity", "stated", "recomputed", "difference", "model"]
    assert len(lines) == 4 + len(rows)
    for line, row in zip(lines[4:], rows):
        match = ROW.match(line)
        assert match, line
        assert match["stated"] == row.stated
        assert match["model"] == row.model
        percent = float(match["difference"].split()[0])
        assert percent == pytest.approx(100 * row.difference, abs=0.005)
        assert line.index(match["difference"]) + len(match["difference"]) == column_end


def test_table_covers_every_stated_value():
    stated = {row.stated for row in feedback.rows()}
    assert stated == {
        "5.375", "268.75 ohm", "1.338", "74 K", "0.057", "30 pH", "0.081", "1/5", "6", "194 pH",
        "24 ohm", "39.5 ohm", "246 pH", "250 pH", "7.4 mS", "7.75", "457 fF", "49 pH", "6.1 ohm",
        "0.045", "70 ohm", "135 ohm", "18.5 ohm", "0.051", "5.3 GHz", "2.55 ohm",
    }


def test_table_rows_agree_with_the_functions():
    rows = {(row.quantity, row.model): row for row in feedback.rows()}
    row = rows[("Eq. 18 Re[Z_in] at 194 pH", "C_gs 113 fF, R_ds 50 ohm")]
    assert row.value == 39.5
    assert row.recomputed == feedback.drain_input_resistance(194e-12, TEXT_C_GS, r_ds=TEXT_R_DS)
    assert rows[("Eq. 12 (C_gs/C_gd)/(1 + G_m Z0)", "C_gs 115 fF")].value == 0.2
    assert rows[("Eq. 23 C_FB", "C_gd 59 fF")].value == pytest.approx(457e-15, rel=EXACT)


def test_table_is_stable():
    assert feedback.table() == feedback.table()


def test_module_entry_prints_the_table():
    result = subprocess.run([sys.executable, "-m", "brila.design.feedback"], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == feedback.table() + "\n"


def test_entry_refuses_unknown_arguments(capsys):
    with pytest.raises(SystemExit) as exit:
        feedback.main(["--frequency", "2.44e9"])
    assert exit.value.code == 2
