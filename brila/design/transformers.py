# ==========================================================================
# transformers.py  stacked transformer candidates for the LNA
# ==========================================================================
import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from brila import lumped, windings
from brila.cells import transformer
from brila.cells import winding_drawing as drawing_tools

# --------------------------------------------------------------------------
# Targets
# --------------------------------------------------------------------------

FREQUENCY     = 2.44e9              # Hz
L1_RANGE      = (0.45, 0.50)        # nH
L2_RANGE      = (1.8, 4.0)          # nH
K_RANGE       = (0.50, 0.56)
Q_LEAST       = 5.0
SRF_LEAST     = 10.0                # GHz

# Closeness to the sizing's point ranks the candidates
L1_AIM        = 0.475               # nH
L2_AIM        = 3.9                 # nH
K_AIM         = 0.53

# --------------------------------------------------------------------------
# Sweep
# --------------------------------------------------------------------------

PRIMARY_TURNS     = 1
SECONDARY_TURNS   = (2, 3, 4, 5)
PRIMARY_WIDTHS    = (10.0, 14.0, 20.0, 25.0, 29.99)     # um
SECONDARY_WIDTHS  = (6.0, 8.0, 10.0)                    # um
SECONDARY_INNERS  = (130.0, 200.0, 250.0)               # um
PLACEMENTS        = ("outer", "inner", "inside")
SHAPE             = "octagon"
MOST_CANDIDATES   = 600

# Any legal values draw the cell; the sizing reads its own from the trace.
DRAWING_MODEL = dict(l1=1e-9, l2=1e-9, k=0.5, r1=1.0, r2=1.0, tcr1=3.7e-3, tcr2=3.8e-3)

OUTPUT  = Path(__file__).with_name("transformer_candidates.csv")
COMMAND = "python3 -m brila.design.transformers"

COLUMNS = ["primary_turns", "secondary_turns", "primary_width_um", "secondary_width_um",
           "primary_inner_um", "secondary_inner_um", "l1_nh", "l2_nh", "k", "r1_ohm",
           "r2_ohm", "q_primary", "srf_ghz", "total_c_ff", "drawable", "reason"]

# --------------------------------------------------------------------------
# Network of the inductor3 model
# --------------------------------------------------------------------------

NODES      = ("LA", "LB", "pa", "pb")
GROUNDED   = ("LC", "SUB")
PORT_NODES = ("LA", "LB", "LC", "SUB")

START      = 1e8            # Hz, first point of the resonance search
HIGHEST    = 200e9          # Hz, last point
DENSITY    = 4000           # points per decade
HALVINGS   = 60             # bisection steps on log f


class NetworkError(ValueError):
    """Values that do not make an inductor3 network, or a search that cannot decide."""


