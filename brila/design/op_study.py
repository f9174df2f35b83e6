# ==========================================================================
# op_study.py  edited copies of the LNA schematic through signoff sim
# ==========================================================================
import argparse
import csv
import dataclasses
import fnmatch
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[2]
CASES      = Path(__file__).with_name("op_study.toml")
CONFIG     = Path("signoff/tfd_lna.toml")
STUDY      = Path("build/study")
SUBCIRCUIT = "tfd_lna"
SIGNOFF    = "signoff"

BENCHES    = ("sp",)
CORNERS    = ("tt",)
JOBS       = 2
MINUTES    = 30

# Figures a run must print when its case names none for the bench
DEFAULT_FIGURES = {
    "op":          ("idd_ma", "vce_max_v", "vce1_v", "vce2_v"),
    "sp":          ("s11_max_db", "s21_min_db", "mu_min"),
    "noise":       ("nf_max_db",),
    "iip3":        ("iip3_dbm",),
    "startup":     ("idd_ma", "settle_us", "vce_peak_v"),
    "supply_step": ("settle_us", "vce_peak_v"),
}

CASE_KEYS  = {"name", "about", "edit", "benches", "corners", "figures"}
EDIT_KEYS  = {
    "add":   {"kind", "lines"},
    "split": {"kind", "instances", "node", "into", "lines"},
    "scale": {"kind", "instances", "parameter", "factor"},
}

# Node count by element letter, X taking all positional tokens but the last
NODE_COUNTS = {
    "b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2,
    "i": 2, "k": 0, "l": 2, "m": 4, "r": 2, "v": 2,
}

CASE_NAME  = re.compile(r"[A-Za-z0-9_]+")
NUMBER     = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpf])?",
                        re.IGNORECASE)
FIGURE     = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR      = re.compile(r"\berror\b|traceback", re.IGNORECASE)
MISSED_ROW = re.compile(r"^row (\w+), missed\b")
UNMEASURED = re.compile(r"^row (\w+), not measured\b")


class StudyError(RuntimeError):
    """A case, an edit or a signoff run that the study cannot use."""


# --------------------------------------------------------------------------
# Netlist records
# --------------------------------------------------------------------------

@dataclass
class Record:
    lines: list                 # physical lines, continuation lines after the first

    @property
    def element(self) -> bool:
        head = self.lines[0].lstrip()
        return bool(head) and head[0].isalpha()

    @property
    def name(self) -> str:
        return self.lines[0].split()[0]


@dataclass(frozen=True)
class Token:
    line: int
    start: int
    end: int
    text: str


@dataclass
class Netlist:
    before: list
    body: list                  # Records between .subckt and .ends
    after: list
    subcircuit: str

    def text(self) -> str:
        lines = [*self.before]
        for record in self.body:
            lines.extend(record.lines)
        lines.extend(self.after)
        return "\n".join(lines) + "\n"

    def elements(self) -> list:
        return [record for record in self.body if record.element]

    def names(self) -> set:
        return {record.name.lower() for record in self.elements()}

    def nodes(self) -> set:
        ports = self.before[-1].split()[2:]
        found = {port.lower() for port in ports if "=" not in port}
        for record in self.elements():
            found.update(token.text.lower() for token in node_tokens(record, strict=False))
        return found


def read_netlist(text: str, subcircuit: str = SUBCIRCUIT) -> Netlist:
    lines = text.splitlines()
    opening = re.compile(rf"\s*\.subckt\s+{re.escape(subcircuit)}(\s|$)", re.IGNORECASE)
    starts = [number for number, line in enumerate(lines) if opening.match(line)]
    if not starts:
        raise StudyError(f"the schematic holds no .subckt {subcircuit}")
    if len(starts) > 1:
        raise StudyError(f"the schematic holds .subckt {subcircuit} {len(starts)} times")
    start = starts[0]

    end = None
    for number in range(start + 1, len(lines)):
        word = lines[number].strip().lower()
        if re.match(r"\.subckt(\s|$)", word):
            raise StudyError(f"line {number + 1} opens a .subckt inside {subcircuit}")
        if re.match(r"\.ends(\s|$)", word):
            end = number
            break
    if end is None:
        raise StudyError(f"subcircuit {subcircuit} has no .ends")

    body = []
    for number in range(start + 1, end):
        line = lines[number]
        if line.lstrip().startswith("+"):
            if not body or not body[-1].element:
                raise StudyError(f"continuation on line {number + 1} follows no element")
            body[-1].lines.append(line)
        else:
            body.append(Record([line]))
    return Netlist(lines[:start + 1], body, lines[end:], subcircuit)


