# ==========================================================================
# test_passive_ratio.py  array ratio benches against hand values
# ==========================================================================
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from brila import tech
from brila.cells import rppd_array
from brila.pcell import new_layout
from test_pair_offset import ROOT, _run
from tolerance import assert_held

PATCH = ROOT / "tests" / "faults" / "rppd_track_quartered.patch"
BENCHES = {
    "rppd_array_s4_w1_l7p47": "rarray",
    "rppd_array_p10_w2_l5p4": "rarray_p10",
    "cmim_array_n8_w6":       "carray",
    "cmim_array_n4_w10":      "carray_n4",
}
MODELS = {"rppd": ("cornerRES.lib", "res_typ"), "cmim": ("cornerCAP.lib", "cap_typ")}

# The first-order ladder leaves out the spread of current inside each via
# array and pad, a few per cent of the strap.
STRAP_TOLERANCE = 0.15

# The top plate's charge is the model's plate and the wiring's capacitors.
PLATE_TOLERANCE = 0.005

# Model card of cap_cmim at the typical corner
MIM_AREA = 1.5e-15          # F/um2, cap_carea
MIM_EDGE = 40e-18           # F/um, CJSW of cmim_core


def resistor_spiceinit(work: Path) -> None:
    """A run folder whose .spiceinit loads the kit's r3_cmc resistor model, one thread."""
    osdi = tech.kit_root() / "libs.tech" / "ngspice" / "osdi" / "r3_cmc.osdi"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n")


def _bench(cell: str, netlist: Path, work: Path) -> dict:
    """The cell's ratio bench at tt on one netlist, returning its figures."""
    library, section = MODELS[cell.split("_")[0]]
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models" / library
    resistor_spiceinit(work)
    bench = (ROOT / "benches" / f"{BENCHES[cell]}.sp").read_text().splitlines()
    deck = work / "bench.sp"
    deck.write_text("\n".join([f"ratio bench on {cell}", f".lib {models} {section}",
                               ".temp 27", ".param vdd=1.8", f".include {netlist}",
                               *bench[1:]]) + "\n")
    output = _run(["ngspice", "-b", deck.name], work)
    figures = {}
    for name in ("r_a_ohm", "r_b_ohm", "c_a_ff", "c_b_ff", "ratio_error_pct"):
        found = re.findall(rf"^{name} = (\S+)$", output, re.M)
        if found:
            figures[name] = float(found[0])
    assert "ratio_error_pct" in figures, output[-2000:]
    return figures


def _drawn(tree: Path, work: Path, cells: list) -> None:
    """Draw the cells with the generators of `tree`, in one run."""
    _run([sys.executable, "-m", "brila.build", *cells, "--gds", work / "gds",
          "--netlist", work / "netlist"], tree)


def _extract(cell: str, work: Path) -> Path:
    """The product's own extraction of a cell drawn into `work`."""
    out = work / "extracted" / f"{cell}.spice"
    _run([sys.executable, "-m", "brila.extract", cell, "--gds", work / "gds" / f"{cell}.gds",
          "--schematic", work / "netlist" / f"{cell}.spice", "--out", out,
          "--work", work / "extract" / cell], ROOT)
    return out


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Bench figures on the schematic and on the own extraction of each array."""
    work = tmp_path_factory.mktemp("arrays")
    _drawn(ROOT, work, list(BENCHES))
    found = {}
    for cell in BENCHES:
        extracted = _extract(cell, work)
        schematic = work / "netlist" / f"{cell}.spice"
        found[cell] = {"extracted": _bench(cell, extracted, work / cell / "extracted"),
                       "schematic": _bench(cell, schematic, work / cell / "schematic"),
                       "netlist": extracted, "gds": work / "gds" / f"{cell}.gds"}
    return found


# --------------------------------------------------------------------------
# rppd straps against hand values
# --------------------------------------------------------------------------

def _cuts(gds: Path, cell: str, area: db.DBox, turned: bool) -> int:
    """Via1 cuts inside an area given in half A's place, or in its turned image."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    box = area.to_itype(layout.dbu)
    if turned:
        centre = top.bbox().center()
        box = box.transformed(db.Trans(2, False, db.Vector(2 * centre.x, 2 * centre.y)))
    index = layout.find_layer(*tech.layer("Via1"))
    return db.Region(top.begin_shapes_rec(index)).inside(db.Region(box)).count()


