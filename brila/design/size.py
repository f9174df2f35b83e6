# ==========================================================================
# size.py  first sizing of the 2.44 GHz TFD stage
# ==========================================================================
import argparse
import json
import math
import sys
from pathlib import Path

import numpy
from scipy import optimize

from brila.design import devices, tfd

# --------------------------------------------------------------------------
# Design inputs
# --------------------------------------------------------------------------

FREQUENCY     = 2.44e9          # Hz
BAND          = (2.40e9, 2.48e9)
SOURCE        = 50.0            # ohm
CORNER        = "tt"

SUPPLY        = 5.1e-3          # A, typical supply current of the DC budget
FOLLOWER      = 0.3e-3          # A, I_C3
BIAS          = 0.3e-3          # A, reference and replicas
CASCODE_UNITS = 2               # Q2, units of Nx 10
LOAD          = 146.0           # ohm, R_L

# The coupling is what a stacked TopMetal2 over TopMetal1 pair reaches at
# L2/L1 near 4. The feedback factor k sqrt(L1/L2) is kept weak because strong
# feedback costs IIP3.
COUPLING      = 0.53
FACTOR        = 0.18
PRIMARY       = 0.45e-9         # H, low end of the drawn primary

# Winding quality assumed until the drawn transformer and spiral give theirs
Q_PRIMARY     = 5.0             # TopMetal1
Q_SECONDARY   = 8.0             # TopMetal2
Q_SERIES      = 10.0            # Lg
COUPLING_CAP  = 15e-12          # F, Cin

UNITS_TRIED   = range(1, 13)

OUTPUT = Path("build/size/tfd_lna.json")


class SizingError(RuntimeError):
    """The sizing found no value for an element."""


# --------------------------------------------------------------------------
# Devices at a bias
# --------------------------------------------------------------------------

def unit(table, corner, current, units):
    """Figures of one Nx 10 unit carrying current / units."""
    grid = table.corners[corner]["ic_a"]
    share = current / units
    # Rounding of a share at the table's edge must not push it outside
    if abs(share / grid[0] - 1) < 1e-9 or abs(share / grid[-1] - 1) < 1e-9:
        share = float(grid[0] if abs(share / grid[0] - 1) < 1e-9 else grid[-1])
    return devices.at(table, corner, share)


def follower_resistance(table, corner):
    """1 / g_m3, with g_m / I_C of the table's lowest current.

    Q3's units run below the table's range, where g_m / I_C no longer moves.
    """
    columns = table.corners[corner]
    return columns["ic_a"][0] / (columns["gm_model_s"][0] * FOLLOWER)


def cascode_figures(table, corner, current):
    figures = unit(table, corner, current, CASCODE_UNITS)
    return {"g_m":  figures["gm_s"] * CASCODE_UNITS,
            "g_pi": figures["gpi_s"] * CASCODE_UNITS,
            "c_pi": figures["cpi_f"] * CASCODE_UNITS,
            "r_be": figures["rbe_model_ohm"] / CASCODE_UNITS}


def cascode_noise(table, corner, current):
    """U_FB^2 / (4 k T) of Eq. 13, in ohm."""
    cascode = cascode_figures(table, corner, current)
    return (cascode["r_be"] + 1 / (2 * cascode["g_m"])
            + 1 / (cascode["g_m"] ** 2 * LOAD))


def effective_resistance(table, corner, current, units, turns, transfer=None):
    """Eq. 16's r_EF with the follower's noise beside the cascode's.

    Noise takes the model's own r_bx + r_bi + r_e, not the terminal fit,
    because C_mu bypasses part of r_b for the signal but not for its noise.
    """
    figures = unit(table, corner, current, units)
    cascode = cascode_figures(table, corner, current)
    return tfd.effective_resistance(
        figures["rbe_model_ohm"] / units, 0.0, turns, cascode["r_be"], 0.0, cascode["g_m"], LOAD,
        follower=follower_resistance(table, corner) / 2, transfer=transfer)


# --------------------------------------------------------------------------
# Q1 size from Eq. 22
# --------------------------------------------------------------------------

