# ==========================================================================
# test_lna_benches.py  LNA benches watch every npn13G2 V_CE
# ==========================================================================
import re
from pathlib import Path

import pytest

from brila.model_match import logical_lines

ROOT        = Path(__file__).resolve().parents[1]
SCHEMATIC   = ROOT / "spice" / "tfd_lna.spice"
BENCHES     = {
    "op":          ROOT / "benches" / "tfd_lna_op.sp",
    "startup":     ROOT / "benches" / "tfd_lna_startup.sp",
    "supply_step": ROOT / "benches" / "tfd_lna_supply_step.sp",
}
TRANSIENT   = ["startup", "supply_step"]

SUBCKT      = "tfd_lna"
MODEL       = "npn13g2"
INSTANCE    = "xdut"

# Every bench wires the ports as below, which the port test holds them to.
# Internal nodes keep the instance prefix, so that a bench probing a port
# through it (v(xdut.vcc)) names no node and reads as stale.
PORTS       = {"rfin": "rfin", "rfout": "rfout", "vcc": "vcc", "vss": "0"}
BENCH_XDUT  = ["xdut", "rfin", "rfout", "vcc", "0", "tfd_lna"]

VCE_TARGET  = re.compile(r"let\s+(vce\s*\[[^\]]*\]|vce_\d+)\s*=\s*(.*)", re.I)
PROBE       = r"v\(\s*([\w.]+)\s*\)"
VCE_FORM    = re.compile(rf"{PROBE}(?:\s*-\s*{PROBE})?", re.I)
VCE_VECTOR  = re.compile(r"let\s+vce\s*=\s*vector\(\s*(\d+)\s*\)", re.I)


# --------------------------------------------------------------------------
# Netlist lines
# --------------------------------------------------------------------------

def subckt(text, name=SUBCKT) -> tuple:
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if [field.lower() for field in line.split()[:2]] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"expected one .subckt {name}, found {len(starts)}")

    start = starts[0]
    ports = [port.lower() for port in lines[start].split()[2:]]
    for index in range(start + 1, len(lines)):
        keyword = lines[index].split()[0].lower()
        if keyword == ".subckt":
            raise ValueError(f"nested .subckt in {name}: {lines[index]!r}")
        if keyword == ".ends":
            return ports, lines[start + 1:index]
    raise ValueError(f"no .ends for {name}")


# --------------------------------------------------------------------------
# Schematic pairs
# --------------------------------------------------------------------------

def schematic_node(name) -> str:
    name = name.lower()
    return PORTS.get(name, f"{INSTANCE}.{name}")


def npn_instances(text) -> dict:
    """(collector, emitter) of each npn13G2 instance, by instance name."""
    _, body = subckt(text)
    instances = {}
    for line in body:
        fields = line.split()
        hits = [index for index, field in enumerate(fields) if MODEL in field.lower()]
        if not hits:
            continue
        if hits != [5] or fields[5].lower() != MODEL or not fields[0].lower().startswith("x"):
            raise ValueError(f"npn13G2 line is not 'X c b e sub npn13G2 ...': {line!r}")
        name = fields[0].lower()
        if name in instances:
            raise ValueError(f"instance {fields[0]} appears twice")
        instances[name] = (schematic_node(fields[1]), schematic_node(fields[3]))
    if not instances:
        raise ValueError(f"no npn13G2 instance in {SUBCKT}")
    return instances


def schematic_pairs(text) -> set:
    return set(npn_instances(text).values())


# --------------------------------------------------------------------------
# Bench expressions
# --------------------------------------------------------------------------

