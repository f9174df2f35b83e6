# ==========================================================================
# size.py  sizing of the 2.44 GHz TFD stage on drawn windings
# ==========================================================================
import argparse
import csv
import functools
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy import optimize

from brila import build, lumped, windings
from brila.cells import spiral, transformer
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

# The schematic draws Q1 larger than the Eq. 22 size. T1, Lg and the match
# take the schematic's size; the json still reports the Eq. 22 one.
Q1_UNITS_SCHEMATIC = 6

# Lg's loss until the spiral is drawn, and the first value of Cin
Q_SERIES      = 10.0
COUPLING_CAP  = 15e-12          # F

# Lg that the schematic study settled on
SERIES_RECENTRED = 5.1e-9       # H

UNITS_TRIED   = range(1, 13)

OUTPUT = Path("build/size/tfd_lna.json")

# --------------------------------------------------------------------------
# Drawn windings
# --------------------------------------------------------------------------

CANDIDATES    = Path(__file__).with_name("transformer_candidates.csv")
LIBRARY_CELL  = "transformer_1to5"

# The nodal model resolves worst-corner S11 to half a decibel, so rows
# closer than that are decided by primary Q.
S11_RESOLUTION = 0.5            # dB

# Rounded table values against a fresh trace of the same geometry
STALE         = 2e-3

SPIRAL_TURNS  = (3, 4, 5)
SPIRAL_WIDTHS = (6.0, 8.0, 10.0, 12.0)      # um
SPIRAL_REACH  = 0.01            # largest relative miss of the matched Lg
DECK_SIZES    = ("w", "s", "d", "nr_r")

GEOMETRY_COLUMNS = {
    "primary_turns":      "primary_turns",
    "secondary_turns":    "secondary_turns",
    "primary_width_um":   "primary_width",
    "secondary_width_um": "secondary_width",
    "primary_inner_um":   "primary_inner_diameter",
    "secondary_inner_um": "secondary_inner_diameter",
}
VALUE_COLUMNS = {
    "l1_nh":     ("l1", 1e-9),
    "l2_nh":     ("l2", 1e-9),
    "k":         ("k", 1.0),
    "r1_ohm":    ("r1", 1.0),
    "r2_ohm":    ("r2", 1.0),
    "q_primary": ("q_primary", 1.0),
}


class SizingError(RuntimeError):
    """The sizing found no value for an element."""


@dataclass(frozen=True)
class Feedback:
    """T1 as the nodal model takes it."""
    l1: float                   # H
    l2: float                   # H
    k:  float
    r1: float                   # ohm
    r2: float                   # ohm


@dataclass(frozen=True)
class Series:
    """Lg with its loss, and Cin."""
    l_g:  float                 # H
    r_g:  float                 # ohm
    c_in: float                 # F


def assumed_series(l_g, c_in=COUPLING_CAP):
    return Series(l_g, tfd.angular(FREQUENCY) * l_g / Q_SERIES, c_in)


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

def stage(table, corner, current, units, feedback, c_be, series):
    figures = unit(table, corner, current, units)
    cascode = cascode_figures(table, corner, current)
    return tfd.Stage(
        g_m=figures["gm_s"] * units, c_pi=figures["cpi_f"] * units,
        l1=feedback.l1, l2=feedback.l2, k=feedback.k,
        g_pi=figures["gpi_s"] * units, c_mu=figures["cmu_f"] * units,
        r_b=figures["rbe_ohm"] / units, c_be=c_be, r1=feedback.r1, r2=feedback.r2,
        follower=follower_resistance(table, corner),
        g_load=cascode["g_m"] + cascode["g_pi"], c_load=cascode["c_pi"],
        l_g=series.l_g, r_g=series.r_g, c_in=series.c_in)


def bias(table, corner, current, units, celsius):
    figures = unit(table, corner, current, units)
    return tfd.Bias(i_c=current, beta=figures["beta"],
                    r_b_noise=figures["rbe_model_ohm"] / units,
                    cascode=cascode_noise(table, corner, current), celsius=celsius)