def tokens(record: Record) -> list:
    found = []
    for line_number, line in enumerate(record.lines):
        for match in re.finditer(r"\S+", line):
            text = match.group()
            if line_number > 0 and match.start() == line.index("+") and text.startswith("+"):
                text = text[1:]
                if not text:
                    continue
                found.append(Token(line_number, match.start() + 1, match.end(), text))
                continue
            if text[0] in "$;":
                break
            found.append(Token(line_number, match.start(), match.end(), text))
    for token in found:
        if token.text == "=" or token.text.startswith("=") or token.text.endswith("="):
            raise StudyError(f"{record.name} has a spaced parameter; write it as key=value")
    return found


def node_tokens(record: Record, strict: bool = True) -> list:
    """The tokens in node positions; loosely, any positional token of an unknown element."""
    positional = [token for token in tokens(record) if "=" not in token.text]
    letter = record.name[0].lower()
    if letter == "x":
        return positional[1:-1]
    if letter in NODE_COUNTS:
        return positional[1:1 + NODE_COUNTS[letter]]
    if strict:
        raise StudyError(f"cannot tell the nodes of {record.name}")
    return positional[1:]


def matching(netlist: Netlist, patterns: list) -> list:
    chosen = []
    for pattern in patterns:
        found = [record for record in netlist.elements()
                 if fnmatch.fnmatchcase(record.name.lower(), pattern.lower())]
        if not found:
            raise StudyError(f"no instance of {netlist.subcircuit} matches {pattern}")
        chosen.extend(record for record in found if record not in chosen)
    return chosen


def replace(record: Record, token: Token, text: str) -> None:
    """Puts text in place of token, taking the growth out of the padding after it.

    A token followed by more spaces than it grows keeps the next column where it was.
    """
    line = record.lines[token.line]
    grow = len(text) - len(token.text)
    gap = len(line[token.end:]) - len(line[token.end:].lstrip(" "))
    tail = line[token.end:]
    if 0 < grow < gap:
        tail = tail[grow:]
    elif grow < 0 and gap > 0 and token.end < len(line.rstrip()):
        tail = " " * -grow + tail
    record.lines[token.line] = line[:token.start] + text + tail


# --------------------------------------------------------------------------
# Edits
# --------------------------------------------------------------------------

def scaled(value: str, factor: float) -> str:
    match = NUMBER.fullmatch(value)
    if not match:
        raise StudyError(f"{value} is not a number with an optional scale suffix")
    mantissa, suffix = match.groups()
    return f"{float(mantissa) * factor:.6g}{suffix or ''}"


def add_lines(netlist: Netlist, lines: list) -> None:
    names = netlist.names()
    for number, line in enumerate(lines):
        text = line.strip()
        if not text:
            raise StudyError("an added line is empty")
        if text.startswith("+"):
            if number == 0:
                raise StudyError(f"added line '{text}' continues no element")
            netlist.body[-1].lines.append(f"+ {text[1:].strip()}")
            continue
        if not text[0].isalpha():
            raise StudyError(f"added line '{text}' is not an element")
        record = Record([text])
        if record.name.lower() in names:
            raise StudyError(f"{netlist.subcircuit} has an element {record.name} already")
        names.add(record.name.lower())
        netlist.body.append(record)