def vce_expressions(text) -> dict:
    """(collector, emitter) of each vce[i] or vce_N, by vector name."""
    expressions = {}
    for line in logical_lines(text):
        match = VCE_TARGET.fullmatch(line)
        if not match:
            continue
        name = re.sub(r"\s", "", match[1]).lower()
        if not re.fullmatch(r"vce\[\d+\]|vce_\d+", name):
            raise ValueError(f"V_CE index is not a number: {line!r}")
        form = VCE_FORM.fullmatch(match[2].strip())
        if not form:
            raise ValueError(f"V_CE is not v(c) - v(e) or v(c): {line!r}")
        if name in expressions:
            raise ValueError(f"{name} is set twice")
        collector = form[1].lower()
        emitter = form[2].lower() if form[2] else "0"
        expressions[name] = (collector, emitter)
    if not expressions:
        raise ValueError("no V_CE expression in the bench")
    return expressions


def written(text) -> list:
    lines = [line for line in logical_lines(text) if line.split()[0].lower() == "wrdata"]
    if len(lines) != 1:
        raise ValueError(f"expected one wrdata line, found {len(lines)}")
    fields = lines[0].split()
    if len(fields) < 3:
        raise ValueError(f"wrdata writes no vector: {lines[0]!r}")
    return [field.lower() for field in fields[2:]]


def vector_slots(text) -> tuple:
    """Slots of the op vector left unset, and indices set beyond it."""
    lengths = [int(match[1]) for match in map(VCE_VECTOR.fullmatch, logical_lines(text)) if match]
    if len(lengths) != 1:
        raise ValueError(f"expected one 'let vce = vector(N)', found {len(lengths)}")
    indices = {int(re.search(r"\d+", name)[0]) for name in vce_expressions(text) if "[" in name}
    slots = set(range(lengths[0]))
    return sorted(slots - indices), sorted(indices - slots)


# --------------------------------------------------------------------------
# Guard checks
# --------------------------------------------------------------------------

def missing_pairs(schematic_text, bench_text) -> list:
    return sorted(schematic_pairs(schematic_text) - set(vce_expressions(bench_text).values()))


def stale_expressions(schematic_text, bench_text) -> list:
    pairs = schematic_pairs(schematic_text)
    return sorted((name, pair) for name, pair in vce_expressions(bench_text).items()
                  if pair not in pairs)


def unwritten(bench_text) -> list:
    columns = set(written(bench_text))
    return sorted(name for name in vce_expressions(bench_text) if name not in columns)


def _schematic() -> str:
    return SCHEMATIC.read_text()


def _bench(name) -> str:
    return BENCHES[name].read_text()


def _edited(text, old, new) -> str:
    assert text.count(old) == 1, old
    return text.replace(old, new)


# --------------------------------------------------------------------------
# Real schematic and benches
# --------------------------------------------------------------------------

def test_port_map_matches_schematic_and_benches():
    ports, _ = subckt(_schematic())
    assert ports == list(PORTS)
    for name in BENCHES:
        lines = [line.lower().split() for line in logical_lines(_bench(name))]
        assert [fields for fields in lines if fields[0] == INSTANCE] == [BENCH_XDUT], name


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_lists_every_schematic_pair(bench):
    assert missing_pairs(_schematic(), _bench(bench)) == []


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_names_no_stale_pair(bench):
    assert stale_expressions(_schematic(), _bench(bench)) == []


@pytest.mark.parametrize("bench", TRANSIENT)
def test_transient_bench_writes_every_vce(bench):
    assert unwritten(_bench(bench)) == []


def test_op_vector_fits_its_entries():
    assert vector_slots(_bench("op")) == ([], [])


# --------------------------------------------------------------------------
# Parsing against a hand-read text
# --------------------------------------------------------------------------

MIXED_SCHEMATIC = """\
.SUBCKT tfd_lna RFIN RFOUT VCC VSS
XQA  C1 B1 E1 vss NPN13G2 Nx=1
XQB  vcc VCC D3 VSS npn13g2 Nx=1
* split over a continuation
XQC  Na na
+ vSs VSS npn13G2 Nx=1
XR1  na VSS VSS rppd w=1u l=2u
.ENDS tfd_lna
"""

