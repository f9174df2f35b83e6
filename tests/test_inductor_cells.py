# ==========================================================================
# test_inductor_cells.py  spiral and transformer against the kit's decks
# ==========================================================================
import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import klayout.rdb as rdb
import pytest

from brila import pcell, tech
from brila.cells import spiral, transformer
from brila.cells import winding_drawing as drawing_tools

MODEL = {"l1": 0.45e-9, "l2": 3.9e-9, "k": 0.53, "r1": 1.38, "r2": 7.48,
         "tcr1": 3.5e-3, "tcr2": 3.5e-3}
REVERSED_MODEL = dict(MODEL, k=-0.53)
SPIRAL_MODEL = {"l1": 2.0e-9, "r1": 3.1, "tcr1": 3.5e-3}

# Proposed sizes: the feedback transformer and the 2 nH spiral
TRANSFORMER = {"primary_turns": 1, "secondary_turns": 4, "primary_width": 10,
               "secondary_width": 8, "primary_inner_diameter": 185,
               "secondary_inner_diameter": 115}
SPIRAL = {"turns": 3, "width": 10, "inner_diameter": 110}

DECK_TIMEOUT = 600          # s, one run of the kit's LVS or DRC deck
NM = 1e-3                   # um


def _python() -> str:
    return os.environ.get("PYTHON_EXE", "python3")


def _index(built, name: str) -> int:
    return built.layout.layer(*tech.layer(name))


def _region(built, name: str) -> db.Region:
    return db.Region(built.cell.begin_shapes_rec(_index(built, name))).merged()


# --------------------------------------------------------------------------
# Kit LVS deck
# --------------------------------------------------------------------------

def _kit_netlist(built) -> str:
    """The generator's netlist in the form the kit's own reader takes.

    signoff reads the X call; the kit's reader wants an L element, and knows
    the two-port device as 'inductor'.
    """
    lines = []
    for line in built.spice().splitlines():
        words = line.split()
        if words and words[0] in ("XT1", "XL1"):
            words[0] = "L" + words[0][1:]
            words = ["inductor" if word == "inductor2" else word for word in words]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def _run_lvs(folder, cell: str) -> dict:
    deck = tech.klayout_root() / "tech" / "lvs" / "run_lvs.py"
    run = folder / "run"
    log = folder / "deck.log"
    with open(log, "w") as stream:
        subprocess.run([_python(), str(deck), f"--layout={folder / (cell + '.gds')}",
                        f"--netlist={folder / (cell + '.cir')}", f"--run_dir={run}",
                        f"--topcell={cell}", "--run_mode=flat", "--no_simplify",
                        "--top_lvl_pins"],
                       stdout=stream, stderr=subprocess.STDOUT, timeout=DECK_TIMEOUT, check=False)
    database = run / f"{cell}.lvsdb"
    assert database.is_file(), f"the kit's LVS deck wrote no lvsdb; see {log}"
    lvs = db.LayoutVsSchematic()
    lvs.read(str(database))
    circuit = lvs.netlist().circuit_by_name(cell)
    assert circuit is not None, f"the lvsdb holds no circuit {cell}"
    devices = []
    for device in circuit.each_device():
        kind = device.device_class()
        nets = [device.net_for_terminal(terminal.id()) for terminal in kind.terminal_definitions()]
        devices.append({
            "class": kind.name,
            "nets": [net.name if net is not None else None for net in nets],
            "sizes": {parameter.name: device.parameter(parameter.id())
                      for parameter in kind.parameter_definitions()},
        })
    matched = all(pair.status() == db.NetlistCrossReference.Match
                  for pair in lvs.xref().each_circuit_pair())
    return {"devices": devices, "matched": matched}


