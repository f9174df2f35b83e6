# ==========================================================================
# test_tfd.py  TFD equations against derivations and hand values
# ==========================================================================
import math

import pytest

from brila.design import tfd, tfd_example
from tolerance import within

# Hand values here are typed to four figures or more, so 0.5 % separates a
# rounding slip from a real change and is far inside a factor of 2.
HAND = 0.005

# The paper prints two or three figures; a stated value that agrees does so
# within 2 %, or within 0.05 dB for a figure in dB.
STATED = 0.02
STATED_DB = 0.05

# The nodal solve and the closed form differ only by rounding.
NODAL = 1e-9

FREQUENCY = 2.4e9
OMEGA = 2 * math.pi * FREQUENCY


def within_db(value, reference, tolerance):
    return abs(value - reference) <= tolerance


# --------------------------------------------------------------------------
# Comparison helpers at their edges
# --------------------------------------------------------------------------

@pytest.mark.parametrize("tolerance", [HAND, STATED, NODAL])
def test_relative_band_edges(tolerance):
    assert within(1 + 0.99 * tolerance, 1.0, tolerance)
    assert within(1 - 0.99 * tolerance, 1.0, tolerance)
    assert not within(1 + 1.01 * tolerance, 1.0, tolerance)
    assert not within(1 - 1.01 * tolerance, 1.0, tolerance)


def test_decibel_band_edges():
    assert within_db(1.12 + 0.049, 1.12, STATED_DB)
    assert not within_db(1.12 + 0.051, 1.12, STATED_DB)
    assert not within_db(1.12 - 0.051, 1.12, STATED_DB)


# --------------------------------------------------------------------------
# Derivations
# --------------------------------------------------------------------------

@pytest.mark.parametrize("sense", [1, -1])
def test_feedback_function_follows_from_node_equations(sense):
    assert tfd.derive_feedback_function(sense) == 0


def test_simple_impedance_is_exact_for_its_assumptions():
    assert tfd.derive_simple_impedance() == 0


def test_match_conditions_follow_from_eq4():
    assert tfd.derive_match() == (0, 0)


def test_eq15_drops_one_over_beta():
    import sympy
    difference, (g_m, beta, ratio, r_ef, r_s) = tfd.derive_noise_factor()
    assert difference != 0
    # The leading term is 1 / beta_F; the rest falls with beta_F^-2
    leading = sympy.limit(difference * beta, beta, sympy.oo)
    assert sympy.simplify(leading - (1 - g_m * r_ef * ratio ** 2 - g_m * r_ef ** 2 * ratio ** 2 / r_s)) == 0


def test_eq18_is_not_the_optimum_of_eq15():
    import sympy
    difference, (alpha, beta, ratio) = tfd.derive_optimum_resistance()
    delta = 1 / beta + ratio ** 2
    assert sympy.simplify(difference + (1 + 2 * alpha) / (beta * delta)) == 0


# --------------------------------------------------------------------------
# Match and gain
# --------------------------------------------------------------------------

def test_primary_at_100_ghz():
    hand = 50 / (2 * math.pi * 100e9 * (1 - 0.81))
    assert within(tfd.primary_for_match(50, 100e9, 0.9), hand, HAND)
    assert within(hand, 0.4188e-9, HAND)
    assert not within(hand, 0.39e-9, STATED)


def test_feedback_sense_sets_the_sign_of_the_reactance():
    positive = tfd.input_impedance_simple(FREQUENCY, 28.5e9, 0.3, 1.95e-9, 4.7e-9, 0.9)
    negative = tfd.input_impedance_simple(FREQUENCY, 28.5e9, 0.3, 1.95e-9, 4.7e-9, -0.9)
    assert positive.real == pytest.approx(negative.real)
    assert positive.imag > negative.imag
    # Positive feedback adds (omega_T / omega) (k^2 / n) / g_m of inductive reactance
    term = 28.5e9 / FREQUENCY * 0.81 / (0.9 * math.sqrt(4.7 / 1.95)) / 0.3
    assert within(positive.imag - negative.imag, 2 * term, HAND)


def test_matched_gain_and_transconductance():
    assert within(tfd.matched_power_gain(FREQUENCY, 28.5e9), (28.5 / 2.4) ** 2 / 4, HAND)
    assert within(tfd.matched_transconductance(50, FREQUENCY, 28.5e9), 28.5 / 2.4 / 100, HAND)