def split_node(netlist: Netlist, instances: list, node: str, into: str, lines: list) -> None:
    if into.lower() in netlist.nodes():
        raise StudyError(f"node {into} is in {netlist.subcircuit} already")
    chosen = matching(netlist, instances)
    for record in chosen:
        if not any(token.text.lower() == node.lower() for token in node_tokens(record)):
            raise StudyError(f"{record.name} has no node {node}")
    for record in chosen:
        hits = [token for token in node_tokens(record) if token.text.lower() == node.lower()]
        for token in sorted(hits, key=lambda token: (token.line, token.start), reverse=True):
            replace(record, token, into)
    add_lines(netlist, lines)


def scale_parameter(netlist: Netlist, instances: list, parameter: str, factor: float) -> None:
    for record in matching(netlist, instances):
        hits = [token for token in tokens(record)
                if "=" in token.text and token.text.split("=", 1)[0].lower() == parameter.lower()]
        if not hits:
            raise StudyError(f"{record.name} has no parameter {parameter}")
        if len(hits) > 1:
            raise StudyError(f"{record.name} gives {parameter} {len(hits)} times")
        key, value = hits[0].text.split("=", 1)
        try:
            new = scaled(value, factor)
        except StudyError as error:
            raise StudyError(f"{record.name} {key}: {error}") from None
        replace(record, hits[0], f"{key}={new}")


def apply(netlist: Netlist, edit: dict) -> None:
    kind = edit["kind"]
    if kind == "add":
        add_lines(netlist, edit["lines"])
    elif kind == "split":
        split_node(netlist, edit["instances"], edit["node"], edit["into"], edit["lines"])
    elif kind == "scale":
        scale_parameter(netlist, edit["instances"], edit["parameter"], edit["factor"])
    else:
        raise StudyError(f"no edit kind {kind}")


def edited(text: str, case: "Case", subcircuit: str = SUBCIRCUIT) -> str:
    netlist = read_netlist(text, subcircuit)
    for number, edit in enumerate(case.edits, start=1):
        try:
            apply(netlist, edit)
        except StudyError as error:
            raise StudyError(f"case {case.name}, edit {number} ({edit['kind']}): {error}") from None
    netlist.before.insert(0, f"* study copy, case {case.name}: {case.about}")
    return netlist.text()


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    name: str
    about: str
    edits: tuple = ()
    benches: tuple = BENCHES
    corners: tuple = CORNERS
    figures: tuple = ()         # BENCH.NAME

    def wanted(self, bench: str) -> tuple:
        own = tuple(figure.split(".", 1)[1] for figure in self.figures
                    if figure.split(".", 1)[0] == bench)
        return own or DEFAULT_FIGURES.get(bench, ())


def _strings(value, where: str, allow_empty: bool = False) -> tuple:
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise StudyError(f"{where} must be a list of words")
    if not value and not allow_empty:
        raise StudyError(f"{where} is empty")
    return tuple(value)


def _edit(entry, where: str) -> dict:
    if not isinstance(entry, dict) or not isinstance(entry.get("kind"), str):
        raise StudyError(f"{where} has no kind")
    kind = entry["kind"]
    if kind not in EDIT_KEYS:
        raise StudyError(f"{where} has kind {kind}, not one of {', '.join(EDIT_KEYS)}")
    keys = EDIT_KEYS[kind]
    unknown = sorted(set(entry) - keys)
    missing = sorted(keys - set(entry))
    if unknown:
        raise StudyError(f"{where} ({kind}) has unknown keys {', '.join(unknown)}")
    if missing:
        raise StudyError(f"{where} ({kind}) lacks {', '.join(missing)}")

    if "lines" in keys:
        _strings(entry["lines"], f"{where} lines", allow_empty=(kind == "split"))
    if "instances" in keys:
        _strings(entry["instances"], f"{where} instances")
    for key in ("node", "into", "parameter"):
        if key in keys and not (isinstance(entry[key], str) and re.fullmatch(r"\w+", entry[key])):
            raise StudyError(f"{where} {key} must be one word")
    if kind == "split" and entry["node"].lower() == entry["into"].lower():
        raise StudyError(f"{where} splits {entry['node']} into itself")
    if kind == "scale":
        factor = entry["factor"]
        if isinstance(factor, bool) or not isinstance(factor, (int, float)) \
                or not math.isfinite(factor) or factor <= 0:
            raise StudyError(f"{where} factor must be a positive number")
    return dict(entry)