MIXED_BENCH = """\
mixed case bench
.control
LET VCE_1 = V(XDUT.C1) - V(xdut.E1)
let vce_2 = v(VCC)-v(Xdut.d3)
let vce_3 = v( xdut.NA )
let vce_max = vecmax(vce_1)
wrdata mixed.dat idd vce_1 VCE_2 vce_3
.endc
"""


def test_case_ports_and_continuation_are_normalised():
    assert npn_instances(MIXED_SCHEMATIC) == {
        "xqa": ("xdut.c1", "xdut.e1"),
        "xqb": ("vcc",     "xdut.d3"),
        "xqc": ("xdut.na", "0"),
    }
    assert vce_expressions(MIXED_BENCH) == {
        "vce_1": ("xdut.c1", "xdut.e1"),
        "vce_2": ("vcc",     "xdut.d3"),
        "vce_3": ("xdut.na", "0"),
    }
    assert missing_pairs(MIXED_SCHEMATIC, MIXED_BENCH) == []
    assert stale_expressions(MIXED_SCHEMATIC, MIXED_BENCH) == []
    assert unwritten(MIXED_BENCH) == []


# --------------------------------------------------------------------------
# Transistor no bench lists
# --------------------------------------------------------------------------

# Each new pair reuses nodes of existing pairs, so only the pairing is new.
@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("line, pair", [
    ("XQX    c1    b1    fb    VSS  npn13G2  Nx=1", ("xdut.c1",  "xdut.fb")),
    ("XQX    out   b1    VSS   VSS  npn13G2  Nx=1", ("xdut.out", "0")),
    ("XQX    VCC   vb2   c3    VSS  npn13G2  Nx=1", ("vcc",      "xdut.c3")),
])
def test_extra_transistor_is_reported(bench, line, pair):
    schematic = _edited(_schematic(), ".ends tfd_lna", f"{line}\n.ends tfd_lna")
    assert missing_pairs(schematic, _bench(bench)) == [pair]


# --------------------------------------------------------------------------
# Stale bench nodes
# --------------------------------------------------------------------------

# Each case names the V_CE in the op bench, then in the transient benches.
STALE_CASES = [
    ("v(xdut.er3)",             "v(xdut.er4)",
     ("xdut.n3",  "xdut.er4"),  ("xdut.n3", "xdut.er3"),  "vce[6]",  "vce_7"),
    ("v(vcc) - v(xdut.d3)",     "v(xdut.vcc) - v(xdut.d3)",
     ("xdut.vcc", "xdut.d3"),   ("vcc",     "xdut.d3"),   "vce[7]",  "vce_8"),
    ("v(xdut.c1) - v(xdut.e1)", "v(xdut.e1) - v(xdut.c1)",
     ("xdut.e1",  "xdut.c1"),   ("xdut.c1", "xdut.e1"),   "vce[0]",  "vce_1"),
    ("v(xdut.na)\n",            "v(xdut.nb)\n",
     ("xdut.nb",  "0"),         ("xdut.na", "0"),         "vce[3]",  "vce_4"),
]


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("old, new, stale, lost, op_name, transient_name", STALE_CASES)
def test_stale_node_is_reported(bench, old, new, stale, lost, op_name, transient_name):
    text = _edited(_bench(bench), old, new)
    name = op_name if bench == "op" else transient_name
    assert stale_expressions(_schematic(), text) == [(name, stale)]
    assert missing_pairs(_schematic(), text) == [lost]


# --------------------------------------------------------------------------
# Columns wrdata drops
# --------------------------------------------------------------------------