def test_eq8_reduces_to_eq10_at_the_match():
    g_m, f_t = 0.3, 28.5e9
    c_pi = g_m / (2 * math.pi * f_t)
    y_pi = 1j * OMEGA * c_pi
    l1 = tfd.primary_for_match(50, f_t, 0.9)
    l2 = tfd.secondary_for_factor(l1, 0.9, tfd.factor_for_match(g_m, FREQUENCY, f_t, 50))
    feedback = tfd.feedback_function(1j * OMEGA, y_pi, g_m, l1, l2, 0.9, g_m)
    z_in = 1 / (y_pi * feedback)
    assert abs(z_in - 50) < 1e-9
    gain = tfd.power_gain(g_m, y_pi, 1 / 50, 1 / 50, feedback)
    assert within(gain, tfd.matched_power_gain(FREQUENCY, f_t), HAND)
    transconductance = tfd.effective_transconductance(g_m, y_pi, 1 / 50, feedback)
    assert within(abs(transconductance), tfd.matched_transconductance(50, FREQUENCY, f_t), HAND)


# --------------------------------------------------------------------------
# Nodal model against the closed form
# --------------------------------------------------------------------------

@pytest.mark.parametrize("k", [0.53, -0.53, 0.9])
@pytest.mark.parametrize("follower", [0.0, 85.0])
def test_nodal_model_matches_extended_eq3(k, follower):
    stage = tfd.Stage(g_m=0.17, c_pi=0.6e-12, l1=0.45e-9, l2=3.9e-9, k=k, g_pi=0.17 / 800,
                      follower=follower, g_load=0.18, c_load=0.2e-12)
    for frequency in (1e9, 2.44e9, 10e9):
        nodal = tfd.base_impedance(stage, frequency)
        closed = tfd.closed_form_impedance(stage, frequency)
        assert abs(nodal - closed) <= NODAL * abs(closed)


def test_follower_resistance_weakens_the_feedback():
    ideal = tfd.Stage(g_m=0.17, c_pi=0.6e-12, l1=0.45e-9, l2=3.9e-9, k=0.53)
    real = ideal.with_values(follower=85.0)
    # Less feedback leaves more of C_pi's reactance for Lg to cancel
    assert tfd.base_impedance(real, 2.44e9).imag < tfd.base_impedance(ideal, 2.44e9).imag


def test_closed_form_is_the_ideal_follower_limit():
    s = 1j * 2 * math.pi * 2.44e9
    paper = tfd.feedback_function(s, s * 0.6e-12, 0.17, 0.45e-9, 3.9e-9, 0.53, 0.17)
    extended = tfd.feedback_function(s, s * 0.6e-12, 0.17, 0.45e-9, 3.9e-9, 0.53, 0.17, 1e-12)
    assert abs(extended - paper) <= 1e-9 * abs(paper)


def test_miller_capacitance_changes_the_closed_form_little():
    base = tfd.Stage(g_m=0.17, c_pi=0.6e-12, l1=0.45e-9, l2=3.9e-9, k=0.53, follower=85.0)
    miller = base.with_values(c_mu=20e-15)
    shift = tfd.base_impedance(miller, 2.44e9) - tfd.base_impedance(base, 2.44e9)
    assert 0 < abs(shift) < 0.1 * abs(tfd.base_impedance(base, 2.44e9))


# --------------------------------------------------------------------------
# Noise
# --------------------------------------------------------------------------

def test_eq15_against_the_sum_of_sources():
    arguments = (0.3, 105.0, FREQUENCY, 28.5e9, 7.12)
    summed = tfd.noise_factor_from_sources(*arguments[:4], 7.12, 50.0)
    printed = tfd.noise_factor(*arguments, 50.0)
    # Eq. 15 drops about 1 / beta_F; g_m R_S / (2 beta_F^2) makes most of the rest
    assert within(summed - printed, 1 / 105, 0.1)


def test_optimum_is_the_minimum_of_eq15():
    arguments = (0.3, 105.0, FREQUENCY, 28.5e9, 7.12)
    r_opt = tfd.optimum_source_resistance_simple(*arguments)
    factor = tfd.noise_factor(*arguments, r_opt)
    assert factor < tfd.noise_factor(*arguments, 0.8 * r_opt)
    assert factor < tfd.noise_factor(*arguments, 1.25 * r_opt)