def _kit_inductor3():
    """The kit's own inductor3 PCell at its defaults, flattened into a top cell."""
    layout = pcell.new_layout()
    top = layout.create_cell("kit_inductor3")
    variant = pcell.pcell(layout, "inductor3", {})
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    return layout, top


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """Built cells with the kit deck's view of each, the four runs at once."""
    cells = {
        "normal": transformer.build(**TRANSFORMER, model=MODEL),
        "reversed": transformer.build(**TRANSFORMER, model=REVERSED_MODEL, reversed=True),
        "spiral": spiral.build(**SPIRAL, model=SPIRAL_MODEL),
    }
    jobs = {}
    for key, built in cells.items():
        folder = tmp_path_factory.mktemp(f"lvs_{key}")
        built.write(folder, folder)
        (folder / f"{built.name}.cir").write_text(_kit_netlist(built))
        jobs[key] = (folder, built.name)

    layout, top = _kit_inductor3()
    folder = tmp_path_factory.mktemp("lvs_kit")
    layout.write(str(folder / f"{top.name}.gds"))
    (folder / f"{top.name}.cir").write_text(
        f".subckt {top.name} LA LC LB SUB\n"
        "L1 LA LC LB SUB inductor3 w=2u s=2.1u d=25.84u nr_r=2\n"
        f".ends {top.name}\n")
    jobs["kit"] = (folder, top.name)

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {key: pool.submit(_run_lvs, *job) for key, job in jobs.items()}
        found = {key: future.result() for key, future in futures.items()}
    return {"cells": cells, "found": found, "kit": (layout, top)}


def _same_sizes(measured, sizes: dict) -> None:
    assert sizes["w"] == pytest.approx(measured.width, abs=NM)
    assert sizes["s"] == pytest.approx(measured.spacing, abs=NM)
    assert sizes["d"] == pytest.approx(measured.diameter, abs=NM)
    assert sizes["nr_r"] == measured.turns


@pytest.mark.parametrize("key", ["normal", "reversed"])
def test_deck_finds_one_inductor3_with_the_measured_sizes(decks, key):
    built = decks["cells"][key]
    found = decks["found"][key]
    assert len(found["devices"]) == 1
    device = found["devices"][0]
    assert device["class"] == "inductor3"
    assert device["nets"] == ["LA", "LC", "LB", "SUB"]
    measured = drawing_tools.measure(built.layout, built.cell, "inductor3")
    assert measured.ports == ("LA", "LC", "LB")
    _same_sizes(measured, device["sizes"])
    assert found["matched"]


def test_reversed_twin_extracts_the_same_sizes(decks):
    normal = decks["found"]["normal"]["devices"][0]
    reversed_twin = decks["found"]["reversed"]["devices"][0]
    assert reversed_twin["sizes"] == normal["sizes"]
    assert reversed_twin["nets"] == normal["nets"]


def test_deck_finds_one_inductor2_with_the_measured_sizes(decks):
    built = decks["cells"]["spiral"]
    found = decks["found"]["spiral"]
    assert len(found["devices"]) == 1
    device = found["devices"][0]
    # The kit's deck names the class of inductor2 'inductor'.
    assert device["class"] == "inductor"
    assert device["nets"] == ["LA", "LB", "SUB"]
    measured = drawing_tools.measure(built.layout, built.cell, "inductor2")
    assert measured.ports == ("LA", "LB")
    _same_sizes(measured, device["sizes"])
    assert found["matched"]


def test_measurement_follows_the_deck_on_the_kit_pcell(decks):
    layout, top = decks["kit"]
    devices = decks["found"]["kit"]["devices"]
    assert len(devices) == 1 and devices[0]["class"] == "inductor3"
    measured = drawing_tools.measure(layout, top, "inductor3")
    _same_sizes(measured, devices[0]["sizes"])

    # The PCell was drawn with w=2u s=2.1u d=25.84u and two turns.
    assert measured.width == pytest.approx(2.0, rel=0.005)
    assert measured.spacing == pytest.approx(2.1, rel=0.005)
    assert measured.diameter == pytest.approx(25.84, rel=0.005)
    assert measured.turns == 2


# --------------------------------------------------------------------------
# Measurement by hand
# --------------------------------------------------------------------------

