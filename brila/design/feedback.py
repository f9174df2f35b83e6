# ==========================================================================
# feedback.py  feedback input matching of the TRW 200 um HEMT
# ==========================================================================
import argparse
import sys
from dataclasses import dataclass, fields, replace
from fractions import Fraction

import numpy
import sympy

# Equations and values of "Investigation of Different Input-Matching
# Mechanisms Used in Wide-Band LNA Design", Sections II and III.

Z0              = 50.0        # ohm
T_AMBIENT       = 300.0       # K
CHECK_FREQUENCY = 20e9        # Hz, where the paper checks its approximations
PAPER_BRACKET   = 6.0         # Eq. 14 rounds the Miller bracket to this

# The text uses these in place of the Fig. 1 caption values.
TEXT_C_GS       = 113e-15     # F, Fig. 4 caption and Eq. 12
TEXT_R_DS       = 50.0        # ohm, Section III.A after Eq. 15


def _number(name, value):
    try:
        number = numpy.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if number.size == 0 or not numpy.all(numpy.isfinite(number)):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if not numpy.all(number > 0):
        raise ValueError(f"{name} must be positive, got {value!r}")
    return number


def _non_negative(name, value):
    number = _number(name, value)
    if not numpy.all(number >= 0):
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return number


def _gamma(value):
    try:
        number = numpy.asarray(value, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError(f"gamma must be a number, got {value!r}") from None
    if number.size == 0 or not numpy.all(numpy.isfinite(number)) or not numpy.all(number.real > 0):
        raise ValueError(f"gamma must be finite with a positive real part, got {value!r}")
    return number if numpy.any(number.imag) else number.real


def angular(frequency):
    return 2 * numpy.pi * _positive("frequency", frequency)


# --------------------------------------------------------------------------
# Transistor model, Fig. 1
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Hemt:
    # Intrinsic
    c_gs: float = 115e-15       # F
    r_i:  float = 0.0           # ohm
    c_gd: float = 59e-15        # F
    g_m:  float = 0.175         # S
    tau:  float = 0.0           # s
    r_ds: float = 42.0          # ohm
    c_ds: float = 10e-15        # F

    # Extrinsic
    c_g:  float = 8e-15         # F
    r_g:  float = 3.4           # ohm
    l_g:  float = 13e-12        # H
    c_d:  float = 8e-15         # F
    r_d:  float = 2.4           # ohm
    l_d:  float = 14e-12        # H
    r_s:  float = 0.8           # ohm
    l_s:  float = 3e-12         # H

    # Bias
    v_d:  float = 0.6           # V
    i_d:  float = 12e-3         # A

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in ("c_gs", "c_gd", "g_m", "r_ds", "v_d", "i_d"):
                _positive(field.name, value)
            else:
                _non_negative(field.name, value)


TRW_200UM      = Hemt()
TRW_200UM_TEXT = replace(TRW_200UM, c_gs=TEXT_C_GS, r_ds=TEXT_R_DS)

C_GS = TRW_200UM.c_gs
C_GD = TRW_200UM.c_gd
G_M  = TRW_200UM.g_m
R_DS = TRW_200UM.r_ds


# --------------------------------------------------------------------------
# Reactances and ratios
# --------------------------------------------------------------------------

def inductive_reactance(frequency, inductance):
    return angular(frequency) * _positive("inductance", inductance)


def capacitive_reactance(frequency, capacitance):
    return 1 / (angular(frequency) * _positive("capacitance", capacitance))


def capacitive_susceptance(frequency, capacitance):
    return angular(frequency) * _positive("capacitance", capacitance)


def inductor_capacitor_product(frequency, inductance, capacitance):
    """omega^2 L C, the term Eq. 6, 7 and 24 neglect against 1."""
    reactance = inductive_reactance(frequency, inductance)
    return reactance * capacitive_susceptance(frequency, capacitance)


def inductor_load_ratio(frequency, l_fb, z0=Z0):
    """omega L_FB / Z0 of Eq. 9 and 10."""
    return inductive_reactance(frequency, l_fb) / _positive("z0", z0)


def miller_ratio(c_gs=C_GS, c_gd=C_GD, g_m=G_M, z0=Z0):
    """(C_gs / C_gd) / (1 + G_m Z0) of Eq. 12, the paper's 1/5."""
    c_gs, c_gd = _positive("c_gs", c_gs), _positive("c_gd", c_gd)
    g_m, z0 = _positive("g_m", g_m), _positive("z0", z0)
    return c_gs / c_gd / (1 + g_m * z0)


# --------------------------------------------------------------------------
# Resistive feedback, Section II
# --------------------------------------------------------------------------

def miller_factor(g_m=G_M, r_ds=R_DS, z0=Z0):
    """1 + G_m (R_ds || Z0) of Eq. 1 and 3."""
    g_m, r_ds, z0 = _positive("g_m", g_m), _positive("r_ds", r_ds), _positive("z0", z0)
    return 1 + g_m * r_ds * z0 / (r_ds + z0)


def equivalent_feedback_resistance(g_m=G_M, r_ds=R_DS, z0=Z0):
    """R_FB whose Miller conductance of Eq. 3 is 1 / Z0."""
    return _positive("z0", z0) * miller_factor(g_m, r_ds, z0)


def feedback_noise_factor(r_fb, g_m=G_M, g_g=1 / Z0, susceptance=0.0):
    """alpha of Eq. 5 divided by G_m^2, the form in which the paper quotes 1.338."""
    r_fb, g_m, g_g = _positive("r_fb", r_fb), _positive("g_m", g_m), _positive("g_g", g_g)
    susceptance = _number("susceptance", susceptance)
    return ((g_g + 2 / r_fb + g_m) ** 2 + susceptance ** 2) / g_m ** 2


def feedback_resistor_temperature(r_fb, g_m=G_M, g_g=1 / Z0, susceptance=0.0,
                                  t_ambient=T_AMBIENT):
    """T_n1 of Eq. 5, the noise of R_FB at t_ambient."""
    factor = feedback_noise_factor(r_fb, g_m, g_g, susceptance)
    t_ambient = _positive("t_ambient", t_ambient)
    return t_ambient * factor / (_positive("r_fb", r_fb) * _positive("g_g", g_g))


# --------------------------------------------------------------------------
# Inductive feedback, Section III.A
# --------------------------------------------------------------------------

def simple_feedback_inductance(c_gs=C_GS, g_m=G_M, z0=Z0):
    """L_FB for Re[Z_in] = Z0 with C_gs and G_m alone, Eq. 8."""
    return _positive("z0", z0) * _positive("c_gs", c_gs) / _positive("g_m", g_m)


def simple_input_impedance(frequency, l_fb, c_gs=C_GS, g_m=G_M):
    """Z_in of Eq. 8."""
    omega = angular(frequency)
    l_fb, c_gs, g_m = _non_negative("l_fb", l_fb), _positive("c_gs", c_gs), _positive("g_m", g_m)
    return 1 / (1j * omega * c_gs) + l_fb * g_m / c_gs


def miller_bracket(c_gs=C_GS, c_gd=C_GD, g_m=G_M, z0=Z0, gamma=1.0):
    """1 + (C_gd / C_gs)(1 + gamma G_m Z0), Eq. 13 with gamma 1 and Eq. 18."""
    c_gs, c_gd = _positive("c_gs", c_gs), _positive("c_gd", c_gd)
    g_m, z0 = _positive("g_m", g_m), _positive("z0", z0)
    return 1 + c_gd / c_gs * (1 + _gamma(gamma) * g_m * z0)


def miller_feedback_inductance(c_gs=C_GS, c_gd=C_GD, g_m=G_M, z0=Z0, bracket=None):
    """L_FB of Eq. 14, with the exact bracket unless one is given."""
    if bracket is None:
        bracket = miller_bracket(c_gs, c_gd, g_m, z0)
    return simple_feedback_inductance(c_gs, g_m, z0) * _positive("bracket", bracket)


def miller_input_impedance(frequency, l_fb, c_gs=C_GS, c_gd=C_GD, g_m=G_M, z0=Z0):
    """Z_in of Eq. 13, the gate path of Eq. 8 in parallel with Z_Miller of Eq. 11."""
    return simple_input_impedance(frequency, l_fb, c_gs, g_m) / miller_bracket(c_gs, c_gd, g_m, z0)


def degradation_factor(r_ds=R_DS, z0=Z0):
    """gamma of Eq. 17 without omega L_FB, as the paper evaluates it."""
    r_ds, z0 = _positive("r_ds", r_ds), _positive("z0", z0)
    return r_ds / (r_ds + z0)


def complex_degradation_factor(frequency, l_fb, r_ds=R_DS, z0=Z0):
    """gamma = R_ds / (R_ds + Z0 + j omega L_FB) of Eq. 17 and 18."""
    omega = angular(frequency)
    l_fb, r_ds, z0 = _non_negative("l_fb", l_fb), _positive("r_ds", r_ds), _positive("z0", z0)
    return r_ds / (r_ds + z0 + 1j * omega * l_fb)


def drain_input_impedance(frequency, l_fb, c_gs=C_GS, c_gd=C_GD, g_m=G_M, r_ds=R_DS, z0=Z0,
                          approximate=False):
    """Z_in of Eq. 18, with the complex gamma or with the real one of Eq. 17."""
    if approximate:
        gamma = degradation_factor(r_ds, z0)
    else:
        gamma = complex_degradation_factor(frequency, l_fb, r_ds, z0)
    omega = angular(frequency)
    l_fb, c_gs, g_m = _non_negative("l_fb", l_fb), _positive("c_gs", c_gs), _positive("g_m", g_m)
    gate = 1 / (1j * omega * c_gs) + l_fb * gamma * g_m / c_gs
    return gate / miller_bracket(c_gs, c_gd, g_m, z0, gamma)


def drain_input_resistance(l_fb, c_gs=C_GS, c_gd=C_GD, g_m=G_M, r_ds=R_DS, z0=Z0):
    """Re[Z_in] of Eq. 18 with the real gamma, which does not depend on frequency."""
    gamma = degradation_factor(r_ds, z0)
    l_fb, c_gs = _non_negative("l_fb", l_fb), _positive("c_gs", c_gs)
    return l_fb * gamma * _positive("g_m", g_m) / c_gs / miller_bracket(c_gs, c_gd, g_m, z0, gamma)


def drain_feedback_inductance(c_gs=C_GS, c_gd=C_GD, g_m=G_M, r_ds=R_DS, z0=Z0):
    """L_FB for Re[Z_in] = Z0 in Eq. 18 with the real gamma."""
    gamma = degradation_factor(r_ds, z0)
    bracket = miller_bracket(c_gs, c_gd, g_m, z0, gamma)
    return z0 * _positive("c_gs", c_gs) * bracket / (gamma * _positive("g_m", g_m))


# --------------------------------------------------------------------------
# Capacitive feedback, Section III.B
# --------------------------------------------------------------------------

def feedback_capacitance(c_gd=C_GD, g_m=G_M, z0=Z0):
    """C_FB = C_gd (G_m Z0 - 1) of Eq. 23."""
    c_gd, g_m, z0 = _positive("c_gd", c_gd), _positive("g_m", g_m), _positive("z0", z0)
    if not numpy.all(g_m * z0 > 1):
        raise ValueError(f"g_m * z0 must exceed 1 for a positive c_fb, got {g_m * z0!r}")
    return c_gd * (g_m * z0 - 1)


def capacitive_input_admittance(frequency, c_fb, c_gs=C_GS, c_gd=C_GD, g_m=G_M,
                                approximate=True):
    """Y_in of Eq. 21, or exact from Eq. 19 when approximate is False."""
    omega = angular(frequency)
    c_fb, c_gs = _positive("c_fb", c_fb), _positive("c_gs", c_gs)
    c_gd, g_m = _positive("c_gd", c_gd), _positive("g_m", g_m)
    if approximate:
        gain = -g_m / (1j * omega * (c_gd + c_fb))
    else:
        gain = (1j * omega * c_gd - g_m) / (1j * omega * (c_gd + c_fb))
    return 1j * omega * c_gs + 1j * omega * c_gd * (1 - gain)


def capacitive_feedback_inductance(c_gs=C_GS, c_gd=C_GD, g_m=G_M, z0=Z0):
    """L_FB = (C_gs + C_gd) Z0 / G_m of Eq. 27."""
    c_gs, c_gd = _positive("c_gs", c_gs), _positive("c_gd", c_gd)
    return (c_gs + c_gd) * _positive("z0", z0) / _positive("g_m", g_m)


def capacitive_input_impedance(frequency, l_fb, c_gs=C_GS, c_gd=C_GD, g_m=G_M, z0=Z0):
    """Z_in of Eq. 26, with C_FB set by Eq. 23."""
    omega = angular(frequency)
    l_fb, c_gs, c_gd = _non_negative("l_fb", l_fb), _positive("c_gs", c_gs), _positive("c_gd", c_gd)
    g_m, z0 = _positive("g_m", g_m), _positive("z0", z0)
    return z0 * (1 + 1j * omega * l_fb * g_m) / (1 + 1j * omega * (c_gs + c_gd) * z0)


def miller_branch(c_fb, l_fb, c_gd=C_GD, g_m=G_M, r_ds=R_DS):
    """Series R, L and C of the bracket in Eq. 31."""
    c_fb, l_fb = _positive("c_fb", c_fb), _positive("l_fb", l_fb)
    c_gd, g_m, r_ds = _positive("c_gd", c_gd), _positive("g_m", g_m), _positive("r_ds", r_ds)
    resistance = c_fb / (g_m * c_gd)
    inductance = resistance * l_fb * (1 + g_m * r_ds) / r_ds
    capacitance = g_m * c_gd * r_ds
    return resistance, inductance, capacitance


def miller_admittance(frequency, c_fb, l_fb, c_gd=C_GD, g_m=G_M, r_ds=R_DS):
    """Y_Miller of Eq. 31, C_gs left out as in Eq. 28."""
    omega = angular(frequency)
    c_fb, l_fb = _positive("c_fb", c_fb), _non_negative("l_fb", l_fb)
    c_gd, g_m, r_ds = _positive("c_gd", c_gd), _positive("g_m", g_m), _positive("r_ds", r_ds)
    bracket = 1 + 1 / (1j * omega * c_fb * r_ds) + 1j * omega * l_fb / r_ds * (1 + g_m * r_ds)
    return 1j * omega * c_gd + 1 / (c_fb / (g_m * c_gd) * bracket)


def matching_constant(g_m=G_M, r_ds=R_DS):
    """1 / (2 pi sqrt(1 + G_m R_ds)), the paper's 0.051 in Eq. 32."""
    g_m, r_ds = _positive("g_m", g_m), _positive("r_ds", r_ds)
    return 1 / (2 * numpy.pi * numpy.sqrt(1 + g_m * r_ds))


def matching_frequency(c_fb, l_fb, g_m=G_M, r_ds=R_DS):
    """f0 of Eq. 32."""
    c_fb, l_fb = _positive("c_fb", c_fb), _positive("l_fb", l_fb)
    return matching_constant(g_m, r_ds) / numpy.sqrt(l_fb * c_fb)


def bandwidth_constant(g_m=G_M, r_ds=R_DS):
    """R_ds / (2 pi sqrt(1 + G_m R_ds)) in ohm, the paper's 2.55 in Eq. 33.

    Eq. 33 writes the bandwidth as f0 R C, which is not a frequency. This
    constant is that product divided by sqrt(C_FB / L_FB).
    """
    return matching_constant(g_m, r_ds) * _positive("r_ds", r_ds)


def matching_bandwidth(l_fb, g_m=G_M, r_ds=R_DS):
    """3 dB bandwidth R / (2 pi L) of the series branch of Eq. 31, in Hz.

    This is f0 / Q = 2 pi f0^2 R C, one factor omega0 more than Eq. 33 writes,
    and it does not depend on C_FB.
    """
    l_fb, g_m, r_ds = _positive("l_fb", l_fb), _positive("g_m", g_m), _positive("r_ds", r_ds)
    return r_ds / (2 * numpy.pi * l_fb * (1 + g_m * r_ds))


# --------------------------------------------------------------------------
# Derivations
# --------------------------------------------------------------------------

def _symbols(names):
    return sympy.symbols(names, positive=True)


def derive_miller_admittance():
    """Eq. 31 against Y_Miller built from the node equation Eq. 29, as in Eq. 30."""
    omega, c_gd, c_fb, l_fb, g_m, r_ds = _symbols("omega C_gd C_FB L_FB G_m R_ds")
    v_c, i_l = sympy.symbols("V_c I_L")
    z_l = sympy.I * omega * l_fb
    z_c = 1 / (sympy.I * omega * c_fb)

    current = sympy.solve(sympy.Eq(z_l * i_l + r_ds * (i_l - g_m * v_c), -z_c * i_l), i_l)[0]
    v_2 = -z_c * current
    v_1 = v_c + z_l * current
    derived = sympy.I * omega * c_gd * (v_1 - v_2) / v_1

    bracket = (1 + 1 / (sympy.I * omega * c_fb * r_ds)
               + sympy.I * omega * l_fb / r_ds * (1 + g_m * r_ds))
    stated = sympy.I * omega * c_gd + 1 / (c_fb / (g_m * c_gd) * bracket)
    return sympy.simplify(derived - stated)


def derive_capacitive_input_admittance():
    """Eq. 21 against Y_in from Eq. 19, relative to Re[Y_in], plus j omega C_gd / G_m.

    The exact Y_in differs from Eq. 21 by the term Eq. 20 drops, which is
    -j omega C_gd / G_m of the real part. Eq. 19 is read with j omega C_FB V2.
    """
    omega, c_gs, c_gd, c_fb, g_m = _symbols("omega C_gs C_gd C_FB G_m")
    v_1, v_2 = sympy.symbols("V_1 V_2")

    node = sympy.I * omega * c_gd * (v_2 - v_1) + sympy.I * omega * c_fb * v_2 + g_m * v_1
    drain = sympy.solve(node, v_2)[0]
    exact = sympy.I * omega * c_gs + sympy.I * omega * c_gd * (v_1 - drain) / v_1

    conductance = c_gd / (c_gd + c_fb) * g_m
    stated = sympy.I * omega * (c_gs + c_gd) + conductance
    return sympy.simplify((exact - stated) / conductance + sympy.I * omega * c_gd / g_m)


def derive_feedback_capacitance():
    """Eq. 23 against Eq. 22 solved for C_FB."""
    c_gd, c_fb, g_m, z0 = _symbols("C_gd C_FB G_m Z_0")
    solved = sympy.solve(sympy.Eq(1 / z0, c_gd / (c_gd + c_fb) * g_m), c_fb)
    if len(solved) != 1:
        raise ArithmeticError(f"Eq. 22 gives {len(solved)} solutions for C_FB")
    return sympy.simplify(solved[0] - c_gd * (g_m * z0 - 1))


def derive_capacitive_input_impedance():
    """Eq. 26 against V_in of Eq. 24 over I_in of Eq. 25, C_FB of Eq. 23."""
    omega, c_gs, c_gd, g_m, z0, l_fb = _symbols("omega C_gs C_gd G_m Z_0 L_FB")
    c_fb = c_gd * (g_m * z0 - 1)
    v_in = 1 + sympy.I * omega * l_fb * g_m
    i_in = c_gd / (c_gd + c_fb) * g_m + sympy.I * omega * (c_gs + c_gd)
    stated = z0 * (1 + sympy.I * omega * l_fb * g_m) / (1 + sympy.I * omega * (c_gs + c_gd) * z0)
    return sympy.simplify(v_in / i_in - stated)


def derive_capacitive_feedback_inductance():
    """Eq. 26 with L_FB of Eq. 27, against Z0 at every frequency."""
    omega, c_gs, c_gd, g_m, z0 = _symbols("omega C_gs C_gd G_m Z_0")
    l_fb = (c_gs + c_gd) / g_m * z0
    impedance = z0 * (1 + sympy.I * omega * l_fb * g_m) / (1 + sympy.I * omega * (c_gs + c_gd) * z0)
    return sympy.simplify(impedance - z0)


def derive_inductive_input_impedance():
    """Eq. 13 against the gate path of Eq. 8 in parallel with Z_Miller of Eq. 11."""
    omega, c_gs, c_gd, g_m, z0, l_fb = _symbols("omega C_gs C_gd G_m Z_0 L_FB")
    gate = 1 / (sympy.I * omega * c_gs) + l_fb * g_m / c_gs
    miller = (1 / (sympy.I * omega * c_gd) + l_fb * g_m / c_gd) / (1 + g_m * z0)
    stated = gate / (1 + c_gd / c_gs * (1 + g_m * z0))
    return sympy.simplify(gate * miller / (gate + miller) - stated)


def derive_miller_feedback_inductance():
    """Eq. 14 against Re[Z_in] of Eq. 13 set to Z0 and solved for L_FB."""
    omega, c_gs, c_gd, g_m, z0, l_fb = _symbols("omega C_gs C_gd G_m Z_0 L_FB")
    gate = 1 / (sympy.I * omega * c_gs) + l_fb * g_m / c_gs
    impedance = gate / (1 + c_gd / c_gs * (1 + g_m * z0))
    solved = sympy.solve(sympy.Eq(sympy.re(impedance), z0), l_fb)
    if len(solved) != 1:
        raise ArithmeticError(f"Eq. 13 gives {len(solved)} solutions for L_FB")
    stated = z0 * c_gs / g_m * (1 + c_gd / c_gs * (1 + g_m * z0))
    return sympy.simplify(solved[0] - stated)


def derive_degradation_factor():
    """Eq. 17 against Eq. 16 solved for I_L."""
    omega, g_m, l_fb, r_ds, z0 = _symbols("omega G_m L_FB R_ds Z_0")
    v_c, i_l = sympy.symbols("V_c I_L")
    node = sympy.Eq(g_m * v_c, i_l + (sympy.I * omega * l_fb * i_l + z0 * i_l) / r_ds)
    solved = sympy.solve(node, i_l)[0]
    return sympy.simplify(solved - r_ds / (r_ds + z0 + sympy.I * omega * l_fb) * g_m * v_c)


def derive_matching_frequency():
    """Eq. 32 against the frequency at which the bracket of Eq. 31 is real."""
    omega, c_fb, l_fb, g_m, r_ds = _symbols("omega C_FB L_FB G_m R_ds")
    bracket = (1 + 1 / (sympy.I * omega * c_fb * r_ds)
               + sympy.I * omega * l_fb / r_ds * (1 + g_m * r_ds))
    solved = sympy.solve(sympy.im(bracket), omega)
    if len(solved) != 1:
        raise ArithmeticError(f"Eq. 31 gives {len(solved)} resonances")
    frequency = 1 / (2 * sympy.pi * sympy.sqrt(l_fb * c_fb * (1 + g_m * r_ds)))
    return sympy.simplify(solved[0] - 2 * sympy.pi * frequency)


DERIVATIONS = (
    derive_miller_admittance,
    derive_capacitive_input_admittance,
    derive_feedback_capacitance,
    derive_capacitive_input_impedance,
    derive_capacitive_feedback_inductance,
    derive_inductive_input_impedance,
    derive_miller_feedback_inductance,
    derive_degradation_factor,
    derive_matching_frequency,
)


# --------------------------------------------------------------------------
# Stated values
# --------------------------------------------------------------------------

SCALES = {"": 1.0, "ohm": 1.0, "K": 1.0, "mS": 1e-3, "GHz": 1e9, "pH": 1e-12, "fF": 1e-15}


@dataclass(frozen=True)
class Row:
    quantity:   str
    stated:     str             # as printed, with the paper's unit
    recomputed: float           # SI
    model:      str

    @property
    def unit(self):
        parts = self.stated.split()
        return parts[1] if len(parts) > 1 else ""

    @property
    def value(self):
        return float(Fraction(self.stated.split()[0])) * SCALES[self.unit]

    @property
    def difference(self):
        return self.recomputed / self.value - 1


def _c_gs(c_gs):
    return f"C_gs {c_gs * 1e15:g} fF"


def _r_ds(r_ds):
    return f"R_ds {r_ds:g} ohm"


def rows():
    f = CHECK_FREQUENCY
    c_fb = 457e-15              # F, Eq. 23 as printed
    l_fb = 200e-12              # H, Fig. 7 and 8
    table = []

    def add(quantity, stated, recomputed, model="-"):
        table.append(Row(quantity, stated, float(recomputed), model))

    # Resistive feedback
    for r_ds in (TEXT_R_DS, R_DS):
        add("Eq. 3 1 + G_m (R_ds || Z0)", "5.375", miller_factor(r_ds=r_ds), _r_ds(r_ds))
    for r_ds in (TEXT_R_DS, R_DS):
        add("Sec. II.C R_FB for Z0", "268.75 ohm", equivalent_feedback_resistance(r_ds=r_ds),
            _r_ds(r_ds))
    add("Eq. 5 alpha / G_m^2", "1.338", feedback_noise_factor(270.0),
        "R_FB 270 ohm, Z_g 50 ohm")
    add("Eq. 5 T_n1", "74 K", feedback_resistor_temperature(270.0),
        "R_FB 270 ohm, Z_g 50 ohm, T_amb 300 K")

    # Inductive feedback
    for c_gs in (TEXT_C_GS, C_GS):
        simple = simple_feedback_inductance(c_gs)
        add("Eq. 7 w^2 L_FB C_gs at 20 GHz", "0.057",
            inductor_capacitor_product(f, simple, c_gs), _c_gs(c_gs))
    for c_gs in (TEXT_C_GS, C_GS):
        add("Eq. 8 L_FB", "30 pH", simple_feedback_inductance(c_gs), _c_gs(c_gs))
    for c_gs in (TEXT_C_GS, C_GS):
        simple = simple_feedback_inductance(c_gs)
        add("Eq. 10 w L_FB / Z0 at 20 GHz", "0.081", inductor_load_ratio(f, simple), _c_gs(c_gs))
    for c_gs in (TEXT_C_GS, C_GS):
        add("Eq. 12 (C_gs/C_gd)/(1 + G_m Z0)", "1/5", miller_ratio(c_gs), _c_gs(c_gs))
    for c_gs in (TEXT_C_GS, C_GS):
        add("Eq. 14 Miller bracket", "6", miller_bracket(c_gs), _c_gs(c_gs))
    for c_gs in (TEXT_C_GS, C_GS):
        add("Eq. 14 L_FB, bracket 6", "194 pH",
            miller_feedback_inductance(c_gs, bracket=PAPER_BRACKET), _c_gs(c_gs))
    for c_gs in (TEXT_C_GS, C_GS):
        add("Eq. 14 L_FB, exact bracket", "194 pH", miller_feedback_inductance(c_gs), _c_gs(c_gs))
    add("Eq. 15 w L_FB at 20 GHz", "24 ohm", inductive_reactance(f, 194e-12), "L_FB 194 pH")
    for c_gs in (TEXT_C_GS, C_GS):
        for r_ds in (TEXT_R_DS, R_DS):
            add("Eq. 18 Re[Z_in] at 194 pH", "39.5 ohm",
                drain_input_resistance(194e-12, c_gs, r_ds=r_ds), f"{_c_gs(c_gs)}, {_r_ds(r_ds)}")
    for stated, quantity in (("246 pH", "Eq. 18 L_FB for Z0"), ("250 pH", "Fig. 5 L_FB with R_ds")):
        for c_gs in (TEXT_C_GS, C_GS):
            for r_ds in (TEXT_R_DS, R_DS):
                add(quantity, stated, drain_feedback_inductance(c_gs, r_ds=r_ds),
                    f"{_c_gs(c_gs)}, {_r_ds(r_ds)}")

    # Capacitive feedback
    add("Eq. 20 w C_gd at 20 GHz", "7.4 mS", capacitive_susceptance(f, C_GD), "C_gd 59 fF")
    add("Eq. 23 C_FB / C_gd", "7.75", feedback_capacitance() / C_GD)
    add("Eq. 23 C_FB", "457 fF", feedback_capacitance(), "C_gd 59 fF")
    for c_gs in (TEXT_C_GS, C_GS):
        add("Eq. 27 L_FB", "49 pH", capacitive_feedback_inductance(c_gs), _c_gs(c_gs))
    for c_gs in (TEXT_C_GS, C_GS):
        add("Sec. III.B w L_FB at 20 GHz", "6.1 ohm",
            inductive_reactance(f, capacitive_feedback_inductance(c_gs)),
            f"{_c_gs(c_gs)}, L_FB of Eq. 27")
    for c_gs in (TEXT_C_GS, C_GS):
        add("Sec. III.B w^2 L_FB C_gs at 20 GHz", "0.045",
            inductor_capacitor_product(f, capacitive_feedback_inductance(c_gs), c_gs),
            f"{_c_gs(c_gs)}, L_FB of Eq. 27")
    add("Sec. III.B w^2 L_FB C_gd at 20 GHz", "0.045",
        inductor_capacitor_product(f, capacitive_feedback_inductance(TEXT_C_GS), C_GD),
        f"{_c_gs(TEXT_C_GS)}, L_FB of Eq. 27")
    for c_gs in (TEXT_C_GS, C_GS):
        add("Sec. III.B 1/(w C_gs) at 20 GHz", "70 ohm", capacitive_reactance(f, c_gs), _c_gs(c_gs))
    add("Sec. III.B 1/(w C_gd) at 20 GHz", "135 ohm", capacitive_reactance(f, C_GD), "C_gd 59 fF")
    add("Sec. III.B 1/(w C_FB) at 20 GHz", "18.5 ohm", capacitive_reactance(f, c_fb), "C_FB 457 fF")
    for r_ds in (TEXT_R_DS, R_DS):
        add("Eq. 32 1/(2 pi sqrt(1 + G_m R_ds))", "0.051", matching_constant(r_ds=r_ds),
            _r_ds(r_ds))
    for r_ds in (TEXT_R_DS, R_DS):
        add("Eq. 32 f0", "5.3 GHz", matching_frequency(c_fb, l_fb, r_ds=r_ds),
            f"{_r_ds(r_ds)}, C_FB 457 fF, L_FB 200 pH")
    for r_ds in (TEXT_R_DS, R_DS):
        add("Eq. 33 R_ds/(2 pi sqrt(1 + G_m R_ds))", "2.55 ohm", bandwidth_constant(r_ds=r_ds),
            _r_ds(r_ds))
    return table


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

HEADER = ("quantity", "stated", "recomputed", "difference", "model")
WIDTHS = (38, 11, 14, 10)


def _recomputed(row):
    text = f"{row.recomputed / SCALES[row.unit]:.5g}"
    return f"{text} {row.unit}" if row.unit else text


def _percent(fraction):
    # Adding 0.0 turns a rounded -0.0 into 0.0, so exact rows read +0.00 %.
    return f"{round(100 * fraction, 2) + 0.0:+.2f} %"


def _line(cells):
    quantity, stated, recomputed, difference, model = cells
    return (f"{quantity:<{WIDTHS[0]}}  {stated:>{WIDTHS[1]}}  {recomputed:>{WIDTHS[2]}}"
            f"  {difference:>{WIDTHS[3]}}  {model}").rstrip()


def table():
    lines = [
        "G_m 175 mS, C_gd 59 fF and Z0 50 ohm in every row",
        "",
        _line(HEADER),
        _line(["-" * width for width in WIDTHS] + ["-" * 5]),
    ]
    for row in rows():
        lines.append(_line((row.quantity, row.stated, _recomputed(row), _percent(row.difference),
                            row.model)))
    return "\n".join(lines)


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brila.design.feedback",
                                     description="stated and recomputed values of the paper")
    parser.parse_args(arguments)
    print(table())
    return 0


if __name__ == "__main__":
    sys.exit(main())