def closed_form(table, current, units, feedback):
    """C_be from Eq. 5 and Lg from Eq. 4, with an ideal follower and no loss."""
    figures = unit(table, CORNER, current, units)
    g_m = figures["gm_s"] * units
    omega = tfd.angular(FREQUENCY)
    omega_effective = SOURCE / ((1 - feedback.k ** 2) * feedback.l1)
    c_be = g_m / omega_effective - (figures["cpi_f"] + figures["cmu_f"]) * units
    simple = tfd.input_impedance_simple(FREQUENCY, omega_effective / (2 * math.pi), g_m,
                                        feedback.l1, feedback.l2, feedback.k)
    l_g = -(simple.imag - 1 / (omega * COUPLING_CAP)) / omega
    if c_be <= 0 or l_g <= 0:
        raise SizingError(f"Eq. 4 and 5 give C_be {c_be:.3g} F and Lg {l_g:.3g} H")
    return c_be, l_g


def solve(design, start, scales, names):
    """Two element values that bring Zin to R_S at the centre frequency.

    design maps the two values to a Stage; the root finder works on them
    divided by scales, near unity.
    """
    def residual(scaled):
        impedance = tfd.input_impedance(design(*(value * scale for value, scale
                                                 in zip(scaled, scales))), FREQUENCY)
        return [impedance.real - SOURCE, impedance.imag]

    solution = optimize.root(residual, [value / scale for value, scale in zip(start, scales)],
                             method="hybr")
    values = [value * scale for value, scale in zip(solution.x, scales)]
    if not solution.success or max(abs(part) for part in residual(solution.x)) > 1e-6:
        raise SizingError(f"no {' and '.join(names)} match 50 ohm: {solution.message}")
    if min(values) <= 0:
        found = ", ".join(f"{name} {value:.3g}" for name, value in zip(names, values))
        raise SizingError(f"the match needs {found}, one of them not positive")
    return values


def match(table, current, units, feedback):
    """C_be and Lg for 50 ohm, Lg at the assumed Q and Cin at its first value."""
    c_be_start, l_g_start = closed_form(table, current, units, feedback)
    return solve(lambda c_be, l_g: stage(table, CORNER, current, units, feedback, c_be,
                                         assumed_series(l_g)),
                 (c_be_start, l_g_start), (1e-12, 1e-9), ("C_be", "Lg"))


def rematch(table, current, units, feedback, l_g, r_g, c_be_start):
    """C_be and Cin for 50 ohm around a drawn Lg."""
    return solve(lambda c_be, c_in: stage(table, CORNER, current, units, feedback, c_be,
                                          Series(l_g, r_g, c_in)),
                 (c_be_start, COUPLING_CAP), (1e-12, 1e-12), ("C_be", "Cin"))


def corner_view(table, current, units, feedback, c_be, series):
    """The same elements at every corner, I_C1 held."""
    view = {}
    for corner in devices.corners():
        design = stage(table, corner.name, current, units, feedback, c_be, series)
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


def worst_reflection(view):
    return max(entry["s11_max_db"] for entry in view.values())


# --------------------------------------------------------------------------
# Transformer candidates
# --------------------------------------------------------------------------

@dataclass
class Candidate:
    line: int                   # line of the candidate table
    geometry: dict              # sizes as transformer.build takes them
    feedback: Feedback
    q_primary: float            # Im Z11 / Re Z11 at 2.44 GHz, secondary open