def load_cases(path: Path, benches: set) -> list:
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StudyError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    if set(data) - {"case"}:
        raise StudyError(f"{path} has unknown keys {', '.join(sorted(set(data) - {'case'}))}")
    entries = data.get("case")
    if not isinstance(entries, list) or not entries:
        raise StudyError(f"{path} holds no [[case]]")

    cases = []
    for number, entry in enumerate(entries, start=1):
        where = f"{path} case {number}"
        unknown = sorted(set(entry) - CASE_KEYS)
        if unknown:
            raise StudyError(f"{where} has unknown keys {', '.join(unknown)}")
        name = entry.get("name")
        if not isinstance(name, str) or not CASE_NAME.fullmatch(name):
            raise StudyError(f"{where} needs a name of letters, digits and underscores")
        where = f"{path} case {name}"
        if any(case.name == name for case in cases):
            raise StudyError(f"{where} is listed twice")
        about = entry.get("about")
        if not isinstance(about, str) or not about.strip():
            raise StudyError(f"{where} has no about")

        edits = entry.get("edit", [])
        if not isinstance(edits, list):
            raise StudyError(f"{where} edit must be a list of [[case.edit]]")
        edits = tuple(_edit(edit, f"{where} edit {index}") for index, edit in enumerate(edits, 1))

        case_benches = _strings(entry.get("benches", list(BENCHES)), f"{where} benches")
        corners = _strings(entry.get("corners", list(CORNERS)), f"{where} corners")
        figures = _strings(entry.get("figures", []), f"{where} figures", allow_empty=True)
        for bench in case_benches:
            if bench not in benches:
                raise StudyError(f"{where} runs bench {bench}, which the configuration lacks")
        for figure in figures:
            bench, _, _ = figure.partition(".")
            if not re.fullmatch(r"\w+\.\w+", figure) or bench not in benches:
                raise StudyError(f"{where} figure {figure} is not BENCH.NAME of a known bench")
        cases.append(Case(name, about.strip(), edits, case_benches, corners, figures))
    return cases


# --------------------------------------------------------------------------
# Signoff configuration
# --------------------------------------------------------------------------

def _toml(path: Path) -> dict:
    try:
        return tomllib.loads((ROOT / path).read_text())
    except FileNotFoundError:
        raise StudyError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None


def configuration(path: Path) -> tuple:
    """Returns the text, the schematic path, the bench names and the corner names.

    Signoff reads every path in a configuration, and in its includes, from
    the project's root, so the study runs it from there.
    """
    data = _toml(path)
    text = (ROOT / path).read_text()
    schematic = data.get("library", {}).get("schematic")
    if not isinstance(schematic, str) or not schematic:
        raise StudyError(f"{path} names no [library] schematic")
    benches = [bench.get("name") for bench in data.get("bench", [])]

    corners = [corner.get("name") for corner in data.get("corner", [])]
    pending = data.get("include", [])
    pending = [pending] if isinstance(pending, str) else list(pending)
    seen = set()
    while pending:
        include = pending.pop(0)
        if include in seen:
            continue
        seen.add(include)
        included = _toml(Path(include))
        corners.extend(corner.get("name") for corner in included.get("corner", []))
        benches.extend(bench.get("name") for bench in included.get("bench", []))
        more = included.get("include", [])
        pending.extend([more] if isinstance(more, str) else more)
    if not benches:
        raise StudyError(f"{path} has no [[bench]]")
    if not corners:
        raise StudyError(f"{path} and its includes have no [[corner]]")
    return text, Path(schematic), benches, corners


def goal_rows(path: Path) -> set:
    """Names of the stretch rows of a configuration and its includes."""
    pending, seen, goals = [path], set(), set()
    while pending:
        current = Path(pending.pop(0))
        if current in seen:
            continue
        seen.add(current)
        data = _toml(current)
        for row in data.get("spec", []):
            if row.get("stretch") is True:
                goals.add(row.get("name"))
        more = data.get("include", [])
        pending.extend([more] if isinstance(more, str) else more)
    return goals


