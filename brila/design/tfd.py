# ==========================================================================
# tfd.py  transformer-feedback degenerated LNA equations
# ==========================================================================
import math
from dataclasses import dataclass, replace

import numpy

BOLTZMANN = 1.380649e-23        # J/K
CHARGE    = 1.602176634e-19     # C
KELVIN    = 273.15

ITERATIONS = 200                # Eq. 22 fixed point, by count
CONVERGED  = 1e-12              # relative step that ends it


def _positive(name, *values):
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def _coupling(k):
    if not (isinstance(k, (int, float)) and math.isfinite(k) and -1 < k < 1 and k != 0):
        raise ValueError(f"k must lie in (-1, 0) or (0, 1), got {k!r}")


def angular(frequency):
    _positive("frequency", frequency)
    return 2 * math.pi * frequency


def thermal_voltage(celsius=27.0):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


# --------------------------------------------------------------------------
# Transformer
# --------------------------------------------------------------------------

def turns_ratio(l1, l2, k):
    """n of the first-order model, L2 / L1 = n^2 / k^2, carrying the sign of k."""
    _positive("l1", l1)
    _positive("l2", l2)
    _coupling(k)
    return k * math.sqrt(l2 / l1)


def feedback_factor(l1, l2, k):
    """k^2 / n = k sqrt(L1 / L2)."""
    return k * k / turns_ratio(l1, l2, k)


def secondary_for_factor(l1, k, factor):
    """L2 that gives the feedback factor k sqrt(L1 / L2)."""
    _positive("l1", l1)
    _positive("factor", factor)
    _coupling(k)
    return l1 * (k / factor) ** 2


# --------------------------------------------------------------------------
# Input impedance and match, Eq. 1 to 6
# --------------------------------------------------------------------------

def feedback_function(s, y_pi, g_m, l1, l2, k, y_load, follower_resistance=0.0):
    """Eq. 3 with the follower's output resistance in series with the leakage.

    A positive k is the sense of Eq. 4, in which the feedback adds the
    inductive term k^2 / n. follower_resistance = 0 is the paper's ideal
    follower.
    """
    n = turns_ratio(l1, l2, k)
    y1 = 1 / (s * l1)
    y2 = 1 / (follower_resistance + s * (1 - k * k) * l2)
    return (y1 + n * n * y2) / (y_pi + y1 + n * n * y2 + g_m * (1 - n * y2 / y_load))


def input_admittance(s, y_pi, c_mu, g_m, y_load, feedback):
    """Eq. 1."""
    return y_pi * feedback + s * c_mu * (1 + g_m / y_load * feedback)


def input_impedance_simple(frequency, f_t, g_m, l1, l2, k):
    """Eq. 4, for Y_pi = s C_pi, C_mu = 0 and Y_L = g_m."""
    _positive("f_t", f_t)
    _positive("g_m", g_m)
    omega, omega_t = angular(frequency), angular(f_t)
    n = turns_ratio(l1, l2, k)
    leakage = (1 - k * k) * l1
    return complex(omega_t * leakage,
                   omega * leakage + omega_t / omega * k * k / n / g_m - omega_t / omega / g_m)


def primary_for_match(r_s, f_t, k):
    """Eq. 5 solved for L1."""
    _positive("r_s", r_s)
    _coupling(k)
    return r_s / (angular(f_t) * (1 - k * k))


def factor_for_match(g_m, frequency, f_t, r_s):
    """Eq. 6, the k^2 / n that cancels Im[Zin] with no series inductor."""
    _positive("g_m", g_m)
    _positive("r_s", r_s)
    return g_m * (1 / g_m - (frequency / f_t) ** 2 * r_s)


def degeneration_for_match(r_s, f_t):
    """L_E of the inductively degenerated stage, omega_T L_E = R_S."""
    _positive("r_s", r_s)
    return r_s / angular(f_t)


# --------------------------------------------------------------------------
# Gain, Eq. 7 to 10
# --------------------------------------------------------------------------

def effective_transconductance(g_m, y_pi, y_source, feedback):
    """Eq. 7."""
    return -g_m * feedback / (1 + y_pi / y_source * feedback)


def power_gain(g_m, y_pi, y_source, y_out, feedback):
    """Eq. 8, Y_out being the load conductance Y of the paper."""
    return (g_m ** 2 * abs(feedback) ** 2
            / (y_out * y_source * abs(1 + y_pi / y_source * feedback) ** 2))