def _finite(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise NetworkError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _checked(parameters, capacitors) -> tuple:
    missing = [key for key in ("l1", "l2", "k", "r1", "r2") if key not in parameters]
    if missing:
        raise NetworkError(f"the network needs {', '.join(missing)}")
    values = {key: _finite(key, parameters[key]) for key in ("l1", "l2", "k", "r1", "r2")}
    for key in ("l1", "l2", "r1", "r2"):
        if values[key] <= 0:
            raise NetworkError(f"{key} must be above 0, got {values[key]}")
    if not -1 < values["k"] < 1:
        raise NetworkError(f"k must lie between -1 and 1, got {values['k']}")

    if not hasattr(capacitors, "items"):
        raise NetworkError(f"capacitors must map node pairs to farads, got {capacitors!r}")
    shunts = []
    for pair, farads in capacitors.items():
        if not isinstance(pair, tuple) or len(pair) != 2 or pair[0] == pair[1] \
                or any(node not in PORT_NODES for node in pair):
            raise NetworkError(f"a capacitor must join two of {' '.join(PORT_NODES)}, "
                               f"got {pair!r}")
        farads = _finite(f"capacitor {pair}", farads)
        if farads < 0:
            raise NetworkError(f"capacitor {pair} is negative, {farads} F")
        shunts.append((pair, farads))
    return values, shunts


def admittance(parameters: dict, capacitors: dict, frequencies) -> numpy.ndarray:
    """Nodal admittance over NODES, one 4 x 4 matrix per frequency."""
    values, shunts = _checked(parameters, capacitors)
    omega = 2 * math.pi * numpy.asarray(frequencies, dtype=float)
    if omega.ndim != 1 or not numpy.all(omega > 0):
        raise NetworkError("frequencies must be a list of values above 0 Hz")
    index = {node: position for position, node in enumerate(NODES)}
    matrix = numpy.zeros((omega.size, len(NODES), len(NODES)), dtype=complex)

    def stamp(first, second, value):
        a, b = index.get(first), index.get(second)
        if a is not None:
            matrix[:, a, a] += value
        if b is not None:
            matrix[:, b, b] += value
        if a is not None and b is not None:
            matrix[:, a, b] -= value
            matrix[:, b, a] -= value

    # Coupled windings LA-pa and LB-pb
    mutual = values["k"] * math.sqrt(values["l1"] * values["l2"])
    inductance = numpy.array([[values["l1"], mutual], [mutual, values["l2"]]])
    branches = numpy.linalg.inv(inductance)[None, :, :] / (1j * omega[:, None, None])
    incidence = numpy.zeros((len(NODES), 2))
    incidence[index["LA"], 0], incidence[index["pa"], 0] = 1, -1
    incidence[index["LB"], 1], incidence[index["pb"], 1] = 1, -1
    matrix += incidence @ branches @ incidence.T

    # Winding resistance to LC
    stamp("pa", "LC", 1 / values["r1"])
    stamp("pb", "LC", 1 / values["r2"])

    # Capacitors, LC and SUB being ground
    for (first, second), farads in shunts:
        if first in GROUNDED and second in GROUNDED:
            continue
        stamp(first, second, 1j * omega * farads)
    return matrix


def z11(parameters: dict, capacitors: dict, frequencies) -> numpy.ndarray:
    """Impedance at LA with the secondary open."""
    matrix = admittance(parameters, capacitors, frequencies)
    drive = numpy.zeros((matrix.shape[0], len(NODES), 1), dtype=complex)
    drive[:, NODES.index("LA"), 0] = 1.0
    return numpy.linalg.solve(matrix, drive)[:, NODES.index("LA"), 0]


def q_primary(parameters: dict, capacitors: dict, frequency: float = FREQUENCY) -> float:
    impedance = z11(parameters, capacitors, [frequency])[0]
    if impedance.real <= 0:
        raise NetworkError(f"Re Z11 is {impedance.real:g} ohm at {frequency:g} Hz")
    return float(impedance.imag / impedance.real)


def self_resonance(parameters: dict, capacitors: dict, highest: float = HIGHEST):
    """First fall of Im Z11 through zero in Hz, or None below highest.

    A resonance of the secondary reflects into Z11 as a narrow dip that can
    cross zero well below the primary's own resonance, so the grid is dense
    and the first fall is taken, not the last.
    """
    points = int(math.ceil(math.log10(highest / START) * DENSITY)) + 1
    frequencies = numpy.logspace(math.log10(START), math.log10(highest), points)
    reactance = z11(parameters, capacitors, frequencies).imag
    if reactance[0] <= 0:
        raise NetworkError(f"Im Z11 is {reactance[0]:g} ohm at {START:g} Hz, "
                           f"a resonance lies below the search")
    falls = numpy.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    if falls.size == 0:
        return None

    # Bisection on log f
    low, high = math.log(frequencies[falls[0]]), math.log(frequencies[falls[0] + 1])
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if z11(parameters, capacitors, [math.exp(middle)])[0].imag > 0:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


# --------------------------------------------------------------------------
# Candidates
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    primary_turns: int
    secondary_turns: int
    primary_width: float            # um
    secondary_width: float          # um
    primary_inner: float            # um
    secondary_inner: float          # um

    def sizes(self) -> tuple:
        return (self.primary_turns, self.secondary_turns, self.primary_width,
                self.secondary_width, self.primary_inner, self.secondary_inner)


@dataclass
class Evaluation:
    candidate: Candidate
    parameters: dict = None         # l1, l2, k, r1, r2 of the trace
    capacitors: dict = None
    q_primary: float = None
    srf_ghz: float = None
    total_c_ff: float = None
    reasons: list = field(default_factory=list)

    @property
    def evaluated(self) -> bool:
        return self.parameters is not None

    @property
    def drawable(self) -> bool:
        return self.evaluated and not self.reasons


def misses(l1_nh: float, l2_nh: float, k: float, q: float, srf_ghz) -> list:
    """The targets a traced candidate misses, in words; srf None is above the search."""
    found = []
    for name, value, (low, high), unit in (("L1", l1_nh, L1_RANGE, " nH"),
                                           ("L2", l2_nh, L2_RANGE, " nH"),
                                           ("k", k, K_RANGE, "")):
        if value < low:
            found.append(f"{name} {value:.5g}{unit} below {low:g}{unit}")
        elif value > high:
            found.append(f"{name} {value:.5g}{unit} above {high:g}{unit}")
    if q < Q_LEAST:
        found.append(f"Q {q:.4g} below {Q_LEAST:g}")
    if srf_ghz is not None and srf_ghz < SRF_LEAST:
        found.append(f"SRF {srf_ghz:.4g} GHz below {SRF_LEAST:g} GHz")
    return found


def _one_line(error: Exception) -> str:
    return " ".join(str(error).split())


def evaluate(candidate: Candidate) -> Evaluation:
    """Draw, trace and lump one geometry, then solve its network."""
    result = Evaluation(candidate)
    try:
        transformer.check_sizes(*candidate.sizes(), shape=SHAPE)
    except ValueError as error:
        result.reasons.append(f"illegal size: {_one_line(error)}")
        return result
    try:
        built = transformer.build(*candidate.sizes(), DRAWING_MODEL, shape=SHAPE)
    except (ValueError, drawing_tools.MeasurementError) as error:
        result.reasons.append(f"not drawn: {_one_line(error)}")
        return result
    try:
        devices = windings.trace(built.layout, built.cell)
    except windings.WindingError as error:
        result.reasons.append(f"not traceable: {_one_line(error)}")
        return result
    if len(devices) != 1 or devices[0].kind != transformer.DEVICE:
        kinds = " ".join(device.kind for device in devices) or "nothing"
        result.reasons.append(f"not traceable: the trace found {kinds}")
        return result
    try:
        model = lumped.lump(devices[0].kind, devices[0].windings)
    except lumped.LumpedError as error:
        result.reasons.append(f"not lumped: {_one_line(error)}")
        return result

    result.parameters = {key: model.parameters[key] for key in ("l1", "l2", "k", "r1", "r2")}
    result.capacitors = dict(model.capacitors)
    result.q_primary = q_primary(result.parameters, result.capacitors)
    srf = self_resonance(result.parameters, result.capacitors)
    result.srf_ghz = None if srf is None else srf / 1e9
    result.total_c_ff = model.total() * 1e15
    result.reasons = misses(result.parameters["l1"] * 1e9, result.parameters["l2"] * 1e9,
                            result.parameters["k"], result.q_primary, result.srf_ghz)
    return result


# --------------------------------------------------------------------------
# Sweep
# --------------------------------------------------------------------------

def _step(value: float) -> float:
    return round(value, 2)


def primary_inner(placement: str, secondary_turns: int, primary_width: float,
                  secondary_width: float, secondary_inner: float,
                  spacing: float = transformer.SPACING) -> float:
    """Primary inner diameter that centres it under the secondary's outer or
    inner turn, or keeps its outer edge one spacing inside the secondary."""
    if placement == "outer":
        pitch = secondary_width + spacing
        return _step(secondary_inner + 2 * (secondary_turns - 1) * pitch
                     + secondary_width - primary_width)
    if placement == "inner":
        return _step(secondary_inner + secondary_width - primary_width)
    if placement == "inside":
        return _step(secondary_inner - 2 * primary_width - 2 * spacing)
    raise ValueError(f"placement must be one of {', '.join(PLACEMENTS)}, got {placement!r}")


def candidates() -> list:
    found = []
    for secondary_turns in SECONDARY_TURNS:
        for primary_width in PRIMARY_WIDTHS:
            for secondary_width in SECONDARY_WIDTHS:
                for secondary_inner in SECONDARY_INNERS:
                    for placement in PLACEMENTS:
                        inner = primary_inner(placement, secondary_turns, primary_width,
                                              secondary_width, secondary_inner)
                        found.append(Candidate(PRIMARY_TURNS, secondary_turns, primary_width,
                                               secondary_width, inner, secondary_inner))
    if len(found) > MOST_CANDIDATES:
        raise ValueError(f"the sweep holds {len(found)} candidates, more than "
                         f"{MOST_CANDIDATES}")
    return found


def closeness(evaluation: Evaluation) -> float:
    """Sum of squared relative errors of L1, L2 and k from the sizing's point."""
    values = evaluation.parameters
    return ((values["l1"] * 1e9 / L1_AIM - 1) ** 2 + (values["l2"] * 1e9 / L2_AIM - 1) ** 2
            + (values["k"] / K_AIM - 1) ** 2)


def best(evaluations: list, count: int = 5) -> list:
    traced = [evaluation for evaluation in evaluations if evaluation.evaluated]
    return sorted(traced, key=lambda evaluation: (closeness(evaluation),
                                                  evaluation.candidate.sizes()))[:count]


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def _number(value, digits: int) -> str:
    return "" if value is None else f"{value:.{digits}f}"


def _size(value) -> str:
    """A length as given; a garbled one is written as it came."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return f"{value:g}"
    return str(value)


def row(evaluation: Evaluation) -> dict:
    candidate = evaluation.candidate
    values = evaluation.parameters or {}
    scaled = {
        "l1_nh": (values.get("l1"), 1e9, 4), "l2_nh": (values.get("l2"), 1e9, 4),
        "k": (values.get("k"), 1, 4), "r1_ohm": (values.get("r1"), 1, 4),
        "r2_ohm": (values.get("r2"), 1, 4), "q_primary": (evaluation.q_primary, 1, 3),
        "total_c_ff": (evaluation.total_c_ff, 1, 1),
    }
    text = {key: _number(None if value is None else value * scale, digits)
            for key, (value, scale, digits) in scaled.items()}
    if not evaluation.evaluated:
        srf = ""
    elif evaluation.srf_ghz is None:
        srf = "none"
    else:
        srf = _number(evaluation.srf_ghz, 3)
    return {
        "primary_turns": str(candidate.primary_turns),
        "secondary_turns": str(candidate.secondary_turns),
        "primary_width_um": _size(candidate.primary_width),
        "secondary_width_um": _size(candidate.secondary_width),
        "primary_inner_um": _size(candidate.primary_inner),
        "secondary_inner_um": _size(candidate.secondary_inner),
        **text,
        "srf_ghz": srf,
        "drawable": "yes" if evaluation.drawable else "no",
        "reason": "; ".join(evaluation.reasons),
    }


def write_table(evaluations: list, path: Path) -> None:
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by `{COMMAND}`, not edited by hand.\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for evaluation in evaluations:
            writer.writerow(row(evaluation))


# --------------------------------------------------------------------------
# Summary
# --------------------------------------------------------------------------

def counts(evaluations: list) -> dict:
    traced = [evaluation for evaluation in evaluations if evaluation.evaluated]

    def stopped(words: str) -> int:
        return sum(1 for evaluation in evaluations if not evaluation.evaluated
                   and evaluation.reasons[0].startswith(words))

    def meeting(words: str) -> int:
        return sum(1 for evaluation in traced
                   if not any(reason.startswith(words) for reason in evaluation.reasons))

    return {
        "candidates":          len(evaluations),
        "illegal size":        stopped("illegal size"),
        "not drawn":           stopped("not drawn"),
        "not traceable":       stopped("not traceable"),
        "not lumped":          stopped("not lumped"),
        "traced":              len(traced),
        "L1 in range":         meeting("L1 "),
        "L2 in range":         meeting("L2 "),
        "k in range":          meeting("k "),
        "Q at least 5":        meeting("Q "),
        "SRF at least 10 GHz": meeting("SRF "),
        "drawable":            sum(1 for evaluation in traced if evaluation.drawable),
    }


def _listing(evaluations: list) -> list:
    lines = [f"{'N2':>3} {'w1':>6} {'w2':>5} {'d1':>7} {'d2':>7} {'L1 nH':>7} "
             f"{'L2 nH':>6} {'k':>6} {'Q':>6} {'SRF GHz':>8}  reason"]
    for evaluation in evaluations:
        candidate, values = evaluation.candidate, evaluation.parameters
        srf = "none" if evaluation.srf_ghz is None else f"{evaluation.srf_ghz:.2f}"
        lines.append(f"{candidate.secondary_turns:>3} {candidate.primary_width:>6g} "
                     f"{candidate.secondary_width:>5g} {candidate.primary_inner:>7g} "
                     f"{candidate.secondary_inner:>7g} {values['l1'] * 1e9:>7.4f} "
                     f"{values['l2'] * 1e9:>6.3f} {values['k']:>6.3f} "
                     f"{evaluation.q_primary:>6.2f} {srf:>8}  "
                     f"{'; '.join(evaluation.reasons) or 'meets all'}")
    return lines


def summary(evaluations: list) -> str:
    lines = [f"{name:<22} {number}" for name, number in counts(evaluations).items()]
    meeting = best([evaluation for evaluation in evaluations if evaluation.drawable])
    if meeting:
        lines += ["", "meeting every condition, closest first"] + _listing(meeting)
    lines += ["", f"closest to L1 {L1_AIM:g} nH, L2 {L2_AIM:g} nH, k {K_AIM:g}"]
    lines += _listing(best(evaluations))
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    evaluations = [evaluate(candidate) for candidate in candidates()]
    write_table(evaluations, arguments.out)
    print(summary(evaluations))
    print(f"wrote {arguments.out}, {len(evaluations)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