def test_eq21_by_hand():
    delta = 1 / 105 + (2.4 / 28.5) ** 2
    hand = 1 + math.sqrt((1 + 2 * 7.12 * 0.3) * delta)
    assert within(tfd.optimum_noise_factor_simple(0.3, 105.0, FREQUENCY, 28.5e9, 7.12), hand, HAND)


def test_feedback_resistance_adds_through_one_over_n_squared():
    inductive = tfd.effective_resistance(3.0, 1.0)
    transformer = tfd.effective_resistance(3.0, 1.0, 1.4, 2.0, 1.0, 0.3, 50.0)
    hand = 4.0 + (3.0 + 1 / 0.6 + 1 / (0.09 * 50)) / 1.96
    assert inductive == 4.0
    assert within(transformer, hand, HAND)


# --------------------------------------------------------------------------
# Optimum bias
# --------------------------------------------------------------------------

def test_eq22_fixed_point_by_hand():
    start = OMEGA * 1.56e-12 * math.sqrt(105)
    # g = a (1 + 1 / (r g)) is g^2 - a g - a / r = 0
    hand = (start + math.sqrt(start ** 2 + 4 * start / 7.12)) / 2
    g_m, steps = tfd.optimum_transconductance(FREQUENCY, 1.56e-12, 105.0, 7.12)
    assert within(g_m, hand, HAND)
    assert steps < tfd.ITERATIONS


def test_eq22_needs_a_guess_for_a_table():
    with pytest.raises(ValueError, match="guess"):
        tfd.optimum_transconductance(FREQUENCY, lambda g: 1.56e-12, 105.0, 7.12)


def test_eq24_readings():
    printed = tfd.minimum_source_resistance_as_printed(0.3, 105.0, 7.12)
    read = tfd.minimum_source_resistance(0.3, 105.0, 7.12)
    assert printed < 2.0
    assert within(read, 60.0, STATED)


# --------------------------------------------------------------------------
# Refused inputs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda: tfd.turns_ratio(0.0, 1e-9, 0.5),
    lambda: tfd.turns_ratio(1e-9, 1e-9, 1.0),
    lambda: tfd.turns_ratio(1e-9, 1e-9, 0.0),
    lambda: tfd.primary_for_match(50, 100e9, math.nan),
    lambda: tfd.noise_factor(-0.3, 105.0, FREQUENCY, 28.5e9, 7.0, 50.0),
    lambda: tfd.noise_factor(0.3, 105.0, FREQUENCY, 28.5e9, -1.0, 50.0),
    lambda: tfd.optimum_noise_factor(0.3, 0.0, FREQUENCY, 28.5e9, 7.0),
    lambda: tfd.noise_figure_db(0.9),
    lambda: tfd.effective_resistance(3.0, 1.0, 1.4, 2.0, 1.0, None, 50.0),
])
def test_refused(call):
    with pytest.raises(ValueError):
        call()


# --------------------------------------------------------------------------
# The paper's example
# --------------------------------------------------------------------------

EXPECTED = {
    # key: (recomputed, whether it agrees with the stated value)
    "id_le_100":   (0.07958, False),
    "tfd_l1_100":  (0.4188, False),
    "tfd_f_t":     (28.40, True),
    "id_gain":     (15.80, True),
    "tfd_gain":    (15.47, False),
    "tfd_nf_21":   (1.126, True),
    "tfd_nf_20":   (1.249, False),
    "id_nf_21":    (1.087, False),
    "g_opt":       (0.3405, False),
    "r_min":       (60.49, True),
    "nf_min_26":   (1.108, True),
    "turns":       (1.397, True),
    "tfd_re":      (66.35, False),
    "id_re":       (66.95, False),
}


@pytest.fixture(scope="module")
def rows():
    return {row.key: row for row in tfd_example.rows()}


@pytest.mark.parametrize("key", sorted(EXPECTED))
def test_example_recomputed(rows, key):
    value, agreeing = EXPECTED[key]
    row = rows[key]
    assert within(row.recomputed, value, HAND)
    if row.unit == "dB":
        assert within_db(row.recomputed, row.stated, STATED_DB) is agreeing
    else:
        assert within(row.recomputed, row.stated, STATED) is agreeing