def _number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: {column} is {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: {column} is {text!r}, not a positive number")
    return value


def _candidate(row, line, where):
    geometry = {}
    for column, key in GEOMETRY_COLUMNS.items():
        value = _number(row[column], column, where)
        if key.endswith("_turns"):
            if not value.is_integer():
                raise SizingError(f"{where}: {column} is {row[column]!r}, not a whole number")
            value = int(value)
        geometry[key] = value
    values = {key: _number(row[column], column, where) * scale
              for column, (key, scale) in VALUE_COLUMNS.items()}
    if values["k"] >= 1:
        raise SizingError(f"{where}: k is {row['k']!r}, not below 1")
    q_primary = values.pop("q_primary")
    return Candidate(line, geometry, Feedback(**values), q_primary)


def read_candidates(path=CANDIDATES):
    """The drawable rows of the transformer candidate table."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"candidate table {path} does not exist") from None

    # The table opens with a comment line; rows hold no line breaks
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise SizingError(f"candidate table {path} is empty")
    rows = csv.reader(line for _, line in lines)
    header = next(rows)
    wanted = list(GEOMETRY_COLUMNS) + list(VALUE_COLUMNS) + ["drawable"]
    missing = [column for column in wanted if column not in header]
    if missing:
        raise SizingError(f"{path}:{lines[0][0]}: missing column {', '.join(missing)}")

    found = []
    for (number, _), fields in zip(lines[1:], rows):
        where = f"{path}:{number}"
        if len(fields) != len(header):
            raise SizingError(f"{where}: {len(fields)} fields, the header has {len(header)}")
        row = dict(zip(header, fields))
        if row["drawable"] not in ("yes", "no"):
            raise SizingError(f"{where}: drawable is {row['drawable']!r}, not yes or no")
        if row["drawable"] == "yes":
            found.append(_candidate(row, number, where))
    if not found:
        raise SizingError(f"candidate table {path} holds no drawable transformer")
    return found


def rate(table, current, units, candidate):
    """Match at tt on one candidate, then its S11 at every corner."""
    c_be, l_g = match(table, current, units, candidate.feedback)
    view = corner_view(table, current, units, candidate.feedback, c_be, assumed_series(l_g))
    return {"candidate": candidate, "q_primary": candidate.q_primary, "c_be_f": c_be,
            "l_g_h": l_g, "corners": view, "worst_s11_db": worst_reflection(view)}


def least_reflection(rated):
    """The entry of least worst-corner S11; within S11_RESOLUTION, the higher primary Q."""
    if not rated:
        raise SizingError("no drawable transformer gives a 50 ohm match")
    least = min(entry["worst_s11_db"] for entry in rated)
    tied = [entry for entry in rated if entry["worst_s11_db"] <= least + S11_RESOLUTION]
    return max(tied, key=lambda entry: entry["q_primary"])


def library_geometry():
    settings = build.CATALOGUE[LIBRARY_CELL][1]
    return {key: settings[key] for key in GEOMETRY_COLUMNS.values()}


def is_library_cell(geometry):
    library = library_geometry()
    return all(math.isclose(geometry[key], library[key], abs_tol=1e-6) for key in library)


# --------------------------------------------------------------------------
# Drawing and lumping
# --------------------------------------------------------------------------

def lump(built):
    """Trace one drawn cell and lump its windings."""
    try:
        traced = windings.trace(built.layout, built.cell)
        if len(traced) != 1:
            raise SizingError(f"{built.name}: the trace found {len(traced)} devices")
        return lumped.lump(traced[0].kind, traced[0].windings)
    except (windings.WindingError, lumped.LumpedError) as error:
        raise SizingError(f"{built.name}: {error}") from None


def draw_transformer(candidate):
    """Lumped model of a fresh drawing, held to the table's rounded values."""
    try:
        built = transformer.build(**candidate.geometry, model=build.SKETCH["inductor3"])
    except ValueError as error:
        raise SizingError(f"candidate of line {candidate.line}: {error}") from None
    model = lump(built)
    for key in ("l1", "l2", "k", "r1", "r2"):
        table_value, traced = getattr(candidate.feedback, key), model.parameters[key]
        if abs(traced / table_value - 1) > STALE:
            raise SizingError(f"candidate of line {candidate.line}: traced {key} {traced:.5g} "
                              f"differs from the table's {table_value:.5g}; rerun "
                              "python3 -m brila.design.transformers")
    return model


def draw_spiral(turns, width, inner_diameter):
    try:
        return spiral.build(turns, width, inner_diameter, build.SKETCH["inductor2"])
    except ValueError as error:
        raise SizingError(f"spiral of {turns} turns, {width:g} um, {inner_diameter} um: "
                          f"{error}") from None


@functools.lru_cache(maxsize=None)
def spiral_model(turns, width, inner_diameter):
    return lump(draw_spiral(turns, width, inner_diameter))


def deck_sizes(turns, width, inner_diameter):
    """w, s, d and nr_r of the drawn spiral's netlist line, as the kit deck measures them."""
    built = draw_spiral(turns, width, inner_diameter)
    lines = [line.split() for line in built.netlist if line.startswith("XL1 ")]
    if len(lines) != 1:
        raise SizingError(f"{built.name}: the netlist holds {len(lines)} XL1 lines")
    fields = dict(token.split("=", 1) for token in lines[0] if "=" in token)
    missing = [key for key in DECK_SIZES if key not in fields]
    if missing:
        raise SizingError(f"{built.name}: the XL1 line lacks {', '.join(missing)}")
    return {key: fields[key] for key in DECK_SIZES}


def quality(model):
    return tfd.angular(FREQUENCY) * model.parameters["l1"] / model.parameters["r1"]


def nearest_diameter(turns, width, target):
    """Whole-micrometre inner diameter whose l1 lies nearest target, or None."""
    reach = spiral.inner_diameter_range(turns, width)
    if reach is None:
        return None
    low, high = math.ceil(reach[0]), math.floor(reach[1])
    if low > high:
        return None

    def inductance(diameter):
        return spiral_model(turns, width, diameter).parameters["l1"]

    # l1 grows with the diameter, so bisect between the ends of the range
    if inductance(high) <= target:
        return high
    if inductance(low) >= target:
        return low
    while high - low > 1:
        middle = (low + high) // 2
        if inductance(middle) < target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda diameter: abs(inductance(diameter) - target))