def _strap_ohms(gds: Path, units: int, width: float, length: float, connection: str,
                quartered: bool = False) -> float:
    """Series resistance that the straps add to one half, from the drawn geometry.

    Half A's ends land on the near upper track and the far lower one. With
    `quartered`, the half is B of the patched array, whose tracks keep only
    the quarter that lies lowest in A's place, with the vias under it.
    """
    stack = tech.stack()
    metal1 = stack.conductors["Metal1"].sheet_resistance
    metal2 = stack.conductors["Metal2"].sheet_resistance
    via = stack.cuts["Via1"].resistance
    unit = rppd_array.unit(new_layout(), width, length)
    track = rppd_array.TRACK_PARALLEL if connection == "parallel" else rppd_array.TRACK_SERIES
    pitch = unit.poly.width() + rppd_array.UNIT_GAP
    pad = unit.high.width()
    kept = track / 4 if quartered else track

    # Riser length from a head pad to where its vias sit on the near and far track
    far = rppd_array.CLEARANCE + track + rppd_array.TRACK_SPACE
    risers = {"near": rppd_array.CLEARANCE, "far": far + (track - kept)}

    # Via1 cuts where a riser lands on the near track, counted in the GDS
    first = pitch - unit.poly.left + unit.high.left
    low = unit.high.top - unit.poly.bottom + rppd_array.CLEARANCE
    cuts = _cuts(gds, rppd_array.name(units, width, length, connection),
                 db.DBox(first, low, first + pad, low + kept), quartered)
    lands = {name: via / cuts + metal1 * span / pad for name, span in risers.items()}

    # Tap centres, and the inner edges of the pins
    taps = [(2 * index + 1) * pitch + pad / 2 + unit.high.left - unit.poly.left
            for index in range(units)]
    left_pin = -rppd_array.UNIT_GAP / 2 - rppd_array.PORT_REACH + rppd_array.PIN
    right_pin = ((2 * units + 2) * pitch - rppd_array.UNIT_GAP / 2
                 + rppd_array.PORT_REACH - rppd_array.PIN)

    def run(distance: float) -> float:
        return metal2 * distance / kept

    if connection == "parallel":
        # A ladder tapped every other pitch, each tap drawing an equal share
        ladder = run(taps[0] - left_pin) + run(taps[1] - taps[0]) * (
            (units - 1) * (2 * units - 1) / (6 * units))
        return 2 * ladder + (lands["near"] + lands["far"]) / units

    # Jumpers join neighbours at the near track, then the far one, in turn.
    total = 0.0
    for index in range(units - 1):
        land = lands["near"] if index % 2 == 0 else lands["far"]
        total += 2 * land + run(taps[index + 1] - taps[index])
    total += lands["far"] + run(taps[0] - left_pin)
    free = lands["far"] if units % 2 == 0 else lands["near"]
    return total + free + run(right_pin - taps[-1])


@pytest.mark.parametrize("cell, sizes", [
    ("rppd_array_p10_w2_l5p4", (10, 2.0, 5.4, "parallel")),
    ("rppd_array_s4_w1_l7p47", (4, 1.0, 7.47, "series")),
])
def test_strap_resistance_against_hand_value(runs, cell, sizes):
    run = runs[cell]
    for half in ("r_a_ohm", "r_b_ohm"):
        added = run["extracted"][half] - run["schematic"][half]
        assert_held(added, _strap_ohms(run["gds"], *sizes), STRAP_TOLERANCE)


def test_symmetric_halves_read_no_ratio_error(runs):
    for cell in BENCHES:
        assert abs(runs[cell]["extracted"]["ratio_error_pct"]) < 1e-6, cell


# --------------------------------------------------------------------------
# cap_cmim plate and wiring
# --------------------------------------------------------------------------

def _wiring_farads(netlist: Path, net: str) -> float:
    """Sum of the extracted capacitors from the nodes of one net to other nets."""
    own = re.compile(rf"^{net}(_\d+)?$")
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("C") or len(words) != 4:
            continue
        ends = [bool(own.match(node)) for node in words[1:3]]
        if ends[0] != ends[1]:
            total += float(words[3])
    return total