def test_back_solved_resistance_reproduces_the_table(rows):
    r_ef = rows["tfd_r_ef_19"].recomputed
    assert within(tfd.optimum_source_resistance_simple(0.3, 105.0, FREQUENCY, 28.5e9, r_ef),
                  59.8, 1e-6)


def test_back_solve_refuses_an_unreachable_optimum():
    with pytest.raises(ValueError, match="no r_EF"):
        tfd_example.resistance_for_optimum(5.0, 0.3, 105.0, FREQUENCY, 28.5e9, 19)


def test_bond_wire_takes_the_rest_of_im_zin(rows):
    left = rows["tfd_im"].recomputed
    assert abs(left) < 0.3 * OMEGA * 1e-9


def test_example_table_prints_every_row(capsys):
    assert tfd_example.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + len(tfd_example.rows())


# --------------------------------------------------------------------------
# Noise of the nodal model
# --------------------------------------------------------------------------

def ideal_stage(k=0.53, l1=0.45e-9, l2=3.9e-9):
    g_m, beta = 0.16, 800.0
    return tfd.Stage(g_m=g_m, c_pi=g_m / (2 * math.pi * 50e9), l1=l1, l2=l2, k=k,
                     g_pi=g_m / beta, r_b=3.0)


def ideal_bias(cascode=0.0):
    return tfd.Bias(i_c=0.16 * tfd.thermal_voltage(27.0), beta=800.0, cascode=cascode,
                    source=27.0 + tfd.KELVIN)


@pytest.mark.parametrize("k", [0.53, -0.53, 0.9])
@pytest.mark.parametrize("r_s", [50.0, 400.0])
def test_nodal_noise_matches_the_sum_of_sources(k, r_s):
    stage = ideal_stage(k)
    nodal = tfd.stage_noise_factor(stage, ideal_bias(), 2.44e9, r_s)
    summed = tfd.noise_factor_from_sources(0.16, 800.0, 2.44e9, 50e9, 3.0, r_s,
                                           (1 - k * k) * stage.l1)
    assert within(nodal - 1, summed - 1, NODAL)


@pytest.mark.parametrize("k", [0.53, 0.9, 0.99])
def test_cascode_noise_reaches_the_input_through_k_squared_over_n(k):
    stage = ideal_stage(k, 1.95e-9, 4.7e-9)
    share = tfd.noise_contributions(stage, ideal_bias(20.0), 2.44e9)["cascode"]
    n = tfd.turns_ratio(1.95e-9, 4.7e-9, k)
    assert within(share, (k * k / n) ** 2 * 20.0 / 50.0, NODAL)
    # Eq. 11's 1 / n overstates it by 1 / k^4
    assert not within(share, 20.0 / (n * n * 50.0), 0.5 * (1 - k ** 4))


def test_feedback_transfer_of_an_ideal_follower():
    assert tfd.derive_feedback_noise_transfer()[0] == 0
    assert tfd.derive_feedback_noise_transfer()[1] != 0
    assert tfd.derive_feedback_noise_transfer()[2] == 0
    ideal = tfd.feedback_transfer(2.44e9, 0.45e-9, 3.9e-9, 0.53)
    assert within(abs(ideal), 0.53 * math.sqrt(0.45 / 3.9), NODAL)
    assert abs(tfd.feedback_transfer(2.44e9, 0.45e-9, 3.9e-9, 0.53, 88.0)) < abs(ideal)


def test_base_noise_resistance_needs_a_base_resistance():
    stage = ideal_stage().with_values(r_b=0.0)
    bias = tfd.Bias(i_c=4e-3, beta=800.0, r_b_noise=3.0)
    with pytest.raises(ValueError, match="r_b"):
        tfd.noise_contributions(stage, bias, 2.44e9)


def test_losses_and_follower_add_noise():
    stage = ideal_stage().with_values(r1=1.4, r2=7.5, follower=88.0, l_g=4e-9, r_g=6.0,
                                      c_in=15e-12)
    shares = tfd.noise_contributions(stage, ideal_bias(10.0), 2.44e9)
    assert set(shares) == {"series", "base_resistance", "base_shot", "collector_shot",
                           "primary", "secondary", "follower", "cascode"}
    assert all(value > 0 for value in shares.values())
    # Lg's loss in series with the source, both at one temperature, counts r_g / R_S
    assert within(shares["series"], 6.0 / 50, NODAL)