def test_transformer_sizes_by_hand():
    built = transformer.build(**TRANSFORMER, model=MODEL)
    measured = drawing_tools.measure(built.layout, built.cell, "inductor3")

    # Outer half-sizes
    spacing = transformer.SPACING
    primary = 185 / 2 + 10
    secondary = 115 / 2 + 4 * 8 + 3 * spacing
    core = 2 * max(primary, secondary)
    # Secondary and LC strap
    assert measured.turns == 2
    assert measured.width == pytest.approx(8, abs=NM)
    assert measured.spacing == pytest.approx(spacing, abs=NM)
    assert measured.diameter == pytest.approx(core - 2 * spacing - 4 * 8, abs=NM)


def test_spiral_sizes_by_hand():
    built = spiral.build(**SPIRAL, model=SPIRAL_MODEL)
    measured = drawing_tools.measure(built.layout, built.cell, "inductor2")
    # One TopMetal2 polygon, so d is the outer size less two widths.
    outer = 110 + 2 * 3 * 10 + 2 * 2 * spiral.SPACING
    assert measured.turns == 1
    assert measured.width == pytest.approx(10, abs=NM)
    assert measured.spacing == pytest.approx(spiral.SPACING, abs=NM)
    assert measured.diameter == pytest.approx(outer - 2 * 10, abs=NM)


@pytest.mark.parametrize("side", [-1, 1])
def test_measurement_takes_the_narrowest_and_closest_top_metal2(side):
    built = spiral.build(**SPIRAL, model=SPIRAL_MODEL)
    edge = 110 / 2 + 3 * 10 + 2 * spiral.SPACING
    tm2 = _index(built, "TopMetal2")
    # A 6 um tab off one outer side, turning into an arm 2.05 um beside it
    for left, bottom, right, top in ((edge - 1, -10, edge + 9, -4),
                                     (edge + 2.05, -4, edge + 9, 20)):
        if side < 0:
            left, right = -right, -left
        built.cell.shapes(tm2).insert(db.DBox(left, bottom, right, top))
    measured = drawing_tools.measure(built.layout, built.cell, "inductor2")
    assert measured.width == pytest.approx(6, abs=NM)
    assert measured.spacing == pytest.approx(2.05, abs=NM)
    assert measured.turns == 1


def test_measurement_refuses_a_cell_it_cannot_read():
    built = transformer.build(**TRANSFORMER, model=MODEL)
    with pytest.raises(drawing_tools.MeasurementError, match="device must be"):
        drawing_tools.measure(built.layout, built.cell, "inductor4")
    with pytest.raises(drawing_tools.MeasurementError, match="0 inductor2 markers"):
        drawing_tools.measure(built.layout, built.cell, "inductor2")

    texts = built.cell.shapes(_index(built, "IND.text"))
    texts.erase(next(shape for shape in texts.each() if shape.text_string == "LC"))
    with pytest.raises(drawing_tools.MeasurementError, match="0 inductor3 markers"):
        drawing_tools.measure(built.layout, built.cell, "inductor3")

    empty = pcell.new_layout()
    with pytest.raises(drawing_tools.MeasurementError, match="0 inductor3 markers"):
        drawing_tools.measure(empty, empty.create_cell("empty"), "inductor3")


# --------------------------------------------------------------------------
# Grid and polygons
# --------------------------------------------------------------------------

@pytest.mark.parametrize("shape", ["octagon", "square"])
def test_every_vertex_on_the_grid_and_no_polygon_folds(shape):
    cells = [spiral.build(1, 8.5, 90, SPIRAL_MODEL, spacing=2.35, shape=shape),
             spiral.build(5, 7.3, 120.07, SPIRAL_MODEL, shape=shape),
             transformer.build(2, 3, 9.7, 6.1, 150.13, 97.77, MODEL, spacing=2.55, shape=shape)]
    grid = round(tech.grid() / drawing_tools.DBU)
    for built in cells:
        for index in built.layout.layer_indexes():
            for item in built.cell.shapes(index).each():
                if item.is_text():
                    continue
                polygon = item.polygon
                assert all(point.x % grid == 0 and point.y % grid == 0
                           for point in polygon.each_point_hull()), built.name
                assert db.Region(polygon).merged().area() == polygon.area(), built.name