def optimum_current(table, corner, units, turns, transfer):
    """I_C where g_m of `units` units meets Eq. 22, and g_m,opt."""
    grid = table.corners[corner]["ic_a"]
    per_unit = numpy.exp(numpy.linspace(math.log(grid[0]), math.log(grid[-1]), 400))
    per_unit[[0, -1]] = grid[0], grid[-1]
    currents = per_unit * units
    transconductances = numpy.array([devices.at(table, corner, float(current))["gm_model_s"]
                                     for current in per_unit]) * units

    def current_of(g_m):
        if not transconductances[0] <= g_m <= transconductances[-1]:
            raise SizingError(f"g_m {g_m:.4g} S of {units} units lies outside the table")
        return float(numpy.interp(g_m, transconductances, currents))

    def c_pi(g_m):
        return unit(table, corner, current_of(g_m), units)["cpi_f"] * units

    def beta(g_m):
        return unit(table, corner, current_of(g_m), units)["beta"]

    def r_ef(g_m):
        return effective_resistance(table, corner, current_of(g_m), units, turns, transfer)

    guess = transconductances[len(currents) // 2]
    try:
        g_m, _ = tfd.optimum_transconductance(FREQUENCY, c_pi, beta, r_ef, guess=guess)
    except (ArithmeticError, SizingError, devices.DeviceTableError) as error:
        raise SizingError(f"Eq. 22 with {units} units: {error}") from None
    return current_of(g_m), g_m


def choose_units(table, corner, current, turns, transfer):
    candidates = []
    for units in UNITS_TRIED:
        try:
            optimum, g_m = optimum_current(table, corner, units, turns, transfer)
        except SizingError:
            continue
        candidates.append({"units": units, "i_c_opt_a": optimum, "g_m_opt_s": g_m})
    return nearest(candidates, current), candidates


def nearest(candidates, current):
    """The candidate whose optimum current lies nearest, in ratio; the smaller on a tie."""
    if not candidates:
        raise SizingError("Eq. 22 settles inside the table for no Q1 size")
    return min(candidates, key=lambda entry: (abs(math.log(entry["i_c_opt_a"] / current)),
                                              entry["units"]))


def band_worst(function):
    """Greatest value of function over nine points of the band."""
    return max(function(frequency) for frequency in numpy.linspace(*BAND, 9))


# --------------------------------------------------------------------------
# Stage at a corner
# --------------------------------------------------------------------------

def stage(table, corner, current, units, l1, l2, c_be, l_g):
    figures = unit(table, corner, current, units)
    cascode = cascode_figures(table, corner, current)
    omega = tfd.angular(FREQUENCY)
    return tfd.Stage(
        g_m=figures["gm_s"] * units, c_pi=figures["cpi_f"] * units, l1=l1, l2=l2, k=COUPLING,
        g_pi=figures["gpi_s"] * units, c_mu=figures["cmu_f"] * units,
        r_b=figures["rbe_ohm"] / units, c_be=c_be,
        r1=omega * l1 / Q_PRIMARY, r2=omega * l2 / Q_SECONDARY,
        follower=follower_resistance(table, corner),
        g_load=cascode["g_m"] + cascode["g_pi"], c_load=cascode["c_pi"],
        l_g=l_g, r_g=omega * l_g / Q_SERIES, c_in=COUPLING_CAP)


def bias(table, corner, current, units, celsius):
    figures = unit(table, corner, current, units)
    return tfd.Bias(i_c=current, beta=figures["beta"],
                    r_b_noise=figures["rbe_model_ohm"] / units,
                    cascode=cascode_noise(table, corner, current), celsius=celsius)


def match(table, current, units, l1, l2, c_be_start, l_g_start):
    """C_be and Lg that give 50 ohm at the centre frequency."""
    def residual(values):
        c_be, l_g = values[0] * 1e-12, values[1] * 1e-9
        design = stage(table, CORNER, current, units, l1, l2, c_be, l_g)
        impedance = tfd.input_impedance(design, FREQUENCY)
        return [impedance.real - SOURCE, impedance.imag]

    solution = optimize.root(residual, [c_be_start * 1e12, l_g_start * 1e9], method="hybr")
    c_be, l_g = solution.x[0] * 1e-12, solution.x[1] * 1e-9
    if not solution.success or max(abs(value) for value in residual(solution.x)) > 1e-6:
        raise SizingError(f"no C_be and Lg match 50 ohm: {solution.message}")
    if c_be <= 0 or l_g <= 0:
        raise SizingError(f"the match needs C_be {c_be:.3g} F and Lg {l_g:.3g} H, "
                          "one of them not positive")
    return c_be, l_g


# --------------------------------------------------------------------------
# Sizing
# --------------------------------------------------------------------------

def corner_temperature(corner):
    for entry in devices.corners():
        if entry.name == corner:
            return entry.temp
    raise SizingError(f"corner {corner} is not in the limits file")


def size(table):
    celsius = corner_temperature(CORNER)
    current = SUPPLY - FOLLOWER - BIAS
    l1 = PRIMARY
    l2 = tfd.secondary_for_factor(l1, COUPLING, FACTOR)
    turns = tfd.turns_ratio(l1, l2, COUPLING)
    transfer = tfd.feedback_transfer(FREQUENCY, l1, l2, COUPLING,
                                     follower_resistance(table, CORNER))
    best, candidates = choose_units(table, CORNER, current, turns, transfer)
    units = best["units"]

    figures = unit(table, CORNER, current, units)
    g_m = figures["gm_s"] * units
    c_pi = figures["cpi_f"] * units
    c_mu = figures["cmu_f"] * units
    omega = tfd.angular(FREQUENCY)

    # Closed forms first: Eq. 5 sets f_T,eff, Eq. 4 the reactance that Lg takes
    omega_effective = SOURCE / ((1 - COUPLING ** 2) * l1)
    c_be_closed = g_m / omega_effective - c_pi - c_mu
    simple = tfd.input_impedance_simple(FREQUENCY, omega_effective / (2 * math.pi), g_m,
                                        l1, l2, COUPLING)
    l_g_closed = -(simple.imag - 1 / (omega * COUPLING_CAP)) / omega
    if c_be_closed <= 0 or l_g_closed <= 0:
        raise SizingError(f"Eq. 4 and 5 give C_be {c_be_closed:.3g} F and Lg {l_g_closed:.3g} H")

    # Then the nodal model, with C_mu, r_b, the follower, the cascode and the losses
    c_be, l_g = match(table, current, units, l1, l2, c_be_closed, l_g_closed)
    design = stage(table, CORNER, current, units, l1, l2, c_be, l_g)
    noise = bias(table, CORNER, current, units, celsius)
    contributions = tfd.noise_contributions(design, noise, FREQUENCY, SOURCE)

    f_t_effective = g_m / (2 * math.pi * (c_pi + c_be + c_mu))
    l_e = (1 - COUPLING ** 2) * l1
    r_ef_paper = effective_resistance(table, CORNER, current, units, turns)
    r_ef = effective_resistance(table, CORNER, current, units, turns, transfer)
    g_m_noise = figures["gm_model_s"] * units

    # Cbe sits across the base-emitter junction, so Eq. 15 takes f_T,eff
    def equation_15(resistance):
        factor = tfd.noise_factor(g_m_noise, figures["beta"], FREQUENCY, f_t_effective,
                                  resistance, SOURCE, l_e)
        return tfd.noise_figure_db(factor + design.r_g / SOURCE)

    elements = {
        "i_c1_a": (current, "supply 5.1 mA less I_C3 0.3 mA and bias 0.3 mA"),
        "q1_units": (units, "Eq. 22 iterated from Eq. 23 on the device table at tt, with r_EF "
                            "of Eq. 16 weighted by the follower-to-LA transfer: the Q1 size "
                            "whose g_m,opt falls nearest I_C1"),
        "l1_h": (l1, "low end of the drawn primary; Eq. 10 favours the smallest L1, because "
                     "omega_T,eff = R_S / ((1 - k^2) L1)"),
        "k": (COUPLING, "drawn coupling of a stacked pair at L2/L1 near 4"),
        "l2_h": (l2, "L2 = L1 (k / F)^2 for the feedback factor F = k sqrt(L1/L2) of 0.18"),
        "c_be_f": (c_be, "Re[Zin] = 50 ohm by the nodal model (Eq. 1 with the extended Eq. 3, "
                         "r_b, C_mu, 1/g_m3, the cascode's Y_L and the winding losses); Eq. 5 "
                         f"alone gives {c_be_closed * 1e12:.3f} pF"),
        "l_g_h": (l_g, "Im[Zin] = 0 by the same nodal model with Cin 15 pF; Eq. 4 with an "
                       f"ideal follower gives {l_g_closed * 1e9:.3f} nH"),
    }
    return {
        "about": "first sizing of the TFD stage, a start point for the schematic study, "
                 "not a signed-off value; written by python3 -m brila.design.size",
        "device_table": str(table.path.name),
        "frequency_hz": FREQUENCY,
        "corner": CORNER,
        "elements": {name: {"value": value, "equation": equation}
                     for name, (value, equation) in elements.items()},
        "inputs": {
            "supply_a": SUPPLY, "i_c3_a": FOLLOWER, "bias_a": BIAS,
            "cascode_units": CASCODE_UNITS, "r_load_ohm": LOAD,
            "feedback_factor": FACTOR, "q_primary": Q_PRIMARY, "q_secondary": Q_SECONDARY,
            "q_series": Q_SERIES, "c_in_f": COUPLING_CAP,
        },
        "figures": {
            "g_m1_s": g_m,
            "c_pi1_f": c_pi,
            "c_mu1_f": c_mu,
            "beta1": figures["beta"],
            "f_t1_hz": figures["ft_hz"],
            "f_t_effective_hz": f_t_effective,
            "turns_ratio": turns,
            "feedback_factor": tfd.feedback_factor(l1, l2, COUPLING),
            "feedback_transfer": abs(transfer),
            "follower_resistance_ohm": follower_resistance(table, CORNER),
            "r_ef_paper_ohm": r_ef_paper,
            "r_ef_ohm": r_ef,
            "power_gain_db": tfd.decibels(tfd.matched_power_gain(FREQUENCY, f_t_effective)),
            "nf_db": tfd.noise_figure_db(1 + sum(contributions.values())),
            "nf_eq15_db": equation_15(r_ef),
            "nf_eq15_paper_db": equation_15(r_ef_paper),
            "r_s_opt_ohm": tfd.optimum_source_resistance(
                g_m_noise, figures["beta"], FREQUENCY, f_t_effective, r_ef, l_e),
            "noise_shares": contributions,
        },
        "candidates": candidates,
        "corners": corner_view(table, current, units, l1, l2, c_be, l_g),
    }


def corner_view(table, current, units, l1, l2, c_be, l_g):
    """The same elements at every corner, I_C1 held."""
    view = {}
    for corner in devices.corners():
        design = stage(table, corner.name, current, units, l1, l2, c_be, l_g)
        noise = bias(table, corner.name, current, units, corner.temp)
        impedance = tfd.input_impedance(design, FREQUENCY)
        view[corner.name] = {
            "z_in_ohm": [impedance.real, impedance.imag],
            "s11_max_db": band_worst(lambda frequency: tfd.reflection_db(
                tfd.input_impedance(design, frequency), SOURCE)),
            "nf_max_db": band_worst(lambda frequency: tfd.noise_figure_db(
                tfd.stage_noise_factor(design, noise, frequency))),
        }
    return view


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m brila.design.size")
    parser.add_argument("--table", type=Path, default=devices.TABLE)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    options = parser.parse_args(arguments)
    try:
        table = devices.load(options.table)
        result = size(table)
    except (devices.DeviceTableError, devices.CornerError, SizingError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(json.dumps(result, indent=2) + "\n")
    for name, entry in result["elements"].items():
        print(f"{name:<10} {entry['value']:.4g}")
    for corner, entry in result["corners"].items():
        print(f"{corner:<10} s11_max_db {entry['s11_max_db']:6.2f}   nf_max_db {entry['nf_max_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