def choose_spiral(target, turns=SPIRAL_TURNS, widths=SPIRAL_WIDTHS):
    """Highest-Q spiral within SPIRAL_REACH of target, and the sweep behind it."""
    sweep = []
    for count in turns:
        for width in widths:
            diameter = nearest_diameter(count, width, target)
            if diameter is None:
                continue
            model = spiral_model(count, width, diameter)
            sweep.append({"turns": count, "width_um": width, "inner_diameter_um": diameter,
                          "l1_h": model.parameters["l1"], "r1_ohm": model.parameters["r1"],
                          "q": quality(model),
                          "miss": model.parameters["l1"] / target - 1})
    within = [entry for entry in sweep if abs(entry["miss"]) <= SPIRAL_REACH]
    if not within:
        raise SizingError(f"no spiral of {len(sweep)} sizes comes within "
                          f"{100 * SPIRAL_REACH:g} % of Lg {target * 1e9:.4g} nH")
    return max(within, key=lambda entry: entry["q"]), sweep


# --------------------------------------------------------------------------
# Sizing
# --------------------------------------------------------------------------

def corner_temperature(corner):
    for entry in devices.corners():
        if entry.name == corner:
            return entry.temp
    raise SizingError(f"corner {corner} is not in the limits file")


def capacitances(model):
    return {f"{first}-{second}": farads for (first, second), farads in model.capacitors.items()}


def spiral_entry(coil):
    """A chosen spiral with its lumped values and the sizes of its netlist line."""
    sizes = (coil["turns"], coil["width_um"], coil["inner_diameter_um"])
    model = spiral_model(*sizes)
    return {"turns": coil["turns"], "width_um": coil["width_um"],
            "inner_diameter_um": coil["inner_diameter_um"], "spacing_um": spiral.SPACING,
            "shape": "octagon", "l1_h": model.parameters["l1"], "r1_ohm": model.parameters["r1"],
            "tcr1": model.parameters["tcr1"], "q": coil["q"], "miss": coil["miss"],
            "capacitors_f": capacitances(model), "netlist_sizes": deck_sizes(*sizes)}


def candidate_entry(candidate):
    values = candidate.feedback
    return {"line": candidate.line, "geometry": candidate.geometry,
            "library_cell": LIBRARY_CELL if is_library_cell(candidate.geometry) else None,
            "l1_h": values.l1, "l2_h": values.l2, "k": values.k, "r1_ohm": values.r1,
            "r2_ohm": values.r2, "q_primary": candidate.q_primary}


def rated_entry(entry):
    return {**candidate_entry(entry["candidate"]), "c_be_f": entry["c_be_f"],
            "l_g_h": entry["l_g_h"], "worst_s11_db": entry["worst_s11_db"],
            "s11_max_db": {name: corner["s11_max_db"]
                           for name, corner in entry["corners"].items()}}


def choose_transformer(table, current, units, path):
    rated, unmatched = [], []
    for candidate in read_candidates(path):
        try:
            rated.append(rate(table, current, units, candidate))
        except SizingError as error:
            unmatched.append({**candidate_entry(candidate), "error": str(error)})
    return least_reflection(rated), [rated_entry(entry) for entry in rated] + unmatched