# vce_1 sits beside vce_10 and vce_11, so a substring match would hide it.
@pytest.mark.parametrize("bench", TRANSIENT)
@pytest.mark.parametrize("old, new, dropped", [
    ("vce_6 vce_7 vce_8", "vce_6 vce_8", ["vce_7"]),
    ("vce_10 vce_11\n",   "vce_10\n",   ["vce_11"]),
    ("idd vce_1 vce_2",   "idd vce_2",   ["vce_1"]),
])
def test_dropped_wrdata_column_is_reported(bench, old, new, dropped):
    assert unwritten(_edited(_bench(bench), old, new)) == dropped


@pytest.mark.parametrize("bench", TRANSIENT)
def test_missing_wrdata_line_raises(bench):
    text = "\n".join(line for line in _bench(bench).splitlines() if not line.startswith("wrdata"))
    with pytest.raises(ValueError, match="one wrdata line"):
        unwritten(text)


def test_wrdata_with_no_vector_raises():
    text = _edited(MIXED_BENCH, "mixed.dat idd vce_1 VCE_2 vce_3", "mixed.dat")
    with pytest.raises(ValueError, match="writes no vector"):
        unwritten(text)


# --------------------------------------------------------------------------
# Op vector size
# --------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, slots", [
    ("vector(11)", "vector(12)", ([11], [])),
    ("vector(11)", "vector(10)", ([],   [10])),
])
def test_op_vector_off_by_one_is_reported(old, new, slots):
    assert vector_slots(_edited(_bench("op"), old, new)) == slots


# --------------------------------------------------------------------------
# Garbled and missing input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("XQ1A   c1    b1    e1    VSS  npn13G2", "XQ1A   c1    b1    e1    npn13G2"),
    ("XQ1A   c1    b1    e1    VSS  npn13G2", "XQ1A   c1    b1    npn13G2"),
    ("XQ1A   c1    b1    e1    VSS  npn13G2", "XQ1A   c1    b1    e1    VSS   t  npn13G2"),
    ("XQ1A   c1    b1    e1    VSS  npn13G2  Nx=10", "XQ1A   c1    b1    e1    VSS  npn13G2Nx=10"),
])
def test_garbled_instance_raises(old, new):
    with pytest.raises(ValueError, match="XQ1A"):
        npn_instances(_edited(_schematic(), old, new))


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n",                                      "one .subckt tfd_lna"),
    (".subckt tfd_lna RFIN RFOUT VCC VSS\nXQ1 c b e VSS npn13G2 Nx=1\n", "no .ends"),
    (".subckt tfd_lna RFIN RFOUT VCC VSS\nXR1 a b VSS rppd\n.ends\n", "no npn13G2"),
    ("+ XQ1 c b e VSS npn13G2 Nx=1\n",                        "continuation"),
])
def test_unusable_schematic_raises(text, message):
    with pytest.raises(ValueError, match=message):
        schematic_pairs(text)


@pytest.mark.parametrize("old, new, message", [
    ("v( xdut.NA )",  "v( xdut.NA",          "not v\\(c\\)"),
    ("v( xdut.NA )",  "v(xdut.na) + v(xdut.e1)", "not v\\(c\\)"),
    ("v( xdut.NA )",  "2 * v(xdut.na)",       "not v\\(c\\)"),
    ("let vce_3",     "let vce_2",            "set twice"),
])
def test_garbled_bench_expression_raises(old, new, message):
    with pytest.raises(ValueError, match=message):
        vce_expressions(_edited(MIXED_BENCH, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("let vce[3] = ", "let vce[x] = ", "not a number"),
    ("let vce = vector(11)\n", "", "one 'let vce = vector"),
])
def test_garbled_op_bench_raises(old, new, message):
    with pytest.raises(ValueError, match=message):
        vector_slots(_edited(_bench("op"), old, new))


def test_bench_with_no_vce_raises():
    text = "\n".join(line for line in MIXED_BENCH.splitlines() if "vce_" not in line.lower())
    with pytest.raises(ValueError, match="no V_CE expression"):
        vce_expressions(text)


def test_missing_bench_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        vce_expressions((tmp_path / "tfd_lna_op.sp").read_text())