# --------------------------------------------------------------------------
# Netlists
# --------------------------------------------------------------------------

def test_transformer_netlist_lines():
    built = transformer.build(**TRANSFORMER, model=MODEL)
    assert built.name == "transformer_t1x4_w10x8_d185x115"
    assert built.ports == ["LA", "LC", "LB", "SUB"]
    assert built.netlist == [
        ".subckt transformer_t1x4_w10x8_d185x115 LA LC LB SUB",
        "XT1 LA LC LB SUB inductor3 w=8u s=2.1u d=168.8u nr_r=2 l1=0.45n l2=3.9n "
        "k=0.53 r1=1.38 r2=7.48 tcr1=3.5m tcr2=3.5m",
        ".ends transformer_t1x4_w10x8_d185x115",
    ]


def test_spiral_netlist_lines():
    built = spiral.build(**SPIRAL, model=SPIRAL_MODEL)
    assert built.name == "spiral_t3_w10_d110"
    assert built.netlist == [
        ".subckt spiral_t3_w10_d110 LA LB SUB",
        "XL1 LA LB SUB inductor2 w=10u s=2.1u d=158.4u nr_r=1 l1=2n r1=3.1 tcr1=3.5m",
        ".ends spiral_t3_w10_d110",
    ]


@pytest.mark.parametrize("value, text", [
    (0.452e-9, "0.452n"), (3.9e-9, "3.9n"), (0.7, "0.7"), (-0.1, "-0.1"), (3.5e-3, "3.5m"),
    (0.0, "0"), (150.0, "0.15k"), (2.2e-15, "2.2f"),
])
def test_spice_numbers(value, text):
    assert drawing_tools.spice_number(value) == text


def test_names_of_variants():
    assert spiral.name(5, 8, 120, spacing=2.5, shape="square") == "spiral_t5_w8_d120_s2p5_square"
    assert transformer.name(2, 2, 8, 8, 140, 140, reversed=True) == \
        "transformer_t2x2_w8x8_d140x140_reversed"


# --------------------------------------------------------------------------
# Reversed twin and winding sense
# --------------------------------------------------------------------------

def test_reversed_twin_keeps_top_metal2_and_ports():
    normal = transformer.build(**TRANSFORMER, model=MODEL)
    twin = transformer.build(**TRANSFORMER, model=REVERSED_MODEL, reversed=True)
    for layer in ("TopMetal2", "IND.pin", "IND.drawing", "TopMetal1.pin", "TopMetal2.pin"):
        assert (_region(normal, layer) ^ _region(twin, layer)).is_empty(), layer
    for layer in ("TopMetal1", "TopVia2"):
        assert not (_region(normal, layer) ^ _region(twin, layer)).is_empty(), layer


def _probe_nets(built, cuts: dict, probes: dict) -> dict:
    """Label of the net under each probe point once the given boxes are cut out
    of their metals; the nets are traced through both top metals and vias."""
    for metal, boxes in cuts.items():
        index = _index(built, metal)
        region = _region(built, metal)
        for cut in boxes:
            region -= db.Region(cut.to_itype(built.layout.dbu))
        built.cell.shapes(index).clear()
        built.cell.shapes(index).insert(region)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(built.layout, built.cell, []))
    layers = {name: l2n.make_layer(_index(built, name), name)
              for name in ("Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")}
    for name in ("Metal5", "TopMetal1", "TopMetal2"):
        l2n.connect(layers[name])
    for lower, cut, upper in (("Metal5", "TopVia1", "TopMetal1"),
                              ("TopMetal1", "TopVia2", "TopMetal2")):
        l2n.connect(layers[cut], layers[lower])
        l2n.connect(layers[cut], layers[upper])
    for name in ("TopMetal1", "TopMetal2"):
        l2n.connect(layers[name], l2n.make_text_layer(_index(built, f"{name}.text"),
                                                      f"{name}.text"))
    l2n.extract_netlist()
    found = {}
    for key, (metal, x, y) in probes.items():
        net = l2n.probe_net(layers[metal], db.DPoint(x, y))
        found[key] = net.name if net is not None else None
    return found