def size(table, candidates=CANDIDATES):
    celsius = corner_temperature(CORNER)
    current = SUPPLY - FOLLOWER - BIAS
    units = Q1_UNITS_SCHEMATIC
    omega = tfd.angular(FREQUENCY)

    # T1, drawn again for its full values and capacitances
    chosen, rated = choose_transformer(table, current, units, candidates)
    candidate = chosen["candidate"]
    drawn = draw_transformer(candidate)
    feedback = Feedback(**{key: drawn.parameters[key] for key in ("l1", "l2", "k", "r1", "r2")})
    l1, l2, k = feedback.l1, feedback.l2, feedback.k

    # Lg target on the drawn T1, then the spiral nearest it
    c_be_first, l_g_target = match(table, current, units, feedback)
    coil, sweep = choose_spiral(l_g_target)
    inductor = spiral_model(coil["turns"], coil["width_um"], coil["inner_diameter_um"])
    l_g, r_g = inductor.parameters["l1"], inductor.parameters["r1"]

    # Spiral for the Lg of the schematic study
    recentred, recentred_sweep = choose_spiral(SERIES_RECENTRED)

    # Lg and its loss held, C_be and Cin solved again
    c_be, c_in = rematch(table, current, units, feedback, l_g, r_g, c_be_first)
    series = Series(l_g, r_g, c_in)
    design = stage(table, CORNER, current, units, feedback, c_be, series)
    noise = bias(table, CORNER, current, units, celsius)
    contributions = tfd.noise_contributions(design, noise, FREQUENCY, SOURCE)

    # Eq. 22 on the drawn T1
    turns = tfd.turns_ratio(l1, l2, k)
    transfer = tfd.feedback_transfer(FREQUENCY, l1, l2, k, follower_resistance(table, CORNER))
    best, q1_candidates = choose_units(table, CORNER, current, turns, transfer)

    # Figures of the schematic's Q1
    figures = unit(table, CORNER, current, units)
    g_m = figures["gm_s"] * units
    c_pi = figures["cpi_f"] * units
    c_mu = figures["cmu_f"] * units
    f_t_effective = g_m / (2 * math.pi * (c_pi + c_be + c_mu))
    l_e = (1 - k ** 2) * l1
    r_ef_paper = effective_resistance(table, CORNER, current, units, turns)
    r_ef = effective_resistance(table, CORNER, current, units, turns, transfer)
    g_m_noise = figures["gm_model_s"] * units

    # Cbe sits across the base-emitter junction, so Eq. 15 takes f_T,eff
    def equation_15(resistance):
        factor = tfd.noise_factor(g_m_noise, figures["beta"], FREQUENCY, f_t_effective,
                                  resistance, SOURCE, l_e)
        return tfd.noise_figure_db(factor + design.r_g / SOURCE)

    library = is_library_cell(candidate.geometry)
    t1_words = (f"T1 drawn from line {candidate.line} of the candidate table"
                + (f", the library cell {LIBRARY_CELL}" if library else "")
                + ", the drawable row of highest primary Q within "
                  f"{S11_RESOLUTION:g} dB of the least worst-corner S11 with Q1 of "
                  f"{units} units")
    elements = {
        "i_c1_a": (current, "supply 5.1 mA less I_C3 0.3 mA and bias 0.3 mA"),
        "q1_units": (best["units"], "Eq. 22 iterated from Eq. 23 on the device table at tt, "
                                    "with r_EF of Eq. 16 weighted by the follower-to-LA "
                                    "transfer of the drawn T1: the Q1 size whose g_m,opt "
                                    "falls nearest I_C1. T1, Lg and the match take "
                                    f"q1_units_schematic, {units} units"),
        "l1_h": (l1, f"traced primary of {t1_words}"),
        "k": (k, f"traced coupling of {t1_words}"),
        "l2_h": (l2, f"traced secondary of {t1_words}"),
        "c_be_f": (c_be, "Re[Zin] = 50 ohm by the nodal model (Eq. 1 with the extended Eq. 3, "
                         "r_b, C_mu, 1/g_m3, the cascode's Y_L and the traced r1, r2 and Lg "
                         "loss), solved with Cin around the drawn Lg"),
        "l_g_h": (l_g, f"l1 of the drawn spiral of {coil['turns']} turns of "
                       f"{coil['width_um']:g} um at {coil['inner_diameter_um']} um inner "
                       f"diameter, the highest Q within {100 * SPIRAL_REACH:g} % of the "
                       f"matched Lg of {l_g_target * 1e9:.4g} nH"),
        "c_in_f": (c_in, "Im[Zin] = 0 by the same nodal model with the drawn Lg and its r1, "
                         f"solved with C_be from the first value of {COUPLING_CAP * 1e12:g} pF"),
    }
    return {
        "about": "sizing of the TFD stage on the drawn T1 and Lg by the nodal model, with "
                 "the spiral drawn for the Lg of the schematic study beside it; not a "
                 "signed-off value; written by python3 -m brila.design.size",
        "device_table": str(table.path.name),
        "frequency_hz": FREQUENCY,
        "corner": CORNER,
        "elements": {name: {"value": value, "equation": equation}
                     for name, (value, equation) in elements.items()},
        "inputs": {
            "supply_a": SUPPLY, "i_c3_a": FOLLOWER, "bias_a": BIAS,
            "cascode_units": CASCODE_UNITS, "r_load_ohm": LOAD,
            "q1_units_schematic": units, "q_series_assumed": Q_SERIES,
            "c_in_start_f": COUPLING_CAP, "series_recentred_h": SERIES_RECENTRED,
            "candidate_table": Path(candidates).name,
            "s11_resolution_db": S11_RESOLUTION, "spiral_turns": list(SPIRAL_TURNS),
            "spiral_widths_um": list(SPIRAL_WIDTHS), "spiral_reach": SPIRAL_REACH,
        },
        "transformer": {
            "library_cell": LIBRARY_CELL,
            "chosen_is_library_cell": library,
            "chosen": {
                "line": candidate.line,
                "geometry": {**candidate.geometry, "spacing": transformer.SPACING,
                             "shape": "octagon"},
                "l1_h": l1, "l2_h": l2, "k": k, "r1_ohm": feedback.r1, "r2_ohm": feedback.r2,
                "tcr1": drawn.parameters["tcr1"], "tcr2": drawn.parameters["tcr2"],
                "q_primary": candidate.q_primary,
                "worst_s11_db": chosen["worst_s11_db"],
                "capacitors_f": capacitances(drawn),
            },
            "candidates": rated,
        },
        "spiral": {
            "l_g_target_h": l_g_target,
            "c_be_first_f": c_be_first,
            "chosen": spiral_entry(coil),
            "sweep": sweep,
        },
        "series_inductor_schematic": {
            "l_g_target_h": SERIES_RECENTRED,
            "chosen": spiral_entry(recentred),
            "sweep": recentred_sweep,
        },
        "figures": {
            "g_m1_s": g_m,
            "c_pi1_f": c_pi,
            "c_mu1_f": c_mu,
            "beta1": figures["beta"],
            "f_t1_hz": figures["ft_hz"],
            "f_t_effective_hz": f_t_effective,
            "turns_ratio": turns,
            "feedback_factor": tfd.feedback_factor(l1, l2, k),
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
        "q1_candidates": q1_candidates,
        "corners": corner_view(table, current, units, feedback, c_be, series),
    }


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def report(result):
    lines = []
    for name, entry in result["elements"].items():
        lines.append(f"{name:<10} {entry['value']:.4g}")

    lines.append("")
    for entry in result["transformer"]["candidates"]:
        sizes = entry["geometry"]
        label = (f"T1 line {entry['line']:<4} w {sizes['primary_width']:g}/"
                 f"{sizes['secondary_width']:g} um  d {sizes['primary_inner_diameter']:g}/"
                 f"{sizes['secondary_inner_diameter']:g} um  Q {entry['q_primary']:.3f}")
        if "error" in entry:
            lines.append(f"{label}  {entry['error']}")
        else:
            lines.append(f"{label}  worst s11 {entry['worst_s11_db']:6.2f} dB")
    chosen = result["transformer"]["chosen"]
    lines.append(f"T1 chosen  line {chosen['line']}"
                 + (f", {result['transformer']['library_cell']}"
                    if result["transformer"]["chosen_is_library_cell"] else ""))

    for label, key in (("Lg nodal", "spiral"), ("Lg schematic", "series_inductor_schematic")):
        search = result[key]
        coil = search["chosen"]
        sizes = " ".join(f"{name}={value}" for name, value in coil["netlist_sizes"].items())
        lines.append(f"{label:<12}  target {search['l_g_target_h'] * 1e9:.4f} nH  "
                     f"{coil['turns']} turns of {coil['width_um']:g} um at "
                     f"{coil['inner_diameter_um']} um  l1 {coil['l1_h'] * 1e9:.4f} nH  "
                     f"r1 {coil['r1_ohm']:.3f} ohm  Q {coil['q']:.2f}  {sizes}")

    lines.append("")
    for corner, entry in result["corners"].items():
        lines.append(f"{corner:<10} s11_max_db {entry['s11_max_db']:6.2f}   "
                     f"nf_max_db {entry['nf_max_db']:.2f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m brila.design.size")
    parser.add_argument("--table", type=Path, default=devices.TABLE)
    parser.add_argument("--candidates", type=Path, default=CANDIDATES)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    options = parser.parse_args(arguments)
    try:
        table = devices.load(options.table)
        result = size(table, options.candidates)
    except (devices.DeviceTableError, devices.CornerError, SizingError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(json.dumps(result, indent=2) + "\n")
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