def matched_transconductance(r_s, frequency, f_t):
    """|G_EFF| of Eq. 9."""
    _positive("r_s", r_s)
    return f_t / frequency / (2 * r_s)


def matched_power_gain(frequency, f_t):
    """Eq. 10."""
    _positive("f_t", f_t)
    return (f_t / frequency) ** 2 / 4


def decibels(power_ratio):
    return 10 * math.log10(power_ratio)


# --------------------------------------------------------------------------
# Noise, Eq. 11 to 21
# --------------------------------------------------------------------------

def feedback_transfer(frequency, l1, l2, k, follower=0.0):
    """Open-circuit voltage at LA per volt at the follower, s M / (R_F + s L2).

    With an ideal follower this is k^2 / n, where Eq. 11 has 1 / n: the first-
    order model's magnetizing L1 divides the reflected voltage by k^2.
    """
    _positive("l1", l1)
    _positive("l2", l2)
    _coupling(k)
    s = 1j * angular(frequency)
    return s * k * math.sqrt(l1 * l2) / (follower + s * l2)


def effective_resistance(r_b1, r_e1, n=math.inf, r_b2=0.0, r_e2=0.0, g_m2=None, r_load=None,
                         follower=0.0, transfer=None):
    """Eq. 16's r_EF. n = inf gives the inductively degenerated stage.

    follower adds the follower's own series noise resistance to that of the
    cascode, r_b3 + r_e3 + 1 / (2 g_m3); 0 is the paper's noiseless follower.
    transfer replaces Eq. 11's 1 / n by the voltage transfer from the
    follower to LA; None keeps the paper's form.
    """
    for name, value in (("r_b1", r_b1), ("r_e1", r_e1), ("r_b2", r_b2), ("r_e2", r_e2),
                        ("follower", follower)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be a finite resistance of 0 or more, got {value!r}")
    if math.isinf(n):
        return r_b1 + r_e1
    _positive("g_m2", g_m2)
    _positive("r_load", r_load)
    cascode = r_b2 + r_e2 + 1 / (2 * g_m2) + 1 / (g_m2 ** 2 * r_load)
    weight = 1 / (n * n) if transfer is None else abs(transfer) ** 2
    return r_b1 + r_e1 + (cascode + follower) * weight


def _noise_terms(g_m, beta, frequency, f_t, r_ef):
    _positive("g_m", g_m)
    _positive("beta", beta)
    _positive("f_t", f_t)
    _positive("frequency", frequency)
    if not (math.isfinite(r_ef) and r_ef >= 0):
        raise ValueError(f"r_ef must be a finite resistance of 0 or more, got {r_ef!r}")
    delta = 1 / beta + (frequency / f_t) ** 2
    alpha = r_ef * g_m * (1 + 1 / beta)
    return delta, alpha


def degeneration_term(g_m, beta, frequency, l_e):
    """L_G of Eq. 17, with L_E = (1 - k^2) L1."""
    return g_m * angular(frequency) * l_e * (1 + 1 / beta)


def noise_factor(g_m, beta, frequency, f_t, r_ef, r_s, l_e=0.0):
    """Eq. 15, as a linear noise factor."""
    _positive("r_s", r_s)
    delta, alpha = _noise_terms(g_m, beta, frequency, f_t, r_ef)
    l_g = degeneration_term(g_m, beta, frequency, l_e)
    numerator = (1 + 2 * alpha + alpha ** 2 * delta + delta * l_g ** 2
                 - l_g * frequency / (2 * f_t))
    return 1 + alpha * delta + g_m / 2 * delta * r_s + numerator / (2 * g_m * r_s)


def noise_factor_from_sources(g_m, beta, frequency, f_t, r_series, r_s, l_e=0.0,
                              r_feedback=0.0):
    """Noise factor summed from the sources of Eq. 11 to 14.

    r_series (r_B1 + r_E1) carries the input noise current I_N like R_S and
    Z_E do. r_feedback is U_FB^2 / (4 k T) over n^2, a voltage alone, where
    Eq. 15 folds it into r_EF. The shot-noise sources are uncorrelated, as
    in the paper.
    """
    _positive("r_s", r_s)
    _noise_terms(g_m, beta, frequency, f_t, r_series)
    if not (math.isfinite(r_feedback) and r_feedback >= 0):
        raise ValueError(f"r_feedback must be a finite resistance of 0 or more, got {r_feedback!r}")
    transmission = 1 / beta + 1j * frequency / f_t
    series = r_s + r_series + 1j * angular(frequency) * l_e
    collector = abs(1 / g_m + series * transmission) ** 2 * g_m / 2
    base = abs(series) ** 2 * g_m / (2 * beta)
    return 1 + (r_series + r_feedback + collector + base) / r_s


def optimum_source_resistance(g_m, beta, frequency, f_t, r_ef, l_e=0.0):
    """Eq. 18."""
    delta, alpha = _noise_terms(g_m, beta, frequency, f_t, r_ef)
    l_g = degeneration_term(g_m, beta, frequency, l_e)
    numerator = (1 + 2 * alpha + (1 + alpha) ** 2 / beta + alpha ** 2 * (frequency / f_t) ** 2
                 + delta * l_g ** 2 - frequency / (2 * f_t) * l_g)
    return math.sqrt(numerator / delta) / g_m


def optimum_source_resistance_simple(g_m, beta, frequency, f_t, r_ef):
    """Eq. 19."""
    delta, _ = _noise_terms(g_m, beta, frequency, f_t, r_ef)
    product = r_ef * g_m
    return math.sqrt(product ** 2 + (1 + 2 * product) / delta) / g_m


def optimum_noise_factor(g_m, beta, frequency, f_t, r_ef):
    """Eq. 20."""
    delta, alpha = _noise_terms(g_m, beta, frequency, f_t, r_ef)
    bracket = 1 + 2 * alpha + (1 + alpha) ** 2 / beta + alpha ** 2 * (frequency / f_t) ** 2
    return 1 + alpha * delta + math.sqrt(delta * bracket)


def optimum_noise_factor_simple(g_m, beta, frequency, f_t, r_ef):
    """Eq. 21."""
    delta, _ = _noise_terms(g_m, beta, frequency, f_t, r_ef)
    return 1 + math.sqrt((1 + 2 * r_ef * g_m) * delta)


def noise_figure_db(factor):
    if not (math.isfinite(factor) and factor >= 1):
        raise ValueError(f"a noise factor must be 1 or more, got {factor!r}")
    return 10 * math.log10(factor)


# --------------------------------------------------------------------------
# Optimum bias, Eq. 22 to 26
# --------------------------------------------------------------------------

def start_transconductance(frequency, c_pi, beta):
    """Eq. 23."""
    _positive("c_pi", c_pi)
    _positive("beta", beta)
    return angular(frequency) * c_pi * math.sqrt(beta)


def optimum_transconductance(frequency, c_pi, beta, r_ef, guess=None):
    """Eq. 22 iterated from Eq. 23.

    c_pi, beta and r_ef are numbers, or functions of g_m so that a device
    table can follow the bias, in which case Eq. 23 is taken at the guess.
    Returns g_m,opt and the number of steps.
    """
    functions = [value if callable(value) else (lambda _, fixed=value: fixed)
                 for value in (c_pi, beta, r_ef)]
    if guess is None and any(callable(value) for value in (c_pi, beta, r_ef)):
        raise ValueError("a guess of g_m is needed where c_pi, beta or r_ef follow the bias")
    c_of, beta_of, r_of = functions
    g_m = start_transconductance(frequency, c_of(guess), beta_of(guess))
    for step in range(1, ITERATIONS + 1):
        resistance = r_of(g_m)
        _positive("r_ef", resistance)
        following = start_transconductance(frequency, c_of(g_m), beta_of(g_m)) * (
            1 + 1 / (resistance * g_m))
        if abs(following - g_m) <= CONVERGED * g_m:
            return following, step
        g_m = following
    raise ArithmeticError(f"Eq. 22 did not settle in {ITERATIONS} steps")


def minimum_source_resistance(g_m_opt, beta, r_ef):
    """Eq. 24 read as sqrt(beta_F (1 + alpha)) / g_m,opt.

    As printed, (1 / g_m,opt) sqrt(1 / beta_F) (1 + alpha), the equation
    gives about 1 ohm for the paper's example. The reading here gives the
    60 ohm of Tables 3 and 4.
    """
    _positive("g_m_opt", g_m_opt)
    _positive("beta", beta)
    alpha = r_ef * g_m_opt
    return math.sqrt(beta * (1 + alpha)) / g_m_opt


def minimum_source_resistance_as_printed(g_m_opt, beta, r_ef):
    _positive("g_m_opt", g_m_opt)
    _positive("beta", beta)
    return math.sqrt(1 / beta) * (1 + r_ef * g_m_opt) / g_m_opt


def minimum_noise_factor(g_m_opt, beta, r_ef):
    """Eq. 25."""
    _positive("g_m_opt", g_m_opt)
    _positive("beta", beta)
    alpha = r_ef * g_m_opt * (1 + 1 / beta)
    first = alpha * (1 + 2 * alpha) / (beta * (1 + alpha))
    return 1 + first + math.sqrt(first ** 2 + (1 + 2 * alpha) ** 2 / (beta * (1 + alpha)))


def minimum_noise_factor_simple(g_m_opt, beta, r_ef):
    """Eq. 26."""
    _positive("g_m_opt", g_m_opt)
    _positive("beta", beta)
    product = r_ef * g_m_opt
    return 1 + (1 + 2 * product) / math.sqrt(beta * (1 + product))


# --------------------------------------------------------------------------
# Nodal model of the input stage
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    """Small-signal elements of Q1, its feedback and its input network."""
    g_m:      float                 # Q1 transconductance, S
    c_pi:     float                 # Q1 base-emitter capacitance, F
    l1:       float                 # primary, H
    l2:       float                 # secondary, H
    k:        float                 # signed coupling
    g_pi:     float = 0.0           # Q1 base-emitter conductance, S
    c_mu:     float = 0.0           # Q1 base-collector capacitance, F
    r_b:      float = 0.0           # Q1 series base resistance, ohm
    c_be:     float = 0.0           # added base-emitter capacitor, F
    r1:       float = 0.0           # primary winding resistance, ohm
    r2:       float = 0.0           # secondary winding resistance, ohm
    follower: float = 0.0           # follower output resistance 1 / g_m3, ohm
    g_load:   float = None          # cascode input conductance, S (default g_m)
    c_load:   float = 0.0           # cascode input capacitance, F
    l_g:      float = 0.0           # series input inductor, H
    r_g:      float = 0.0           # its series resistance, ohm
    c_in:     float = 0.0           # series DC block, F (0 for none)
    c_pad:    float = 0.0           # input pad to ground, F

    def load(self, s):
        g_load = self.g_m if self.g_load is None else self.g_load
        return g_load + s * self.c_load

    def series(self, s):
        block = 1 / (s * self.c_in) if self.c_in > 0 else 0.0
        return self.r_g + s * self.l_g + block

    def with_values(self, **changes):
        return replace(self, **changes)


# Nodes of the nodal model
PAD, BASE, INNER, EMITTER, COLLECTOR, SECONDARY = range(6)


@dataclass
class _System:
    matrix:   numpy.ndarray
    windings: numpy.ndarray         # admittance of the coupled windings
    series:   complex               # admittance from the pad to the base
    load:     complex


def _system(stage, frequency, pad):
    """Modified nodal analysis of the stage, from the pad or from the base.

    A zero r_b, follower resistance or input series impedance becomes a
    voltage source rather than a large conductance, with its current as an
    extra unknown. The follower is a unity-gain source from the collector
    that takes no current from it.
    """
    s = 1j * angular(frequency)
    series = stage.series(s)
    # (output, control, whether the control node carries the current)
    candidates = [((INNER, BASE, True), stage.r_b), ((SECONDARY, COLLECTOR, False), stage.follower)]
    if pad:
        candidates.append(((BASE, PAD, True), abs(series)))
    sources = [source for source, resistance in candidates if resistance == 0]
    size = 6 + len(sources)
    matrix = numpy.zeros((size, size), dtype=complex)

    def branch(first, second, admittance):
        for node in (first, second):
            if node is not None:
                matrix[node, node] += admittance
        if first is not None and second is not None:
            matrix[first, second] -= admittance
            matrix[second, first] -= admittance

    if pad:
        branch(PAD, None, s * stage.c_pad)
        if series != 0:
            branch(PAD, BASE, 1 / series)
    else:
        matrix[PAD, PAD] = 1.0
    if stage.r_b > 0:
        branch(BASE, INNER, 1 / stage.r_b)
    branch(INNER, EMITTER, stage.g_pi + s * stage.c_pi)
    branch(BASE, EMITTER, s * stage.c_be)
    branch(INNER, COLLECTOR, s * stage.c_mu)
    load = stage.load(s)
    branch(COLLECTOR, None, load)

    # Collector current g_m v_pi leaves the collector node for the emitter
    for row, sign in ((COLLECTOR, 1), (EMITTER, -1)):
        matrix[row, INNER] += sign * stage.g_m
        matrix[row, EMITTER] -= sign * stage.g_m

    mutual = stage.k * math.sqrt(stage.l1 * stage.l2)
    windings = numpy.linalg.inv(numpy.array([[stage.r1 + s * stage.l1, s * mutual],
                                             [s * mutual, stage.r2 + s * stage.l2]]))
    for row, first in enumerate((EMITTER, SECONDARY)):
        for column, second in enumerate((EMITTER, SECONDARY)):
            matrix[first, second] += windings[row, column]

    # Follower output drives LB through 1 / g_m3
    if stage.follower > 0:
        conductance = 1 / stage.follower
        matrix[SECONDARY, SECONDARY] += conductance
        matrix[SECONDARY, COLLECTOR] -= conductance

    for number, (output, control, wire) in enumerate(sources, start=6):
        matrix[output, number] += 1
        if wire:
            matrix[control, number] -= 1
        matrix[number, output] += 1
        matrix[number, control] -= 1
    return _System(matrix, windings, 1 / series if series != 0 else None, load)


def base_impedance(stage, frequency):
    """Impedance into Q1's base terminal, from a modified nodal analysis."""
    system = _system(stage, frequency, pad=False)
    current = numpy.zeros(len(system.matrix), dtype=complex)
    current[BASE] = 1.0
    return numpy.linalg.solve(system.matrix, current)[BASE]


def input_impedance(stage, frequency):
    """Impedance at the input pad, with Lg, its loss, Cin and the pad."""
    s = 1j * angular(frequency)
    series = base_impedance(stage, frequency) + stage.series(s)
    return 1 / (1 / series + s * stage.c_pad)


# --------------------------------------------------------------------------
# Noise of the nodal model
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Bias:
    """Currents and noise resistances that set the stage's noise sources."""
    i_c:        float               # Q1 collector current, A
    beta:       float               # Q1 current gain
    r_b_noise:  float = None        # thermal resistance of Q1's base, ohm (default r_b)
    cascode:    float = 0.0         # U_FB^2 / (4 k T) of Eq. 13, ohm
    follower:   bool = True         # the follower's shot noise on 1 / g_m3
    celsius:    float = 27.0        # device temperature
    source:     float = 290.0       # source temperature, K


def noise_contributions(stage, bias, frequency, r_s=50.0):
    """Output noise of each source over that of the source resistance.

    The output is the small-signal current into the cascode. Sources are
    uncorrelated: R_S, Lg's loss, r_b, base and collector shot noise, the
    winding losses, the follower's shot noise on its output resistance and
    the cascode's U_FB in series with its input.
    """
    _positive("r_s", r_s)
    _positive("i_c", bias.i_c)
    _positive("beta", bias.beta)
    system = _system(stage, frequency, pad=True)
    size = len(system.matrix)
    thermal = 4 * BOLTZMANN * (bias.celsius + KELVIN)
    r_b_noise = stage.r_b if bias.r_b_noise is None else bias.r_b_noise
    matrix = system.matrix.copy()
    matrix[PAD, PAD] += 1 / r_s

    def injection(pairs):
        vector = numpy.zeros(size, dtype=complex)
        for node, value in pairs:
            vector[node] += value
        return vector

    # (name, injected current vector per unit source, power spectral density)
    sources = [("source", injection([(PAD, 1 / r_s)]), 4 * BOLTZMANN * bias.source * r_s)]
    if stage.r_g > 0 and system.series is not None:
        sources.append(("series", injection([(BASE, system.series), (PAD, -system.series)]),
                        thermal * stage.r_g))
    # r_b's noise is a voltage in series with it, so that a thermal resistance
    # other than the terminal r_b can be given
    if r_b_noise > 0:
        if stage.r_b <= 0:
            raise ValueError("a base noise resistance needs a base resistance r_b above 0")
        sources.append(("base_resistance",
                        injection([(BASE, 1 / stage.r_b), (INNER, -1 / stage.r_b)]),
                        thermal * r_b_noise))
    shot = 2 * CHARGE * bias.i_c
    sources.append(("base_shot", injection([(INNER, 1), (EMITTER, -1)]), shot / bias.beta))
    sources.append(("collector_shot", injection([(EMITTER, 1), (COLLECTOR, -1)]), shot))
    for number, (name, resistance) in enumerate((("primary", stage.r1), ("secondary", stage.r2))):
        if resistance > 0:
            vector = numpy.zeros(2, dtype=complex)
            vector[number] = 1.0
            currents = system.windings @ vector
            sources.append((name, injection([(EMITTER, currents[0]), (SECONDARY, currents[1])]),
                            thermal * resistance))
    if bias.follower and stage.follower > 0:
        sources.append(("follower", injection([(SECONDARY, 1 / stage.follower)]),
                        thermal * stage.follower / 2))
    if bias.cascode > 0:
        sources.append(("cascode", injection([(COLLECTOR, system.load)]),
                        thermal * bias.cascode))

    powers = {}
    for name, vector, density in sources:
        voltages = numpy.linalg.solve(matrix, vector)
        output = system.load * voltages[COLLECTOR]
        if name == "cascode":
            output -= system.load
        powers[name] = abs(output) ** 2 * density
    reference = powers["source"]
    return {name: power / reference for name, power in powers.items() if name != "source"}


def stage_noise_factor(stage, bias, frequency, r_s=50.0):
    return 1 + sum(noise_contributions(stage, bias, frequency, r_s).values())


def closed_form_impedance(stage, frequency):
    """Eq. 1 with the extended Eq. 3, for r_b, r1, r2, C_be and C_pad of 0."""
    s = 1j * angular(frequency)
    y_pi = stage.g_pi + s * stage.c_pi
    y_load = stage.load(s)
    feedback = feedback_function(s, y_pi, stage.g_m, stage.l1, stage.l2, stage.k, y_load,
                                 stage.follower)
    return 1 / input_admittance(s, y_pi, stage.c_mu, stage.g_m, y_load, feedback)


def reflection_db(impedance, r_s=50.0):
    gamma = (impedance - r_s) / (impedance + r_s)
    return 20 * math.log10(abs(gamma))


# --------------------------------------------------------------------------
# Derivations checked with sympy
# --------------------------------------------------------------------------

def _symbols():
    import sympy
    names = "s L1 L2 k C_pi g_m Y_L V1 R_F"
    return sympy, sympy.symbols(names, positive=True)


def derive_feedback_function(sense=1):
    """Eq. 3 against the node equations of Fig. 2, for a follower of gain sense.

    The primary carries its full inductance, the secondary its leakage behind
    an ideal 1:n transformer. Returns Eq. 3 minus the solved f, simplified.
    """
    sympy, (s, l1, l2, k, c_pi, g_m, y_load, v1, r_f) = _symbols()
    v3 = sympy.Symbol("V3")
    n = k * sympy.sqrt(l2 / l1)
    y_pi = s * c_pi
    y1 = 1 / (s * l1)
    y2 = 1 / (r_f + s * (1 - k ** 2) * l2)
    v_pi = v1 - v3
    collector = -g_m * v_pi / y_load
    secondary = y2 * (sense * collector - n * v3)
    emitter = sympy.Eq(v_pi * (y_pi + g_m), v3 * y1 - n * secondary)
    solved = sympy.solve(emitter, v3)[0]
    feedback = 1 - solved / v1
    printed = (y1 + n ** 2 * y2) / (y_pi + y1 + n ** 2 * y2 + g_m * (1 - sense * n * y2 / y_load))
    return sympy.simplify(printed - feedback)


def derive_simple_impedance():
    """Eq. 4 against 1 / (Y_pi f) with C_U = 0, Y_L = g_m and an ideal follower."""
    sympy, (s, l1, l2, k, c_pi, g_m, _, _, _) = _symbols()
    omega = sympy.Symbol("omega", positive=True)
    n = k * sympy.sqrt(l2 / l1)
    y_pi = s * c_pi
    y1 = 1 / (s * l1)
    y2 = 1 / (s * (1 - k ** 2) * l2)
    feedback = (y1 + n ** 2 * y2) / (y_pi + y1 + n ** 2 * y2 + g_m * (1 - n * y2 / g_m))
    exact = (1 / (y_pi * feedback)).subs(s, sympy.I * omega)
    omega_t = g_m / c_pi
    printed = (omega_t * (1 - k ** 2) * l1 + sympy.I * (
        omega * (1 - k ** 2) * l1 + omega_t / omega * k ** 2 / n / g_m - omega_t / omega / g_m))
    return sympy.simplify(sympy.expand(printed - exact))


def derive_match():
    """Eq. 5 and 6 from the real and imaginary parts of Eq. 4.

    Returns the two differences between the printed conditions and the
    solutions for L1 and k^2 / n.
    """
    import sympy
    omega, omega_t, g_m, r_s, l1, k, factor = sympy.symbols(
        "omega omega_T g_m R_S L1 k factor", positive=True)
    real = omega_t * (1 - k ** 2) * l1
    imaginary = omega * (1 - k ** 2) * l1 + omega_t / omega * factor / g_m - omega_t / omega / g_m
    primary = sympy.solve(sympy.Eq(real, r_s), l1)[0]
    cancelling = sympy.solve(sympy.Eq(imaginary.subs(l1, primary), 0), factor)[0]
    printed_primary = r_s / (omega_t * (1 - k ** 2))
    printed_factor = g_m * (1 / g_m - (omega / omega_t) ** 2 * r_s)
    return (sympy.simplify(printed_primary - primary),
            sympy.simplify(printed_factor - cancelling))


def derive_noise_factor():
    """The sum of Eq. 11 to 14, with L_E = 0 and U_FB = 0, minus Eq. 15.

    Not zero: Eq. 15 drops the 1 / beta_F that the in-phase part of the
    collector noise through D_N gives, and the beta_F^-2 part of D_N.
    """
    import sympy
    g_m, beta, ratio, r_ef, r_s = sympy.symbols("g_m beta x r_ef R_S", positive=True)
    series = r_ef + r_s
    collector = 2 * g_m * ((1 / g_m + series / beta) ** 2 + (series * ratio) ** 2)
    base = 2 * g_m / beta * series ** 2
    summed = 1 + (4 * r_ef + collector + base) / (4 * r_s)
    delta = 1 / beta + ratio ** 2
    alpha = r_ef * g_m * (1 + 1 / beta)
    printed = 1 + alpha * delta + g_m / 2 * delta * r_s + (
        1 + 2 * alpha + alpha ** 2 * delta) / (2 * g_m * r_s)
    return sympy.simplify(summed - printed), (g_m, beta, ratio, r_ef, r_s)


def derive_optimum_resistance():
    """g_m^2 R_S,opt^2 from dNF/dR_S = 0 of Eq. 15, minus that of Eq. 18.

    Eq. 18 holds (1 + alpha)^2 / beta_F where Eq. 15 gives alpha^2 / beta_F,
    so the difference is -(1 + 2 alpha) / (beta_F delta).
    """
    import sympy
    g_m, beta, ratio, alpha, r_s, l_g = sympy.symbols("g_m beta x alpha R_S L_G", positive=True)
    delta = 1 / beta + ratio ** 2
    factor = 1 + alpha * delta + g_m / 2 * delta * r_s + (
        1 + 2 * alpha + alpha ** 2 * delta + delta * l_g ** 2 - l_g * ratio / 2) / (2 * g_m * r_s)
    optimum = sympy.solve(sympy.diff(factor, r_s), r_s)
    squared = sympy.simplify((g_m * optimum[-1]) ** 2)
    printed = (1 + 2 * alpha + (1 + alpha) ** 2 / beta + alpha ** 2 * ratio ** 2
               + delta * l_g ** 2 - ratio / 2 * l_g) / delta
    return sympy.simplify(squared - printed), (alpha, beta, ratio)


def derive_feedback_noise_transfer():
    """Eq. 11's 1 / n against the coupled windings with an ideal follower.

    A voltage u at LB, with LC grounded, gives LA an open-circuit voltage
    (M / L2) u behind s (1 - k^2) L1. Returns that transfer minus k^2 / n,
    and minus 1 / n, simplified.
    """
    import sympy
    s, l1, l2, k, u, current = sympy.symbols("s L1 L2 k u I1", positive=True)
    mutual = k * sympy.sqrt(l1 * l2)
    second = (u - s * mutual * current) / (s * l2)
    emitter = sympy.expand(s * l1 * current + s * mutual * second)
    transfer = emitter.coeff(u)
    source = sympy.simplify(emitter.coeff(current))
    n = k * sympy.sqrt(l2 / l1)
    return (sympy.simplify(transfer - k ** 2 / n), sympy.simplify(transfer - 1 / n),
            sympy.simplify(source - s * (1 - k ** 2) * l1))