@pytest.mark.parametrize("primary_turns, shape", [(1, "octagon"), (2, "square")])
@pytest.mark.parametrize("reversed_twin", [False, True])
def test_drawn_jumpers_set_the_sense(primary_turns, shape, reversed_twin):
    sizes = dict(TRANSFORMER, primary_turns=primary_turns)
    model = REVERSED_MODEL if reversed_twin else MODEL
    built = transformer.build(**sizes, model=model, shape=shape, reversed=reversed_twin)
    spacing = transformer.SPACING
    primary = 185 / 2 + (primary_turns - 1) * (10 + spacing)
    secondary = 115 / 2 + 3 * (8 + spacing)

    # Cut both outer turns at the top, then find each side's port
    cuts = {"TopMetal1": [db.DBox(-1, primary - 0.5, 1, primary + 10.5)],
            "TopMetal2": [db.DBox(-1, secondary - 0.5, 1, secondary + 8.5)]}
    probes = {"primary left": ("TopMetal1", -primary - 5, 0),
              "primary right": ("TopMetal1", primary + 5, 0),
              "secondary left": ("TopMetal2", -secondary - 4, 0),
              "secondary right": ("TopMetal2", secondary + 4, 0)}
    nets = _probe_nets(built, cuts, probes)

    # Current entering LA crosses the primary's top from left to right.
    assert (nets["primary left"], nets["primary right"]) == ("LA", "LC")
    # Entering LB it crosses the secondary's top the same way, unless reversed.
    expected = ("LC", "LB") if reversed_twin else ("LB", "LC")
    assert (nets["secondary left"], nets["secondary right"]) == expected


def _signed_area(points: list) -> float:
    return 0.5 * sum(x0 * y1 - x1 * y0
                     for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))


@pytest.mark.parametrize("shape", ["octagon", "square"])
def test_currents_into_la_and_lb_circle_alike_unless_reversed(shape):
    sizes = dict(TRANSFORMER, primary_turns=2, secondary_inner_diameter=120)
    normal = transformer.current_paths(**sizes, shape=shape)
    twin = transformer.current_paths(**sizes, shape=shape, reversed=True)
    assert _signed_area(normal["primary"]) * _signed_area(normal["secondary"]) > 0
    assert _signed_area(twin["primary"]) * _signed_area(twin["secondary"]) < 0
    assert twin["primary"] == normal["primary"]


def test_winding_areas_by_hand():
    paths = transformer.current_paths(**TRANSFORMER)
    # Regular octagon of apothem a: 8 tan(22.5 deg) a^2
    octagon = 8 * math.tan(math.pi / 8)
    primary = octagon * (185 / 2 + 10 / 2) ** 2
    pitch = 8 + transformer.SPACING
    secondary = sum(octagon * (115 / 2 + 8 / 2 + turn * pitch) ** 2 for turn in range(4))
    assert abs(_signed_area(paths["primary"])) == pytest.approx(primary, rel=0.02)
    assert abs(_signed_area(paths["secondary"])) == pytest.approx(secondary, rel=0.05)


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.fixture
def no_drawing(monkeypatch):
    """Fail the test if a generator starts drawing before it validates."""
    def refuse():
        raise AssertionError("drawing started before validation")
    monkeypatch.setattr(pcell, "new_layout", refuse)


