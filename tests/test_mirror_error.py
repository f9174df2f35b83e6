# ==========================================================================
# test_mirror_error.py  mirror error against a source-line hand value
# ==========================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from brila import tech
from test_pair_offset import ROOT, _extracted, _run

CELL = "hv_nmirror_1to4"
INPUT_UNITS = 2
REFERENCE = 40e-6           # bench input current, A
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


def _ngspice(work: Path, name: str, body: list) -> str:
    """One deck at tt with the kit's hv MOS models, in its own folder."""
    osdi = tech.kit_root() / "libs.tech" / "ngspice" / "osdi"
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n"
                                     + "".join(f"osdi {osdi / f'{model}.osdi'}\n"
                                               for model in OSDI))
    deck = work / f"{name}.sp"
    deck.write_text("\n".join([name, f".lib {models} mos_tt", ".temp 27", ".param vdd=1.8",
                               *body]) + "\n")
    return _run(["ngspice", "-b", deck.name], work)


def _figure(output: str, name: str) -> float:
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


# --------------------------------------------------------------------------
# Extracted mirror and its bench
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    work = tmp_path_factory.mktemp("mirror")
    return work, _extracted(ROOT, work, CELL)


@pytest.fixture(scope="module")
def simulated(extracted):
    work, netlist = extracted
    bench = (ROOT / "benches" / "nmirror_1to4.sp").read_text().splitlines()
    output = _ngspice(work, "bench", [f".include {netlist}", *bench[1:]])
    return _figure(output, "error_pct")


# --------------------------------------------------------------------------
# Hand value
# --------------------------------------------------------------------------

def source_drop(netlist: Path, unit_current: float) -> float:
    """Mean source voltage of the B units less that of the A units, in V.

    The source net's resistors are solved with the port S at ground and
    each unit's current drawn into its own source node.
    """
    nodes, resistors, sources = {}, [], {"A": [], "B": []}
    net = re.compile(r"^S(_\d+)?$")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith(("XA", "XB")):
            sources[words[0][1]].append(words[3])
        elif words[0].startswith("R") and net.match(words[1]) and net.match(words[2]):
            resistors.append((words[1], words[2], float(words[3])))
    if not resistors or not sources["A"] or not sources["B"]:
        raise ValueError(f"{netlist}: no source net or no A and B units found")
    for first, second, _ in resistors:
        for node in (first, second):
            if node != "S":
                nodes.setdefault(node, len(nodes))

    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        for node, other in ((first, second), (second, first)):
            if node == "S":
                continue
            conductance[nodes[node], nodes[node]] += 1 / ohms
            if other != "S":
                conductance[nodes[node], nodes[other]] -= 1 / ohms
    injected = np.zeros(len(nodes))
    for node in sources["A"] + sources["B"]:
        injected[nodes[node]] += unit_current
    voltage = np.linalg.solve(conductance, injected)

    def mean(side):
        return sum(voltage[nodes[node]] for node in sources[side]) / len(sources[side])

    return mean("B") - mean("A")


def unit_gm_over_id(work: Path, current: float) -> float:
    """g_m / I_D of one diode-connected unit at the bench's unit current."""
    output = _ngspice(work, "unit", [
        f"Iunit 0 d {current}",
        "Xunit d d 0 0 sg13_hv_nmos w=6u l=2u ng=2",
        ".control", "op",
        "let ratio = @n.xunit.nsg13_hv_nmos[gm] / @n.xunit.nsg13_hv_nmos[ids]",
        'echo "gm_over_id = $&ratio"', ".endc", ".end"])
    return _figure(output, "gm_over_id")


def test_source_lines_give_the_extracted_error(extracted, simulated):
    work, netlist = extracted
    current = REFERENCE / INPUT_UNITS
    drop = source_drop(netlist, current)
    hand = -unit_gm_over_id(work, current) * drop * 100
    print(f"source drop {drop * 1e6:.4g} uV, hand {hand:.4g} %, extracted {simulated:.4g} %")
    assert abs(simulated) > 1e-3
    assert simulated == pytest.approx(hand, rel=0.3)


# --------------------------------------------------------------------------
# Reader
# --------------------------------------------------------------------------

def test_source_drop_sign_follows_the_longer_line(tmp_path):
    netlist = tmp_path / "two.spice"
    netlist.write_text("XA1 IN IN S_1 SUB sg13_hv_nmos w=6u l=2u ng=2\n"
                       "XB1 OUT IN S_2 SUB sg13_hv_nmos w=6u l=2u ng=2\n"
                       "R1 S S_1 1\nR2 S S_2 3\n")
    assert source_drop(netlist, 1e-3) == pytest.approx(2e-3)
    netlist.write_text("XA1 IN IN S_1 SUB sg13_hv_nmos w=6u l=2u ng=2\n"
                       "XB1 OUT IN S_2 SUB sg13_hv_nmos w=6u l=2u ng=2\n"
                       "R1 S S_1 3\nR2 S S_2 1\n")
    assert source_drop(netlist, 1e-3) == pytest.approx(-2e-3)


def test_source_drop_refuses_a_netlist_without_units(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("R1 S S_1 1\n")
    with pytest.raises(ValueError, match="no source net"):
        source_drop(netlist, 1e-3)