@pytest.mark.parametrize("cell, units, side", [("cmim_array_n8_w6", 8, 6.0),
                                               ("cmim_array_n4_w10", 4, 10.0)])
def test_half_capacitance_is_plate_and_wiring(runs, cell, units, side):
    run = runs[cell]
    plate = units * (MIM_AREA * side * side + MIM_EDGE * 4 * side)
    assert run["schematic"]["c_a_ff"] == pytest.approx(plate * 1e15, rel=1e-4)
    for figure, net in (("c_a_ff", "TA"), ("c_b_ff", "TB")):
        hand = (plate + _wiring_farads(run["netlist"], net)) * 1e15
        assert_held(run["extracted"][figure], hand, PLATE_TOLERANCE)


def test_plate_added_to_one_half_reads_in_the_ratio(runs, tmp_path):
    """A TopMetal2 plate on TB's bus end raises C_B by what the extraction adds."""
    cell = "cmim_array_n8_w6"
    layout = db.Layout()
    layout.read(str(runs[cell]["gds"]))
    top = layout.cell(cell)
    index = layout.find_layer(*tech.layer("TopMetal2"))
    pins = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.layer("TopMetal2.pin"))))
    texts = {shape.text_string: shape.text.position()
             for shape in top.shapes(layout.find_layer(*tech.layer("TopMetal2.text"))).each()}
    pin = next(polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(texts["TB"]))
    extra = db.Box(pin.right - 1000, pin.bottom, pin.right + 20000, pin.bottom + 20000)
    top.shapes(index).insert(extra)

    work = tmp_path / "plate"
    (work / "gds").mkdir(parents=True)
    gds = work / "gds" / f"{cell}.gds"
    layout.write(str(gds))
    shutil.copytree(runs[cell]["gds"].parent.parent / "netlist", work / "netlist")
    netlist = _extract(cell, work)
    figures = _bench(cell, netlist, work / "run")

    added = _wiring_farads(netlist, "TB") - _wiring_farads(runs[cell]["netlist"], "TB")
    assert added > 0
    expected = (figures["c_a_ff"] / (figures["c_a_ff"] + added * 1e15) - 1) * 100
    assert figures["ratio_error_pct"] < 0
    assert_held(figures["ratio_error_pct"], expected, 0.02)



# --------------------------------------------------------------------------
# A strap made asymmetric
# --------------------------------------------------------------------------

SIZES = {"rppd_array_s4_w1_l7p47": (4, 1.0, 7.47, "series"),
         "rppd_array_p10_w2_l5p4": (10, 2.0, 5.4, "parallel")}


@pytest.fixture(scope="module")
def quartered(tmp_path_factory):
    """Both rppd arrays drawn with half B's tracks a quarter as wide."""
    work = tmp_path_factory.mktemp("quartered")
    tree = work / "tree"
    shutil.copytree(ROOT / "brila", tree / "brila", ignore=shutil.ignore_patterns("__pycache__"))
    _run(["patch", "-p1", "-i", PATCH], tree)
    _drawn(tree, work, list(SIZES))
    return {cell: (_bench(cell, _extract(cell, work), work / cell), work / "gds" / f"{cell}.gds")
            for cell in SIZES}


@pytest.mark.parametrize("cell", list(SIZES))
def test_quartered_track_raises_the_ratio_error(runs, quartered, cell):
    clean = runs[cell]["extracted"]
    patched, gds = quartered[cell]
    assert patched["r_a_ohm"] == pytest.approx(clean["r_a_ohm"], rel=1e-9)

    # B's added strap resistance against the hand values of both drawings
    hand = (_strap_ohms(gds, *SIZES[cell], quartered=True)
            - _strap_ohms(runs[cell]["gds"], *SIZES[cell]))
    assert_held(patched["r_b_ohm"] - clean["r_b_ohm"], hand, STRAP_TOLERANCE)
    assert patched["ratio_error_pct"] < -1000 * abs(clean["ratio_error_pct"])


def test_quartered_load_fails_its_row(quartered):
    figures, _ = quartered["rppd_array_p10_w2_l5p4"]
    assert figures["ratio_error_pct"] < -0.5