def _spiral_cases():
    low, high = spiral.inner_diameter_range(3, 10)
    width = spiral.minimum_width()
    return [
        ({"turns": 0}, r"turns must be from 1 to 8"),
        ({"turns": 9}, r"turns must be from 1 to 8"),
        ({"turns": 2.5}, r"turns must be an integer"),
        ({"width": round(width - 0.01, 2)}, rf"width must be from {width:g} to 29.99 um"),
        ({"width": 30}, r"width must be from .* to 29.99 um"),
        ({"width": 10.005}, r"width must be a multiple of 0.01 um"),
        ({"width": "10"}, r"width must be a number"),
        ({"spacing": 1.99}, r"spacing must be at least 2 um"),
        ({"shape": "hexagon"}, r"shape must be one of octagon, square"),
        ({"inner_diameter": round(low - 0.01, 2)}, rf"inner_diameter must be from {low:g} to "),
        ({"inner_diameter": round(high + 0.01, 2)},
         rf"inner_diameter must be from .* to {high:g} um"),
        ({"model": {"l1": 2e-9, "r1": 3.1}}, r"model must hold exactly l1, r1, tcr1"),
        ({"model": dict(SPIRAL_MODEL, k=0.5)}, r"model must hold exactly .*unknown \['k'\]"),
        ({"model": "l1=2n"}, r"model must be a mapping"),
        ({"model": dict(SPIRAL_MODEL, l1=0.0)}, r"model l1 must be above 0"),
        ({"model": dict(SPIRAL_MODEL, r1=float("nan"))}, r"model r1 must be a finite number"),
    ]


@pytest.mark.parametrize("change, message", _spiral_cases())
def test_spiral_refuses_each_parameter_just_past_its_limit(change, message, no_drawing):
    settings = dict(SPIRAL, model=SPIRAL_MODEL)
    settings.update(change)
    with pytest.raises(ValueError, match=message):
        spiral.build(**settings)


def _transformer_cases():
    primary, secondary = transformer.inner_diameter_ranges(1, 4, 10, 8)
    narrow = transformer.minimum_primary_width()
    return [
        ({"primary_turns": 0}, r"primary_turns must be from 1 to 2"),
        ({"primary_turns": 3}, r"primary_turns must be from 1 to 2"),
        ({"secondary_turns": 0}, r"secondary_turns must be from 1 to 8"),
        ({"secondary_turns": 9}, r"secondary_turns must be from 1 to 8"),
        ({"primary_width": round(narrow - 0.01, 2)}, rf"primary_width must be from {narrow:g} "),
        ({"primary_width": 30}, r"primary_width must be from .* to 29.99 um"),
        ({"secondary_width": 1.99}, r"secondary_width must be from 2 to 29.99 um"),
        ({"secondary_width": 30}, r"secondary_width must be from 2 to 29.99 um"),
        ({"spacing": 1.99}, r"spacing must be at least 2 um"),
        ({"shape": "circle"}, r"shape must be one of octagon, square"),
        ({"reversed": 1}, r"reversed must be True or False"),
        ({"primary_inner_diameter": round(primary[0] - 0.01, 2)},
         rf"primary_inner_diameter must be from {primary[0]:g} to "),
        ({"primary_inner_diameter": round(primary[1] + 0.01, 2)},
         rf"primary_inner_diameter must be from .* to {primary[1]:g} um"),
        ({"secondary_inner_diameter": round(secondary[0] - 0.01, 2)},
         rf"secondary_inner_diameter must be from {secondary[0]:g} to "),
        ({"secondary_inner_diameter": round(secondary[1] + 0.01, 2)},
         rf"secondary_inner_diameter must be from .* to {secondary[1]:g} um"),
        ({"model": dict(MODEL, k=0.0)}, r"model k must be from -1 to 1"),
        ({"model": dict(MODEL, k=1.0)}, r"model k must be from -1 to 1"),
        ({"model": dict(MODEL, k=-1.0)}, r"model k must be from -1 to 1"),
        ({"model": {key: MODEL[key] for key in MODEL if key != "tcr2"}},
         r"model must hold exactly .*missing \['tcr2'\]"),
        ({"model": dict(MODEL, l2=-1e-9)}, r"model l2 must be above 0"),
        ({"model": dict(MODEL, r2=-0.1)}, r"model r2 must be at least 0"),
        ({"model": None}, r"model must be a mapping"),
    ]


