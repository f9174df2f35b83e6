# ==========================================================================
# model_match.py  extracted magnetics against the committed design targets
# ==========================================================================
"""python3 -m brila.model_match counts inductors off their committed targets."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

TARGETS   = Path(__file__).resolve().parent / "design" / "inductor_targets.toml"
TOLERANCE = 0.10
MODELS    = {"inductor2": ("l1",), "inductor3": ("l1", "l2", "k")}
SUFFIXES  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER    = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?([a-z]*)")


class MatchError(ValueError):
    """The netlist or the targets cannot be read or compared."""


# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

def number(text: str) -> float:
    found = NUMBER.fullmatch(text.strip().lower())
    if not found:
        raise MatchError(f"unparsed number {text!r}")
    value, suffix, _ = found.groups()
    result = float(value) * (SUFFIXES[suffix] if suffix else 1.0)
    if not math.isfinite(result):
        raise MatchError(f"number {text!r} is not finite")
    return result


def logical_lines(text: str) -> list:
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MatchError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instances(text: str, cell: str) -> dict:
    """Instance name -> (model, parameters) of the inductors inside CELL."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise MatchError(f"expected one .subckt {cell}, found {len(starts)}")

    found = {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".ends":
            return found
        if keyword == ".subckt":
            raise MatchError(f".subckt inside {cell}: {line}")
        if not keyword.startswith("x"):
            continue
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        model = words[first - 1].lower()
        if model not in MODELS:
            continue
        settings = {}
        for word in words[first:]:
            if "=" not in word:
                raise MatchError(f"unparsed setting {word!r} in: {line}")
            key, value = word.split("=", 1)
            settings[key.lower()] = value
        values = {}
        for key in MODELS[model]:
            if key not in settings:
                raise MatchError(f"{words[0]} ({model}) has no {key}")
            values[key] = number(settings[key])
        found[words[0].lower()] = (model, values)
    raise MatchError(f"no .ends for {cell}")


def targets(path: Path, cell: str) -> dict:
    """Instance name -> (model, targets) committed for CELL."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MatchError(f"targets file {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise MatchError(f"targets file {path}: {error}") from None
    if cell not in table:
        raise MatchError(f"{path} holds no targets for {cell}")
    found = {}
    for name, entry in table[cell].items():
        model = str(entry.get("model", "")).lower()
        if model not in MODELS:
            raise MatchError(f"{cell}.{name}: model must be one of {' '.join(MODELS)}")
        values = {}
        for key in MODELS[model]:
            value = entry.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) \
                    or not math.isfinite(value) or (key != "k" and value <= 0) or value == 0:
                raise MatchError(f"{cell}.{name}: {key} must be a non-zero number")
            values[key] = float(value)
        extra = set(entry) - set(MODELS[model]) - {"model", "about"}
        if extra:
            raise MatchError(f"{cell}.{name}: unknown keys {' '.join(sorted(extra))}")
        found[name.lower()] = (model, values)
    if not found:
        raise MatchError(f"{path} lists no instance for {cell}")
    return found


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def differences(measured: dict, wanted: dict, tolerance: float = TOLERANCE) -> list:
    """(instance, reason) for each instance that misses its targets."""
    missing = sorted(set(wanted) - set(measured))
    unknown = sorted(set(measured) - set(wanted))
    if missing or unknown:
        raise MatchError("the netlist and the targets name different inductors: "
                         f"without a drawn instance {' '.join(missing) or 'none'}, "
                         f"without a target {' '.join(unknown) or 'none'}")
    found = []
    for name in sorted(wanted):
        model, goal = wanted[name]
        drawn_model, values = measured[name]
        if drawn_model != model:
            found.append((name, f"drawn as {drawn_model}, target {model}"))
            continue
        reasons = []
        for key, target in goal.items():
            value = values[key]
            if key == "k" and (value > 0) != (target > 0):
                reasons.append(f"k {value:+.4g} has the other sign than {target:+.4g}")
            elif abs(value / target - 1.0) > tolerance:
                reasons.append(f"{key} {value:.4g} is {100 * (value / target - 1):+.1f} % "
                               f"from {target:.4g}")
        if reasons:
            found.append((name, "; ".join(reasons)))
    return found


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brila.model_match")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--targets", default=str(TARGETS))
    options = parser.parse_args(arguments)
    try:
        path = Path(options.netlist)
        if not path.is_file():
            raise MatchError(f"netlist {path} does not exist")
        found = differences(instances(path.read_text(), options.cell),
                            targets(Path(options.targets), options.cell))
    except MatchError as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1
    for name, reason in found:
        print(f"model_match: {options.cell} {name}: {reason}", file=sys.stderr)
    print(f"mismatches = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