def study_configuration(text: str, schematic: Path) -> str:
    """The configuration with its [library] schematic pointed at the study copy.

    Its name stays the file's own, tfd_lna_CASE, and every run also gets its
    own --out folder, so no two runs ever share a folder under build/signoff.
    """
    pattern = re.compile(r'^(\s*schematic\s*=\s*)"[^"\n]*"', re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise StudyError("the configuration does not hold exactly one schematic line")
    new = pattern.sub(lambda match: f'{match.group(1)}"{schematic.as_posix()}"', text)

    before, after = tomllib.loads(text), tomllib.loads(new)
    if after["library"]["schematic"] != schematic.as_posix():
        raise StudyError("the schematic line is not the [library] schematic")
    after["library"]["schematic"] = before["library"]["schematic"]
    if after != before:
        raise StudyError("changing the schematic line changed more than the schematic")
    return new


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    case: str
    corner: str
    bench: str
    wanted: tuple
    config: Path
    out: Path


@dataclass
class Outcome:
    run: Run
    figures: dict               # name -> printed text
    missed: tuple               # rows signoff sim printed as missed
    failure: str | None
    seconds: float


class TimedOut(StudyError):
    """signoff sim ran past its minutes."""


def call_signoff(command: list, minutes: int) -> tuple:
    """Runs one signoff sim from the project's root and returns code, stdout, stderr.

    The run gets its own process group, so that a time-out ends ngspice and
    the post scripts with it and leaves nothing running.
    """
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   env=environment, start_new_session=True)
    except OSError as error:
        raise StudyError(f"signoff did not start: {error}") from None
    try:
        stdout, stderr = process.communicate(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise TimedOut(f"signoff sim ran past {minutes} minutes") from None
    return process.returncode, stdout, stderr


def command(run: Run) -> list:
    return [SIGNOFF, "sim", run.config.as_posix(), run.bench, "--schematic",
            "--corner", run.corner, "--samples", "0", "-j", "1", "--out", run.out.as_posix()]


def read_figures(stdout: str, bench: str, corner: str) -> dict:
    """The figures of the line 'BENCH CORNER: name=number, ...' that signoff sim prints."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in stdout.splitlines() if line.startswith(prefix)]
    if not lines:
        raise StudyError(f"signoff sim printed no line for {bench} at {corner}")
    if len(lines) > 1:
        raise StudyError(f"signoff sim printed {len(lines)} lines for {bench} at {corner}")

    found = {}
    for item in lines[0][len(prefix):].split(","):
        match = FIGURE.fullmatch(item.strip())
        if not match:
            raise StudyError(f"cannot read '{item.strip()}' in the line: {lines[0]}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{name} = {text} is not finite")
        if name in found:
            raise StudyError(f"{name} printed twice")
        found[name] = text
    return found


def row_names(pattern: re.Pattern, stdout: str) -> tuple:
    found = (match.group(1) for line in stdout.splitlines() if (match := pattern.match(line)))
    return tuple(dict.fromkeys(found))


def judge(run: Run, code: int, stdout: str, stderr: str) -> tuple:
    """Returns the figures, the rows missed and the reason the run failed, or None.

    Signoff sim exits 1 both for a missed row and for a run that broke, so
    exit 1 counts as a result only when it names a missed row, measured every
    row and printed no error. A figure line that cannot be read fails first.
    """
    errors = [line.strip() for line in (stdout + "\n" + stderr).splitlines() if ERROR.search(line)]
    said = f": {errors[0]}" if errors else ""
    try:
        found = read_figures(stdout, run.bench, run.corner)
    except StudyError as error:
        return {}, (), f"{error} (exit {code}){said}"

    missed = row_names(MISSED_ROW, stdout)
    unmeasured = row_names(UNMEASURED, stdout)
    named = f", rows missed: {' '.join(missed)}" if missed else ""
    if code not in (0, 1):
        return found, missed, f"signoff sim exited {code}{named}{said}"
    if code == 1 and not missed:
        return found, missed, f"signoff sim exited 1 and named no missed row{said}"

    told = f"signoff sim exited 1{named}, and" if code else "signoff sim"
    if errors:
        return found, missed, f"{told} printed{said}"
    if code == 1 and unmeasured:
        return found, missed, f"{told} measured no {', '.join(unmeasured)}"
    missing = [name for name in run.wanted if name not in found]
    if missing:
        return found, missed, f"{told} printed no {', '.join(missing)}"
    return found, missed, None


def execute(run: Run, minutes: int) -> Outcome:
    start = time.monotonic()
    try:
        code, stdout, stderr = call_signoff(command(run), minutes)
    except StudyError as error:
        return Outcome(run, {}, (), str(error), time.monotonic() - start)
    seconds = time.monotonic() - start

    log = ROOT / run.out.with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(command(run)), (stdout + stderr).rstrip("\n"), f"exit {code}"]
    log.write_text("\n".join(line for line in lines if line) + "\n")
    found, missed, failure = judge(run, code, stdout, stderr)
    return Outcome(run, found, missed, failure, seconds)


# --------------------------------------------------------------------------
# Results
# --------------------------------------------------------------------------

def write_results(outcomes: list, path: Path) -> None:
    """Writes the figures of every run that did not fail, with the rows it missed."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["case", "corner", "bench", "figure", "value", "missed"])
        for outcome in outcomes:
            if outcome.failure is not None:
                continue
            run = outcome.run
            missed = " ".join(outcome.missed)
            for name, text in outcome.figures.items():
                writer.writerow([run.case, run.corner, run.bench, name, text, missed])


def table(outcomes: list) -> str:
    """The wanted figures by case and corner, a star marking a run that missed rows."""
    columns = []
    for outcome in outcomes:
        for name in outcome.run.wanted:
            column = f"{outcome.run.bench}.{name}"
            if column not in columns:
                columns.append(column)

    cells = {}
    rows = []
    for outcome in outcomes:
        run = outcome.run
        row = (run.case, run.corner)
        if row not in rows:
            rows.append(row)
        for name in run.wanted:
            if outcome.failure:
                text = "failed"
            else:
                text = outcome.figures.get(name, "-") + ("*" if outcome.missed else "")
            cells[row, f"{run.bench}.{name}"] = text

    # A column holding a star pads its title and other cells by one space,
    # which keeps the last digit of every figure in line.
    starred = {column for (_, column), text in cells.items() if text.endswith("*")}
    for key, text in cells.items():
        if key[1] in starred and not text.endswith("*"):
            cells[key] = text + " "

    header = ["case", "corner", *(column + (" " if column in starred else "") for column in columns)]
    body = [[case, corner, *(cells.get(((case, corner), column), "") for column in columns)]
            for case, corner in rows]
    widths = [max(len(line[index]) for line in [header, *body]) for index in range(len(header))]
    lines = []
    for line in [header, *body]:
        left = [line[0].ljust(widths[0]), line[1].ljust(widths[1])]
        right = [text.rjust(width) for text, width in zip(line[2:], widths[2:])]
        lines.append("  ".join(left + right).rstrip())
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def _figures(outcome: Outcome) -> str:
    return ", ".join(f"{name}={outcome.figures[name]}" for name in outcome.run.wanted
                     if name in outcome.figures)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def _words(values: list | None) -> list | None:
    if values is None:
        return None
    return [word for value in values for word in value.split(",") if word]


def _count(text: str) -> int:
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("must be at least 1")
    return value


def prepare(case: Case, source: str, config_text: str, study: Path) -> Path:
    folder = study / case.name
    shutil.rmtree(ROOT / folder, ignore_errors=True)
    (ROOT / folder).mkdir(parents=True)
    schematic = folder / "tfd_lna.spice"
    (ROOT / schematic).write_text(edited(source, case))
    config = folder / f"tfd_lna_{case.name}.toml"
    (ROOT / config).write_text(study_configuration(config_text, schematic))
    return config


def run_study(options) -> tuple:
    if shutil.which(SIGNOFF) is None:
        raise StudyError(f"{SIGNOFF} is not on PATH")
    config_text, schematic, benches, corners = configuration(options.config)
    source_path = ROOT / schematic
    if not source_path.is_file():
        raise StudyError(f"schematic {schematic} does not exist")
    source = source_path.read_text()
    cases = load_cases(options.case_file, set(benches))

    # Selection
    if options.cases:
        unknown = [name for name in options.cases if name not in {case.name for case in cases}]
        if unknown:
            raise StudyError(f"no case {', '.join(unknown)} in {options.case_file}")
        cases = [case for case in cases if case.name in options.cases]
    chosen_corners = _words(options.corners)
    chosen_benches = _words(options.benches)
    for corner in chosen_corners or [c for case in cases for c in case.corners]:
        if corner not in corners:
            raise StudyError(f"no corner {corner}; the configuration has {', '.join(corners)}")
    for bench in chosen_benches or []:
        if bench not in benches:
            raise StudyError(f"no bench {bench}; the configuration has {', '.join(benches)}")

    for case in cases:
        for bench in chosen_benches or case.benches:
            if not case.wanted(bench):
                raise StudyError(f"case {case.name} lists no figures of bench {bench}, "
                                 f"which has no default ones")

    # Study copies, all written before any run starts
    runs = []
    for case in cases:
        config = prepare(case, source, config_text, options.study)
        for corner in chosen_corners or case.corners:
            for bench in chosen_benches or case.benches:
                out = options.study / case.name / "runs" / corner / bench
                runs.append(Run(case.name, corner, bench, case.wanted(bench), config, out))

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        outcomes = list(pool.map(lambda run: execute(run, options.minutes), runs))

    # A missed stretch row is a goal, not a missed row
    goals = goal_rows(options.config)
    outcomes = [dataclasses.replace(outcome, missed=tuple(
        row for row in outcome.missed if row not in goals)) for outcome in outcomes]
    return outcomes, time.monotonic() - start


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brila.design.op_study")
    parser.add_argument("cases", nargs="*", metavar="CASE", help="cases to run; default all")
    parser.add_argument("--corners", nargs="+", help="corners in place of each case's")
    parser.add_argument("--benches", nargs="+", help="benches in place of each case's")
    parser.add_argument("--jobs", type=_count, default=JOBS, help="signoff runs at once")
    parser.add_argument("--minutes", type=_count, default=MINUTES,
                        help="time-out of one run, in whole minutes")
    parser.add_argument("--case-file", type=Path, default=CASES, help="case list")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="signoff configuration, relative to the project's root")
    parser.add_argument("--study", type=Path, default=STUDY,
                        help="study folder, relative to the project's root")
    options = parser.parse_args(arguments)

    try:
        outcomes, seconds = run_study(options)
    except StudyError as error:
        print(f"op_study: {error}", file=sys.stderr)
        return 1

    results = options.study / "results.csv"
    write_results(outcomes, ROOT / results)
    print(table(outcomes))
    print()
    failed = [outcome for outcome in outcomes if outcome.failure]
    short = [outcome for outcome in outcomes if outcome.missed and not outcome.failure]
    for outcome in short:
        run = outcome.run
        label = "row" if len(outcome.missed) == 1 else "rows"
        print(f"* {run.case} {run.corner} {run.bench} missed {label} {' '.join(outcome.missed)}; "
              f"printed {_figures(outcome)}")
    for outcome in failed:
        run = outcome.run
        printed = _figures(outcome)
        printed = f"; printed {printed}" if printed else ""
        print(f"FAILED {run.case} {run.corner} {run.bench}: {outcome.failure}{printed}")
    runs = f"{len(outcomes)} run" + ("" if len(outcomes) == 1 else "s")
    print(f"{runs}, {len(failed)} failed, {len(short)} with missed rows, in {seconds:.1f} s; "
          f"figures of the runs that did not fail in {results.as_posix()}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