@pytest.mark.parametrize("change, message", _transformer_cases())
def test_transformer_refuses_each_parameter_just_past_its_limit(change, message, no_drawing):
    settings = dict(TRANSFORMER, model=MODEL)
    settings.update(change)
    with pytest.raises(ValueError, match=message):
        transformer.build(**settings)


def test_transformer_reports_a_winding_that_fits_nowhere(no_drawing):
    primary, secondary = transformer.inner_diameter_ranges(1, 3, 29.99, 29.99)
    assert primary is not None and secondary is None
    with pytest.raises(ValueError, match=r"secondary_inner_diameter: no inner diameter fits"):
        transformer.build(1, 3, 29.99, 29.99, primary[0], 200, MODEL)


def test_limits_themselves_are_accepted():
    low, high = spiral.inner_diameter_range(1, 29.99, 2.0, "square")
    for inner in (low, high):
        built = spiral.build(1, 29.99, inner, SPIRAL_MODEL, spacing=2.0, shape="square")
        assert built.cell.bbox().width() > 0
    ranges = transformer.inner_diameter_ranges(2, 8, 1.9, 2.0, 2.0)
    for primary, secondary in zip(*ranges):
        built = transformer.build(2, 8, 1.9, 2.0, primary, secondary, REVERSED_MODEL,
                                  spacing=2.0, reversed=True)
        assert drawing_tools.measure(built.layout, built.cell, "inductor3").turns == 2


# --------------------------------------------------------------------------
# Kit DRC deck on the smallest cells
# --------------------------------------------------------------------------

def _run_drc(folder, built) -> tuple:
    """(rule categories that ran, violations) of the kit's DRC deck.

    Density is left out: its global minima fail on any lone cell, and are
    judged on the chip after fill.
    """
    gds, _ = built.write(folder, folder)
    deck = tech.klayout_root() / "tech" / "drc" / "run_drc.py"
    run = folder / "drc"
    log = folder / "drc.log"
    with open(log, "w") as stream:
        subprocess.run([_python(), str(deck), f"--path={gds}", f"--topcell={built.name}",
                        f"--run_dir={run}", "--no_density"],
                       stdout=stream, stderr=subprocess.STDOUT, timeout=DECK_TIMEOUT, check=False)
    reports = sorted(run.glob("*.lyrdb"))
    assert reports, f"the kit's DRC deck wrote no report; see {log}"
    categories, violations = set(), []
    for report in reports:
        database = rdb.ReportDatabase("drc")
        database.load(str(report))
        for category in database.each_category():
            categories.add(category.name())
            if category.num_items():
                violations.append(f"{category.name()}: {category.num_items()}")
    return categories, violations


@pytest.fixture(scope="module")
def smallest_cells():
    primary, secondary = (low for low, _ in transformer.inner_diameter_ranges(2, 3, 1.9, 2.0,
                                                                              2.0))
    inner, _ = spiral.inner_diameter_range(3, 2.0, 2.0)
    return [transformer.build(2, 3, 1.9, 2.0, primary, secondary, MODEL, spacing=2.0),
            spiral.build(3, 2.0, inner, SPIRAL_MODEL, spacing=2.0)]


def test_smallest_cells_pass_the_kit_drc(smallest_cells, tmp_path):
    folders = []
    for index in range(len(smallest_cells)):
        folder = tmp_path / f"drc_{index}"
        folder.mkdir()
        folders.append(folder)
    with ThreadPoolExecutor(max_workers=len(smallest_cells)) as pool:
        results = list(pool.map(_run_drc, folders, smallest_cells))
    for built, (categories, violations) in zip(smallest_cells, results):
        # Top metal, via and ring rules
        assert {"TM1.a", "TM2.b", "TM2.bR", "TV2.a", "Slt.c.TM2", "Cnt.a"} <= categories, \
            built.name
        assert violations == [], built.name
