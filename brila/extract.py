# ==========================================================================
# extract.py  kit devices with wire resistance and capacitance
# ==========================================================================
"""python3 -m brila.extract CELL writes a flat netlist with wire parasitics.

The kit's KLayout LVS deck recognises the devices, one per drawn unit, and
its lvsdb gives each device's nets and outline. The metal is traced again
here with a LayoutToNetlist over Metal1 to TopMetal2 of the flattened GDS,
and each terminal is tied to that metal by geometry. The terminal's Cont or
EmWind cuts inside the device outline are its contact area.

The deck reports an sg13_hv_nmos or sg13_hv_pmos finger by finger, so the
fingers whose diffusions overlap are joined into one unit with w the sum of
their widths and ng their count. Source and drain land on the Cont cuts of
their diffusions, and the gate on the Cont cuts of the GatPoly that carries
its fingers, wherever that poly leads. The body of an nmos is the substrate
node, and the body of a pmos is the node of its NWell's ntap net. Units
that share a diffusion are read as one unit.

The two ends of an rppd or rsil land on the Cont cuts of the GatPoly head
that carries each end's port, off the body, and its bn is the substrate
node. The body of an rppd is its PolyRes, and that of an rsil is where
PolyRes and RES overlap, as the deck reads them. The ends are alike, so a
call may list them in either order, and the line takes the call's order. A
cap_cmim's top plate lands on the TopMetal1 over its MIM, which needs at
least one Vmim cut, and its bottom plate on the Metal5 under the MIM. Each
plate is one port, however many cuts it holds. The sizes of a MOS, resistor
or cap_cmim unit are held to its call within half a grid step, and its ng
or b exactly.

A bent resistor's l is the mean length of its b + 1 straight stripes, which
the model's leff joins with b bends of 2 w / kappa + ps each. The deck
reports l + w for a bent PCell, and more where the PCell pushes its heads
out of the body (b of 2 or more with ps under 0.4 um), so l is taken from
the body's area A as (A / w - b (2 w + ps)) / (b + 1) with the deck's w, b
and ps. The line of a bent resistor carries w, l, b and ps, and a call
without ps means the models' 0.18 um.

Resistance comes from klayout.pex with the ITF's sheet and via values.
Capacitance is plate and edge fringe to the substrate, sidewall coupling on
one layer and overlap between layers, from the ITF's heights and
permittivities. Each capacitor sits at the node of its net nearest the shape.
Diffusion and poly shield nothing, and the fringe from one layer to another
is left out, so the coupling between stacked nets reads low. The resistance
of a MOS gate's poly lead, of the diffusions and of the NWell is not
modelled, and the gate's poly and the diffusions carry no wire capacitance.
The device models hold a cap_cmim's plate capacitance and a resistor's body
capacitance. The MIM therefore shields TopMetal1 and TopMetal2 from Metal5
and every layer below it, while the bottom plate's Metal5 to the substrate,
the straps and a top metal over the plate's edge outside the MIM stay
wiring. A resistor's body is poly, which adds no wire capacitance and no
resistance here.
"""

import argparse
import os
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.pex as pex

from brila import lumped, model_match, tech, windings
from brila.gds import GdsError, read as read_gds
from brila.tech import EPSILON_0, FRINGE_FACTOR, FRINGE_POWER, DielectricStack

COUPLING_SPACINGS = 3           # lateral coupling reach, in minimum spacings
RESISTANCE_FLOOR = 1e-3         # ohm, keeps zero-ohm elements out of ngspice
DECK_TIMEOUT = 900              # s

SPACING_RULES = {
    "Metal1":    "M1_b",
    "Metal2":    "Mn_b",
    "Metal3":    "Mn_b",
    "Metal4":    "Mn_b",
    "Metal5":    "Mn_b",
    "TopMetal1": "TM1_b",
    "TopMetal2": "TM2_b",
}

# Terminal order of the schematic's call, by device class
TERMINALS = {
    "npn13g2":      ("C", "B", "E", "S"),
    "inductor":     ("inductor_1", "inductor_2", "inductor_sub"),
    "inductor3":    ("inductor3_1", "inductor3_2", "inductor3_3", "inductor3_sub"),
    "sg13_hv_nmos": ("D", "G", "S", "B"),
    "sg13_hv_pmos": ("D", "G", "S", "B"),
    "rppd":         ("rppd_1", "rppd_2", "rppd_sub"),
    "rsil":         ("rsil_1", "rsil_2", "rsil_sub"),
    "cap_cmim":     ("mim_top", "mim_btm"),
}

# Terminals that a call may list in either order, by device class
ALIKE = {
    "sg13_hv_nmos": ("D", "S"),
    "sg13_hv_pmos": ("D", "S"),
    "rppd":         ("rppd_1", "rppd_2"),
    "rsil":         ("rsil_1", "rsil_2"),
}

# Whole-number sizes beside w and l, each with its least value, which is also
# the call's default
COUNTS = {
    "sg13_hv_nmos": ("ng", 1),
    "sg13_hv_pmos": ("ng", 1),
    "rppd":         ("b",  0),
    "rsil":         ("b",  0),
}

# Inductors: the deck's class, the schematic's model and the size parameters
INDUCTORS = {
    "inductor":  "inductor2",
    "inductor3": "inductor3",
}
INDUCTOR_SIZES = ("w", "s", "d", "nr_r")
MARKER = "IND"

# The terminal on the substrate, and the one on an NWell, by device class.
# An npn's S is its substrate, a MOS's S its source.
SUBSTRATE_TERMINALS = {
    "npn13g2":      "S",
    "inductor":     "inductor_sub",
    "inductor3":    "inductor3_sub",
    "sg13_hv_nmos": "B",
    "rppd":         "rppd_sub",
    "rsil":         "rsil_sub",
}
WELL_TERMINALS = {
    "sg13_hv_pmos": "B",
}

# MOS classes of the deck, reported one finger at a time
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
MOS_DIFFUSIONS = ("S", "D")

# Passive classes of the deck, with w and l read from it
PASSIVES = ("rppd", "rsil", "cap_cmim")
MIM_VIA = "Vmim"
MIM_COVER = "TopMetal1"         # the lowest metal above the MIM

# Resistor classes: the two ends, and the layers whose overlap is the body
RESISTOR_ENDS = {
    "rppd": ("rppd_1", "rppd_2"),
    "rsil": ("rsil_1", "rsil_2"),
}
RESISTOR_BODIES = {
    "rppd": ("PolyRes",),
    "rsil": ("PolyRes", "RES"),
}
BEND_SPACE = 0.18               # um, the models' ps where a call gives none

# Sizes held to the call within half a grid step; the others are counts
SPANS = ("w", "l", "ps")

# The cut that lands each terminal on Metal1, and whether it lies over the
# base block. A terminal not listed, such as the substrate, has no contact.
CONTACTS = {
    "npn13g2": {
        "C": ("Cont",   "off"),
        "B": ("Cont",   "over"),
        "E": ("EmWind", None),
    },
}
BASE_BLOCK = "nSD.block"

# A substrate tap is a Cont on p+ Activ outside any well and any device.
TAP_LAYERS = ("Cont", "Activ", "pSD")
TAP_EXCLUDED = "NWell"

# A well tap is a Cont on n+ Activ inside the NWell, off GatPoly.
WELL_TAP_EXCLUDED = ("pSD", "nSD.block", "GatPoly")


class ExtractError(RuntimeError):
    """The extraction cannot be carried out. The message is one line."""


# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

@dataclass
class Call:
    name: str
    nets: list
    model: str
    parameters: dict


@dataclass
class Schematic:
    name: str
    ports: list
    calls: list


def read_schematic(path: Path, cell: str) -> Schematic:
    """The cell's .subckt: its port order and its subcircuit calls."""
    if not path.is_file():
        raise ExtractError(f"schematic {path} does not exist")

    # Logical lines
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ExtractError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((number, text))

    # Cards
    name, ports, calls, closed = None, None, [], False
    for number, text in lines:
        words = text.split()
        keyword = words[0].lower()
        opened = ports is not None and not closed
        if keyword == ".subckt" and ports is None and len(words) >= 2:
            name, ports = words[1], words[2:]
        elif keyword == ".ends" and opened:
            closed = True
        elif keyword.startswith("x") and opened:
            first = next((index for index, word in enumerate(words) if "=" in word), len(words))
            settings = words[first:]
            if first < 3 or any("=" not in word for word in settings):
                raise ExtractError(f"{path}:{number}: unparsed line: {text}")
            parameters = dict(word.split("=", 1) for word in settings)
            calls.append(Call(words[0], words[1:first - 1], words[first - 1], parameters))
        else:
            raise ExtractError(f"{path}:{number}: unparsed line: {text}")
    if ports is None or not closed:
        raise ExtractError(f"{path} holds no complete .subckt")
    if name != cell:
        raise ExtractError(f"{path} describes {name}, not {cell}")
    return Schematic(name, ports, calls)


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

def read_layout(path: Path, cell: str) -> tuple:
    """A flattened copy of the cell, read from its GDS."""
    try:
        layout, top = read_gds(path, cell)
    except GdsError as error:
        raise ExtractError(f"GDS {error}") from None
    top.flatten(True)
    return layout, top


def layer_index(layout: db.Layout, name: str) -> int:
    number, datatype = tech.layer(name)
    return layout.layer(number, datatype)


def _first_line(error: Exception) -> str:
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def _where(box: db.Box, dbu: float) -> str:
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


# --------------------------------------------------------------------------
# Kit deck
# --------------------------------------------------------------------------

def run_deck(gds: Path, schematic: Path, cell: str, work: Path) -> tuple:
    """Paths of the lvsdb and netlist of the kit's LVS deck, run unsimplified."""
    deck = tech.klayout_root() / "tech" / "lvs" / "run_lvs.py"
    if not deck.is_file():
        raise ExtractError(f"the kit's LVS deck {deck} is missing")
    work.mkdir(parents=True, exist_ok=True)
    database = work / f"{cell}.lvsdb"
    netlist = work / f"{cell}_extracted.cir"
    for stale in (database, netlist):
        stale.unlink(missing_ok=True)

    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(deck), f"--layout={gds.resolve()}",
               f"--netlist={schematic.resolve()}", f"--run_dir={work.resolve()}",
               f"--topcell={cell}", "--no_simplify", "--run_mode=deep"]
    log = work / "deck.log"
    try:
        with open(log, "w") as stream:
            subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                           timeout=DECK_TIMEOUT, check=False)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ExtractError(f"the kit's LVS deck did not run: {_first_line(error)}") from None
    if not database.is_file():
        raise ExtractError(f"the kit's LVS deck wrote no {database.name} (log in {log})")
    return database, netlist


# --------------------------------------------------------------------------
# Devices from the deck
# --------------------------------------------------------------------------

@dataclass
class Device:
    model: str
    nets: dict                  # terminal -> the deck's net name
    nx: int
    outline: db.Box
    name: str = ""
    nodes: dict = field(default_factory=dict)   # terminal -> (net key, port group)
    sizes: dict = field(default_factory=dict)   # an inductor's w, s, d and nr_r, a MOS's w, l, ng,
                                                # a resistor's w, l, b and, bent, its ps,
                                                # a cap_cmim's w, l
    shapes: dict = field(default_factory=dict)  # terminal -> Region of its port shape

    @property
    def inductor(self) -> bool:
        return self.model.lower() in INDUCTORS

    @property
    def mos(self) -> bool:
        return self.model.lower() in MOS

    @property
    def passive(self) -> bool:
        return self.model.lower() in PASSIVES

    @property
    def resistor(self) -> bool:
        return self.model.lower() in RESISTOR_ENDS

    @property
    def schematic_model(self) -> str:
        return INDUCTORS.get(self.model.lower(), self.model).lower()


def read_devices(database: Path, netlist: Path, cell: str) -> list:
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(database))
    except RuntimeError as error:
        raise ExtractError(f"{database} cannot be read: {_first_line(error)}") from None
    circuit = lvs.netlist().circuit_by_name(cell)
    if circuit is None:
        # A layout without devices leaves the deck's netlist empty.
        return []
    if any(True for _ in circuit.each_subcircuit()):
        raise ExtractError(f"the deck's netlist of {cell} keeps subcircuits, "
                           "and only a flat device list can be matched")

    devices, fingers, counted = [], [], 0
    for device in circuit.each_device():
        counted += 1
        model = device.device_class().name
        if model.lower() not in TERMINALS:
            raise ExtractError(f"the layout holds a {model}, which the extractor cannot connect")
        nets, outline, shapes = {}, db.Box(), {}
        for definition in device.device_class().terminal_definitions():
            net = device.net_for_terminal(definition.id())
            if net is None:
                raise ExtractError(f"terminal {definition.name} of a {model} is unconnected")
            nets[definition.name] = net.name or net.expanded_name()
            if SUBSTRATE_TERMINALS.get(model.lower()) == definition.name:
                continue
            shapes[definition.name] = db.Region()
            for reference in net.each_terminal():
                if reference.device().id() == device.id() \
                        and reference.terminal_id() == definition.id():
                    for region in lvs.shapes_of_terminal(reference, db.ICplxTrans()).values():
                        outline += region.bbox()
                        shapes[definition.name] += region
        if model.lower() in INDUCTORS:
            sizes = {name: device.parameter(name) for name in INDUCTOR_SIZES}
            devices.append(Device(model, nets, 1, outline, sizes=sizes, shapes=shapes))
        elif model.lower() in MOS:
            sizes = {name: device.parameter(name) for name in ("W", "L")}
            fingers.append(Device(model, nets, 1, outline, sizes=sizes, shapes=shapes))
        elif model.lower() in PASSIVES:
            sizes = {name: device.parameter(name) for name in ("w", "l")}
            if model.lower() in COUNTS:
                whole = COUNTS[model.lower()][0]
                sizes[whole] = int(round(device.parameter(whole)))
            if model.lower() in RESISTOR_ENDS and sizes["b"] > 0:
                sizes["ps"] = device.parameter("ps")
            devices.append(Device(model, nets, 1, outline, sizes=sizes, shapes=shapes))
        else:
            devices.append(Device(model, nets, int(round(device.parameter("Nx"))), outline))
    devices += mos_units(fingers, lvs.internal_layout().dbu)

    written = _device_lines(netlist)
    if written != counted:
        raise ExtractError(f"the deck's {netlist.name} holds {written} devices, "
                           f"its lvsdb {counted}")
    return devices


def mos_units(fingers: list, dbu: float) -> list:
    """Units of fingers whose diffusions overlap, each a Device with w, l and ng."""
    groups = []                 # [diffusion Region, fingers]
    for finger in fingers:
        diffusion = db.Region()
        for terminal in MOS_DIFFUSIONS:
            diffusion += finger.shapes[terminal]
        joined = [group for group in groups
                  if group[1][0].model == finger.model and not (group[0] & diffusion).is_empty()]
        merged = [diffusion, [finger]]
        for group in joined:
            merged[0] += group[0]
            merged[1] += group[1]
            groups.remove(group)
        groups.append(merged)

    units = []
    for _, members in groups:
        members.sort(key=lambda finger: (finger.outline.center().x, finger.outline.center().y))
        first = members[0]
        outline = db.Box()
        for finger in members:
            outline += finger.outline
        where = _where(outline, dbu)
        lengths = sorted({round(finger.sizes["L"] / tech.grid()) for finger in members})
        if len(lengths) > 1:
            raise ExtractError(f"the {first.model} unit at {where} has fingers of "
                               f"{len(lengths)} lengths")
        for terminal in ("G", "B"):
            names = sorted({finger.nets[terminal] for finger in members})
            if len(names) > 1:
                raise ExtractError(f"the {first.model} unit at {where} has its {terminal} "
                                   f"fingers on nets {' and '.join(names)}")

        # Both diffusions of every finger carry the unit's two nets, which the
        # deck names S and D in either order.
        pair = {first.nets[terminal] for terminal in MOS_DIFFUSIONS}
        for finger in members:
            if {finger.nets[terminal] for terminal in MOS_DIFFUSIONS} != pair:
                raise ExtractError(f"the {first.model} unit at {where} has a finger on "
                                   f"{' and '.join(sorted(pair))} and one on "
                                   f"{finger.nets['S']} and {finger.nets['D']}")
        diffusions = defaultdict(db.Region)
        for finger in members:
            for terminal in MOS_DIFFUSIONS:
                diffusions[finger.nets[terminal]] += finger.shapes[terminal]
        shapes = {terminal: diffusions[first.nets[terminal]].merged()
                  for terminal in MOS_DIFFUSIONS}
        for terminal in ("G", "B"):
            if terminal in first.shapes:
                shapes[terminal] = db.Region()
                for finger in members:
                    shapes[terminal] += finger.shapes[terminal]
                shapes[terminal].merge()

        sizes = {"w": sum(finger.sizes["W"] for finger in members),
                 "l": first.sizes["L"], "ng": len(members)}
        nets = {terminal: first.nets[terminal] for terminal in TERMINALS[first.model.lower()]}
        units.append(Device(first.model, nets, 1, outline, sizes=sizes, shapes=shapes))
    return units


def stripe_lengths(layout: db.Layout, top: db.Cell, devices: list) -> None:
    """Set the l of each bent resistor to its stripe length, from its body's area."""
    bent = [device for device in devices if device.resistor and device.sizes["b"] > 0]
    dbu = layout.dbu
    bodies = {}
    for device in bent:
        model = device.model.lower()
        if model not in bodies:
            layers = {name: drawn(layout, top, name).merged() for name in RESISTOR_BODIES[model]}
            bodies[model] = resistor_body(layers, model)
        where = _where(device.outline, dbu)

        # The deck's port shapes lie just outside the body, so each is grown
        # by one database unit to touch it.
        found = bodies[model]
        for terminal in RESISTOR_ENDS[model]:
            found = found.interacting(device.shapes[terminal].sized(1))
        if found.count() != 1:
            raise ExtractError(f"the bent {device.model} at {where} has {found.count()} "
                               "bodies between its ends")
        width, bends, space = (device.sizes[name] for name in ("w", "b", "ps"))
        if width <= 0:
            raise ExtractError(f"the deck gives the bent {device.model} at {where} "
                               "no single width")
        area = found.area() * dbu * dbu
        length = (area / width - bends * (2 * width + space)) / (bends + 1)
        if length <= 0:
            raise ExtractError(f"the bent {device.model} at {where} has {area:.4g} um2 "
                               f"of body for w={width:g}u b={bends} ps={space:g}u")
        device.sizes["l"] = length


def resistor_body(layers: dict, model: str) -> db.Region:
    """The overlap of the merged body layers of one resistor class."""
    first, *others = RESISTOR_BODIES[model]
    body = layers[first]
    for name in others:
        body = body & layers[name]
    return body


def _device_lines(netlist: Path) -> int:
    if not netlist.is_file():
        raise ExtractError(f"the kit's LVS deck wrote no {netlist.name}")
    lines = (text.strip() for text in netlist.read_text().splitlines())
    return sum(1 for text in lines if text and not text.startswith(("*", ".", "+")))


# --------------------------------------------------------------------------
# Metal nets
# --------------------------------------------------------------------------

@dataclass
class Port:
    group: int                  # index into Net.groups
    layer: int                  # layout layer index
    polygons: list              # convex db.Polygon, none for a point port
    point: db.Point


@dataclass
class Net:
    name: str
    shapes: dict                # layer index -> merged db.Region
    groups: list = field(default_factory=list)      # node name of each port group
    ports: list = field(default_factory=list)

    def main_node(self) -> str:
        return self.name if self.name in self.groups else self.groups[0]


class Metal:
    """Connectivity of Metal1 to TopMetal2 in the flattened cell."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.metals = {name: layer_index(layout, name) for name in tech.METALS}
        self.cuts = {name: layer_index(layout, name) for name in tech.VIAS}
        self.regions = {index: self.l2n.make_layer(index, name) for name, index
                        in list(self.metals.items()) + list(self.cuts.items())}

        # The kit deck takes the top metals under an inductor marker out of the
        # nets, because the windings are the device; the same is done here.
        marker_index = layer_index(layout, MARKER)
        self.markers = db.Region(top.begin_shapes_rec(marker_index)).merged()
        if not self.markers.is_empty():
            marker = self.l2n.make_layer(marker_index, MARKER)
            for name in ("TopMetal1", "TopMetal2"):
                index = self.metals[name]
                cleared = self.regions[index] - marker
                self.l2n.register(cleared, f"{name}_outside")
                self.regions[index] = cleared

        # Connectivity and labels
        for name, index in self.metals.items():
            self.l2n.connect(self.regions[index])
            for kind in ("text", "pin"):
                texts = self.l2n.make_text_layer(layer_index(layout, f"{name}.{kind}"),
                                                 f"{name}.{kind}")
                self.l2n.connect(self.regions[index], texts)
        for lower, cut, upper in zip(tech.METALS, tech.VIAS, tech.METALS[1:]):
            self.l2n.connect(self.regions[self.cuts[cut]], self.regions[self.metals[lower]])
            self.l2n.connect(self.regions[self.cuts[cut]], self.regions[self.metals[upper]])
        self.l2n.extract_netlist()

        # Every net's metal, for shielding
        self.flat = {index: db.Region(top.begin_shapes_rec(index)).merged()
                     for index in self.metals.values()}
        for name in ("TopMetal1", "TopMetal2"):
            self.flat[self.metals[name]] -= self.markers
        self.mim = db.Region(top.begin_shapes_rec(layer_index(layout, "MIM"))).merged()

    def net_at(self, metal: str, point: db.Point):
        return self.l2n.probe_net(self.regions[self.metals[metal]], point)

    def shapes(self, net) -> dict:
        found = {}
        for index, region in self.regions.items():
            shapes = self.l2n.shapes_of_net(net, region, True)
            if not shapes.is_empty():
                found[index] = shapes.merged()
        return found

    def labels(self) -> list:
        """(text, metal, point, pin polygon or None) of every label on metal."""
        found = []
        for metal in self.metals:
            pins = db.Region(self.top.begin_shapes_rec(layer_index(self.layout, f"{metal}.pin")))
            for kind in ("text", "pin"):
                shapes = self.top.begin_shapes_rec(layer_index(self.layout, f"{metal}.{kind}"))
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_text():
                        text = shape.text.transformed(shapes.trans())
                        point = text.position()
                        pin = next((polygon for polygon in pins.each()
                                    if polygon.inside(point)), None)
                        found.append((text.string, metal, point, pin))
                    shapes.next()
        return found


def contact_areas(layout: db.Layout, top: db.Cell, device: Device) -> dict:
    """Terminal -> Region of its contact cuts inside the device outline."""
    outline = db.Region(device.outline)
    block = db.Region(top.begin_shapes_rec(layer_index(layout, BASE_BLOCK))) & outline
    found = {}
    for terminal, (cut, relation) in CONTACTS[device.model.lower()].items():
        cuts = db.Region(top.begin_shapes_rec(layer_index(layout, cut))).inside(outline)
        if relation == "over":
            cuts = cuts.overlapping(block)
        elif relation == "off":
            cuts = cuts.not_overlapping(block)
        if cuts.is_empty():
            raise ExtractError(f"a {device.model} at {_where(device.outline, layout.dbu)} "
                               f"has no {cut} for its {terminal} terminal")
        found[terminal] = cuts
    return found


def drawn(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    return db.Region(top.begin_shapes_rec(layer_index(layout, name)))


def mos_contacts(layout: db.Layout, top: db.Cell, device: Device, layers: dict) -> dict:
    """Terminal -> Region of the Cont cuts of a MOS unit's D, G and S.

    `layers` holds the merged Cont, Activ and GatPoly of the cell.
    """
    where = _where(device.outline, layout.dbu)
    cuts, activ, poly = layers["Cont"], layers["Activ"], layers["GatPoly"]
    found = {}

    # Source and drain, on Activ beside the gate
    beside = cuts.inside(activ.interacting(device.shapes["S"])).not_interacting(poly)
    for terminal in MOS_DIFFUSIONS:
        found[terminal] = beside.interacting(device.shapes[terminal])
        if found[terminal].is_empty():
            raise ExtractError(f"a {device.model} at {where} has no Cont on the "
                               f"diffusion of its {terminal} terminal")

    # Gate, along every finger's poly to its Cont off Activ
    leads = poly.interacting(device.shapes["G"])
    found["G"] = db.Region()
    for lead in leads.each():
        landed = cuts.interacting(db.Region(lead)).not_interacting(activ)
        if landed.is_empty():
            raise ExtractError(f"the gate poly of a {device.model} at {where} reaches "
                               "no Cont")
        found["G"] += landed
    return found


def resistor_contacts(layout: db.Layout, device: Device, layers: dict) -> dict:
    """End -> Region of the Cont cuts on the GatPoly head of that end's port.

    `layers` holds the merged Cont and GatPoly of the cell and the layers of
    the resistor's body.
    """
    model = device.model.lower()
    body = resistor_body(layers, model)
    heads = layers["GatPoly"] - body
    cuts = layers["Cont"].not_interacting(body)
    found = {}
    for terminal in RESISTOR_ENDS[model]:
        found[terminal] = cuts.interacting(heads.interacting(device.shapes[terminal]))
        if found[terminal].is_empty():
            raise ExtractError(f"a {device.model} at {_where(device.outline, layout.dbu)} "
                               f"has no Cont on the head of its {terminal} terminal")
    return found


def mim_contacts(metal: Metal, device: Device, layers: dict) -> dict:
    """Plate -> (metal, Region): the TopMetal1 over the MIM that carries its
    Vmim cuts for the top, the Metal5 under the MIM for the bottom.

    `layers` holds the merged Vmim of the cell.
    """
    where = _where(device.outline, metal.dbu)
    top, bottom = device.shapes["mim_top"], device.shapes["mim_btm"]
    cuts = layers[MIM_VIA].interacting(top)
    if cuts.is_empty():
        raise ExtractError(f"a {device.model} at {where} has no {MIM_VIA} for its "
                           "mim_top terminal")
    found = {"mim_top": (MIM_COVER, (metal.flat[metal.metals[MIM_COVER]] & top)
                         .interacting(cuts)),
             "mim_btm": ("Metal5", metal.flat[metal.metals["Metal5"]] & bottom)}
    for terminal, (name, plate) in found.items():
        if plate.is_empty():
            raise ExtractError(f"a {device.model} at {where} has no {name} on its "
                               f"{terminal} plate")
    return found


def lead_contacts(metal: Metal, device: Device) -> dict:
    """Terminal -> (metal, Region) where the lead meets each port shape.

    The port shapes lie inside the marker, so each is grown by one grid step
    to reach the lead metal outside it.
    """
    grow = int(round(tech.grid() / metal.dbu))
    found = {}
    for terminal, shape in device.shapes.items():
        reach = shape.sized(grow)
        for name in ("TopMetal1", "TopMetal2"):
            lead = reach & metal.flat[metal.metals[name]]
            if not lead.is_empty():
                found[terminal] = (name, lead)
                break
        else:
            raise ExtractError(f"{terminal} of a {device.model} at "
                               f"{_where(device.outline, metal.dbu)} meets no lead "
                               "outside the marker")
    return found


def _inside(polygon: db.Polygon) -> db.Point:
    """A point inside the polygon, its box centre where that is inside."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return polygon.decompose_trapezoids()[0].bbox().center()


def _convex(region: db.Region) -> list:
    pieces = []
    for polygon in region.each_merged():
        pieces.extend(polygon.decompose_convex())
    return pieces


def collect_nets(metal: Metal, devices: list, schematic: Schematic) -> dict:
    """Metal nets that carry a label or a device terminal, with their ports."""
    layout, top, metal1 = metal.layout, metal.top, metal.metals["Metal1"]
    nets = {}                   # cluster id -> Net
    deck_names = defaultdict(set)
    groups = {}                 # (cluster id, layer, cuts) -> port group
    needed = set()
    for device in devices:
        if device.mos:
            needed |= {"Cont", "Activ", "GatPoly"}
        elif device.resistor:
            needed |= {"Cont", "GatPoly", *RESISTOR_BODIES[device.model.lower()]}
        elif device.model.lower() == "cap_cmim":
            needed.add(MIM_VIA)
    layers = {name: drawn(layout, top, name).merged() for name in sorted(needed)}

    def net_for(found) -> Net:
        if found.cluster_id not in nets:
            nets[found.cluster_id] = Net("", metal.shapes(found))
        return nets[found.cluster_id]

    # Labels
    for text, layer_name, point, pin in metal.labels():
        found = metal.net_at(layer_name, point)
        if found is None:
            raise ExtractError(f"label {text} at {point.x * metal.dbu:.3f}, "
                               f"{point.y * metal.dbu:.3f} um lies off {layer_name}")
        net = net_for(found)
        index = metal.metals[layer_name]
        polygons = _convex(db.Region(pin) & net.shapes[index]) if pin is not None else []
        net.groups.append(text)
        net.ports.append(Port(len(net.groups) - 1, index, polygons, point))

    # Device terminals
    for device in devices:
        where = _where(device.outline, layout.dbu)
        if device.inductor:
            contacts = lead_contacts(metal, device)
        elif device.mos:
            contacts = {terminal: ("Metal1", cuts) for terminal, cuts
                        in mos_contacts(layout, top, device, layers).items()}
        elif device.resistor:
            contacts = {terminal: ("Metal1", cuts) for terminal, cuts
                        in resistor_contacts(layout, device, layers).items()}
        elif device.model.lower() == "cap_cmim":
            contacts = mim_contacts(metal, device, layers)
        else:
            contacts = {terminal: ("Metal1", cuts)
                        for terminal, cuts in contact_areas(layout, top, device).items()}
        for terminal, (layer_name, cuts) in contacts.items():
            index = metal.metals[layer_name]
            owners = set()
            for polygon in cuts.each_merged():
                found = metal.net_at(layer_name, _inside(polygon))
                if found is None:
                    raise ExtractError(f"{terminal} of a {device.model} at {where} "
                                       f"has no {layer_name}")
                net_for(found)
                owners.add(found.cluster_id)
            if len(owners) != 1:
                raise ExtractError(f"{terminal} of a {device.model} at {where} lands on "
                                   f"{len(owners)} separate metal nets")
            key = owners.pop()
            net = nets[key]
            deck_names[key].add(device.nets[terminal])

            # Terminals on the same cuts, such as a dummy's drain and source or
            # two units on one gate poly, share one port group.
            signature = (key, index, tuple(sorted(str(polygon) for polygon
                                                  in cuts.each_merged())))
            if signature not in groups:
                net.groups.append(None)
                groups[signature] = len(net.groups) - 1
                for polygon in _convex(cuts & net.shapes[index]):
                    net.ports.append(Port(groups[signature], index, [polygon],
                                          polygon.bbox().center()))
            device.nodes[terminal] = (key, groups[signature])

    # Net names, labels first
    for key, net in nets.items():
        labels = [text for text in net.groups if text is not None]
        deck = deck_names.get(key, set())
        if len(deck) > 1:
            raise ExtractError(f"one metal net reaches terminals of the deck's nets "
                               f"{' and '.join(sorted(deck))}")
        named = [name for name in deck if not name.startswith("$")]
        if labels:
            in_order = [port for port in schematic.ports if port in labels]
            net.name = in_order[0] if in_order else sorted(labels)[0]
            if named and named[0] not in labels:
                raise ExtractError(f"the metal net labelled {net.name} reaches terminals "
                                   f"of the deck's net {named[0]}")
        elif named:
            net.name = named[0]
        else:
            net.name = f"net{key}"

    # One name on two metal nets means a join below Metal1.
    seen = set()
    for net in nets.values():
        if net.name in seen:
            raise ExtractError(f"net {net.name} is joined only below Metal1, "
                               "which the extractor does not model")
        seen.add(net.name)
    return nets


def tap_nets(metal: Metal, devices: list, nets: dict) -> list:
    """Names of the nets whose Metal1 lands on a substrate tap."""
    layout, top = metal.layout, metal.top
    taps = None
    for name in TAP_LAYERS:
        region = db.Region(top.begin_shapes_rec(layer_index(layout, name)))
        taps = region if taps is None else taps & region
    taps -= db.Region(top.begin_shapes_rec(layer_index(layout, TAP_EXCLUDED)))
    for device in devices:
        taps -= db.Region(device.outline)
    found = set()
    for polygon in taps.each_merged():
        net = metal.net_at("Metal1", polygon.bbox().center())
        if net is not None and net.cluster_id in nets:
            found.add(nets[net.cluster_id].name)
    return sorted(found)


def check_wells(metal: Metal, devices: list, nets: dict) -> None:
    """Every NWell body reaches the metal of its deck net through a well tap."""
    wanted = [device for device in devices if device.model.lower() in WELL_TERMINALS]
    if not wanted:
        return
    layout, top = metal.layout, metal.top
    wells = drawn(layout, top, "NWell").merged()
    taps = drawn(layout, top, "Activ") & wells
    for name in WELL_TAP_EXCLUDED:
        taps -= drawn(layout, top, name)
    cuts = drawn(layout, top, "Cont").inside(taps)

    for device in wanted:
        terminal = WELL_TERMINALS[device.model.lower()]
        name = terminal_net(device, terminal, nets)
        reached = set()
        for polygon in cuts.inside(wells.interacting(device.shapes[terminal])).each():
            found = metal.net_at("Metal1", polygon.bbox().center())
            if found is not None and found.cluster_id in nets:
                reached.add(nets[found.cluster_id].name)
        if name not in reached:
            raise ExtractError(f"the NWell of a {device.model} at "
                               f"{_where(device.outline, metal.dbu)} reaches its net {name} "
                               "through no ntap Cont")


# --------------------------------------------------------------------------
# Inductor windings
# --------------------------------------------------------------------------

def trace_inductors(layout: db.Layout, top: db.Cell, devices: list) -> dict:
    """id(device) -> (its lumped model, deck terminal -> port name)."""
    wanted = [device for device in devices if device.inductor]
    if not wanted:
        return {}
    try:
        traced = windings.trace(layout, top)
    except (windings.WindingError, GdsError) as error:
        raise ExtractError(f"windings: {_first_line(error)}") from None

    dbu = layout.dbu
    found = {}
    for device in wanted:
        where = _where(device.outline, dbu)
        outline = device.outline.to_dtype(dbu)
        owners = [item for item in traced
                  if all(item.marker.bbox().enlarged(tech.grid(), tech.grid()).contains(corner)
                         for corner in (outline.p1, outline.p2))]
        if len(owners) != 1:
            raise ExtractError(f"the {device.model} at {where} lies in "
                               f"{len(owners)} traced markers")
        item = owners[0]
        if device.schematic_model != item.kind:
            raise ExtractError(f"the deck finds a {device.schematic_model} at {where}, "
                               f"the marker's label says {item.kind}")

        # Each deck terminal is the port whose centre lies in its shape.
        ports = {}
        for terminal, shape in device.shapes.items():
            box = shape.bbox().to_dtype(dbu).enlarged(tech.grid(), tech.grid())
            inside = [name for name, (x, y) in item.ports.items()
                      if box.contains(db.DPoint(x, y))]
            if len(inside) != 1:
                raise ExtractError(f"terminal {terminal} of the {device.model} at {where} "
                                   f"holds {len(inside)} traced ports")
            ports[terminal] = inside[0]
        try:
            model = lumped.lump(item.kind, item.windings)
        except ValueError as error:
            raise ExtractError(f"the {device.model} at {where}: {_first_line(error)}") from None
        found[id(device)] = (model, ports)
    return found


# --------------------------------------------------------------------------
# Device names
# --------------------------------------------------------------------------

def name_devices(devices: list, nets: dict, schematic: Schematic, dbu: float) -> None:
    """Give each device the name of a schematic call on the same nets.

    Calls on the same nets take their names in layout order, rows bottom up
    and each row left to right, which is the order the generators number in.
    A MOS call matches a unit on the same nets with its drain and source in
    either order, as does a resistor call with its two ends, and the unit
    takes the call's order. The sizes of MOS, resistor and cap_cmim units must
    agree.
    """
    wanted = defaultdict(list)
    for call in schematic.calls:
        model = call.model.lower()
        if model in MOS or model in PASSIVES:
            if len(call.nets) != len(TERMINALS[model]):
                raise ExtractError(f"schematic call {call.name} has {len(call.nets)} nets, "
                                   f"a {model} {len(TERMINALS[model])}")
            key = (model, _match_key(model, dict(zip(TERMINALS[model], call.nets))), 0)
            wanted[key].append((call_sizes(call), call))
            continue
        text = call.parameters.get("Nx", call.parameters.get("nx", "1"))
        try:
            nx = int(float(text))
        except ValueError:
            raise ExtractError(f"schematic call {call.name} has Nx={text}") from None
        wanted[(model, tuple(call.nets), nx)].append((None, call))

    found = defaultdict(list)
    for device in devices:
        names = {terminal: terminal_net(device, terminal, nets)
                 for terminal in TERMINALS[device.model.lower()]}
        if device.mos or device.passive:
            key = (device.schematic_model, _match_key(device.schematic_model, names), 0)
        else:
            key = (device.schematic_model, tuple(names.values()), device.nx)
        found[key].append(device)

    for key in sorted(set(wanted) | set(found)):
        model, names, nx = key
        have, want = found.get(key, []), wanted.get(key, [])
        if len(have) != len(want) and model in MOS:
            raise ExtractError(f"the layout holds {len(have)} {model} with gate {names[0]} "
                               f"and body {names[1]} on {names[2]} and {names[3]}, "
                               f"the schematic {len(want)}")
        if len(have) != len(want) and model in PASSIVES:
            raise ExtractError(f"the layout holds {len(have)} {model} on "
                               f"{' '.join(names)}, the schematic {len(want)}")
        if len(have) != len(want):
            raise ExtractError(f"the layout holds {len(have)} {model} Nx={nx} on "
                               f"{' '.join(names)}, the schematic {len(want)}")
        if model in MOS or model in PASSIVES:
            have.sort(key=lambda device: (_size_key(device.sizes),
                                          device.outline.center().y, device.outline.center().x))
            want.sort(key=lambda item: _size_key(item[0]))
        else:
            have.sort(key=lambda device: (device.outline.center().y, device.outline.center().x))
        for device, (sizes, call) in zip(have, want):
            device.name = call.name
            if device.mos or device.passive:
                _match_sizes(device, sizes, call, dbu)
                _orient(device, call, nets)


def _match_key(model: str, names: dict) -> tuple:
    """Nets by terminal in the call's order, the alike terminals last and sorted."""
    alike = ALIKE.get(model, ())
    return (tuple(names[terminal] for terminal in TERMINALS[model] if terminal not in alike)
            + tuple(sorted(names[terminal] for terminal in alike)))


def call_sizes(call: Call) -> dict:
    """w and l in um of a MOS, resistor or cap_cmim call, its ng or b, and the
    ps in um of a bent resistor."""
    parameters = {key.lower(): value for key, value in call.parameters.items()}
    sizes = {}
    for name in ("w", "l"):
        if name not in parameters:
            raise ExtractError(f"schematic call {call.name} gives no {name}")
        try:
            sizes[name] = model_match.number(parameters[name]) * 1e6
        except ValueError:
            raise ExtractError(f"schematic call {call.name} has "
                               f"{name}={parameters[name]}") from None
    counted, least = COUNTS.get(call.model.lower(), (None, 0))
    written = ""
    if counted:
        text = parameters.get(counted, str(least))
        try:
            sizes[counted] = int(text)
        except ValueError:
            raise ExtractError(f"schematic call {call.name} has {counted}={text}") from None
        written = f" {counted}={text}"

    # Bend spacing, which the models read only when b is above 0
    space = BEND_SPACE
    if call.model.lower() in RESISTOR_ENDS and "ps" in parameters:
        try:
            space = model_match.number(parameters["ps"]) * 1e6
        except ValueError:
            raise ExtractError(f"schematic call {call.name} has ps={parameters['ps']}") from None
        written += f" ps={parameters['ps']}"
    if (counted and sizes[counted] < least) or sizes["w"] <= 0 or sizes["l"] <= 0 \
            or space <= 0:
        raise ExtractError(f"schematic call {call.name} has w={parameters['w']} "
                           f"l={parameters['l']}{written}")
    if call.model.lower() in RESISTOR_ENDS and sizes["b"] > 0:
        sizes["ps"] = space
    return sizes


def _size_key(sizes: dict) -> tuple:
    step = tech.grid()
    counts = tuple(sizes[name] for name in sorted(sizes) if name not in SPANS)
    space = (round(sizes["ps"] / step),) if "ps" in sizes else ()
    return (round(sizes["w"] / step), round(sizes["l"] / step)) + counts + space


def _lengths(sizes: dict, names=("w", "l")) -> tuple:
    step = tech.grid()
    return tuple(round(sizes[name] / step) * step for name in names)


def mos_settings(sizes: dict) -> str:
    """w, l and ng as the generators write them, in um with a u suffix."""
    width, length = _lengths(sizes)
    return f"w={width:.6g}u l={length:.6g}u ng={sizes['ng']}"


def passive_settings(sizes: dict) -> str:
    """w and l as mos_settings writes them, and a resistor's b and ps where b
    is not 0."""
    width, length = _lengths(sizes)
    text = f"w={width:.6g}u l={length:.6g}u"
    if sizes.get("b"):
        text += f" b={sizes['b']}"
    if "ps" in sizes:
        text += f" ps={_lengths(sizes, ('ps',))[0]:.6g}u"
    return text


def _match_sizes(device: Device, sizes: dict, call: Call, dbu: float) -> None:
    # Drawn sizes sit on the grid, so half a step separates rounding from a
    # real difference.
    step = tech.grid()
    spans = [name for name in SPANS if name in sizes or name in device.sizes]
    counts = [name for name in sizes if name not in SPANS]
    same = (all(name in sizes and name in device.sizes
                and abs(device.sizes[name] - sizes[name]) < step / 2 for name in spans)
            and all(device.sizes.get(name) == sizes[name] for name in counts))
    if not same:
        written = mos_settings if device.mos else passive_settings
        raise ExtractError(f"{call.name} is a {device.schematic_model} {written(sizes)} "
                           f"in the schematic, the layout's unit at "
                           f"{_where(device.outline, dbu)} on its nets has "
                           f"{written(device.sizes)}")


def _orient(device: Device, call: Call, nets: dict) -> None:
    """Swap the unit's alike terminals where the call names them the other way."""
    model = device.schematic_model
    if model not in ALIKE:
        return
    first, second = ALIKE[model]
    if terminal_net(device, first, nets) == call.nets[TERMINALS[model].index(first)]:
        return
    for table in (device.nets, device.nodes, device.shapes):
        table[first], table[second] = table[second], table[first]


def terminal_net(device: Device, terminal: str, nets: dict) -> str:
    if terminal in device.nodes:
        return nets[device.nodes[terminal][0]].name
    name = device.nets[terminal]
    if not any(net.name == name for net in nets.values()):
        raise ExtractError(f"the deck's net {name} reaches no metal")
    return name


# --------------------------------------------------------------------------
# Resistance
# --------------------------------------------------------------------------

@dataclass
class Network:
    resistors: dict             # (node, node) -> ohm
    anchors: list               # (node, x um, y um) where capacitance may attach


def resistance_technology(metal: Metal) -> pex.RExtractorTech:
    stack = tech.stack()
    technology = pex.RExtractorTech()
    for name, index in metal.metals.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = index
        conductor.resistance = stack.conductors[name].sheet_resistance
        technology.add_conductor(conductor)
    for lower, cut, upper in zip(tech.METALS, tech.VIAS, tech.METALS[1:]):
        if cut not in stack.cuts:
            raise ExtractError(f"the ITF gives no resistance for {cut}")
        via = pex.RExtractorTechVia()
        via.cut_layer = metal.cuts[cut]
        via.bottom_conductor = metal.metals[lower]
        via.top_conductor = metal.metals[upper]
        # klayout.pex takes ohm um2 and divides by the drawn cut area.
        via.resistance = stack.cuts[cut].resistance * stack.cuts[cut].area
        technology.add_via(via)
    return technology


def resist(metal: Metal, technology: pex.RExtractorTech, net: Net) -> Network:
    """The R network of one net between its port groups, with named nodes."""
    names = list(net.groups)
    counter = 0
    for index, name in enumerate(names):
        if name is None:
            counter += 1
            names[index] = f"{net.name}_{counter}"
    net.groups = names
    anchors = [(names[port.group], port.point.x * metal.dbu, port.point.y * metal.dbu)
               for port in net.ports]

    # Ports by layer
    polygon_ports, vertex_ports, owners = defaultdict(list), defaultdict(list), {}
    for port in net.ports:
        if port.polygons:
            for polygon in port.polygons:
                owners[("polygon", port.layer, len(polygon_ports[port.layer]))] = port.group
                polygon_ports[port.layer].append(polygon)
        else:
            owners[("vertex", port.layer, len(vertex_ports[port.layer]))] = port.group
            vertex_ports[port.layer].append(port.point)
    if len(set(owners.values())) < 2:
        return Network({}, anchors)

    try:
        network = pex.RNetExtractor(metal.dbu).extract(technology, dict(net.shapes),
                                                       dict(vertex_ports), dict(polygon_ports))
    except RuntimeError as error:
        raise ExtractError(f"klayout.pex failed on net {net.name}: {_first_line(error)}") from None

    # Node names
    node_names = {}
    for node in network.each_node():
        kind = node.type()
        if kind == pex.RNodeType.PolygonPort:
            name = names[owners[("polygon", node.layer(), node.port_index())]]
        elif kind == pex.RNodeType.VertexPort:
            name = names[owners[("vertex", node.layer(), node.port_index())]]
        else:
            counter += 1
            name = f"{net.name}_{counter}"
        node_names[node.object_id()] = name
        centre = node.location().center()
        anchors.append((name, centre.x, centre.y))

    # Join elements by node name. The cuts of one terminal form one node, so the
    # metal between them drops out.
    conductances = defaultdict(float)
    for element in network.each_element():
        start = node_names[element.a().object_id()]
        end = node_names[element.b().object_id()]
        if start != end:
            conductances[tuple(sorted((start, end)))] += 1.0 / max(element.resistance(),
                                                                   RESISTANCE_FLOOR)
    reached = {name for pair in conductances for name in pair}
    lost = sorted(set(names) - reached)
    if lost:
        raise ExtractError(f"net {net.name}: ports {' '.join(lost)} are not reached by its metal")
    return Network({pair: 1.0 / value for pair, value in conductances.items()}, anchors)


# --------------------------------------------------------------------------
# Capacitance
# --------------------------------------------------------------------------

class Capacitors:
    """Capacitors between named nodes, each at the nearest node of its nets."""

    def __init__(self, anchors: dict, substrate: str, substrate_net: str):
        self.anchors = anchors
        self.substrate = substrate
        self.substrate_net = substrate_net
        self.farads = defaultdict(float)

    def nearest(self, net: str, x: float, y: float) -> str:
        return min(self.anchors[net],
                   key=lambda anchor: (anchor[1] - x) ** 2 + (anchor[2] - y) ** 2)[0]

    def add(self, first: str, second, x: float, y: float, farads: float) -> None:
        """A capacitor from net `first` to net `second`, or to the substrate for None."""
        # The substrate net's own metal sits at the substrate's potential.
        if second is None and first == self.substrate_net:
            return
        start = self.nearest(first, x, y)
        end = self.substrate if second is None else self.nearest(second, x, y)
        if start != end and farads > 0:
            self.farads[tuple(sorted((start, end)))] += farads


def capacitances(metal: Metal, nets: dict, capacitors: Capacitors) -> None:
    stack = tech.stack()
    dielectric = DielectricStack()
    dbu = metal.dbu
    order = list(metal.metals.items())
    kept = list(nets.values())

    # Plate and fringe to the substrate
    below = db.Region()
    for name, index in order:
        conductor = stack.conductors[name]
        gap = dielectric.gap(0.0, conductor.height)
        plate = EPSILON_0 / gap
        fringe = EPSILON_0 * conductor.height / gap * FRINGE_FACTOR \
            * (conductor.thickness / conductor.height) ** FRINGE_POWER
        for net in kept:
            for polygon in net.shapes.get(index, db.Region()).each():
                piece = db.Region(polygon)
                area = (piece - below).area() * dbu * dbu
                length = piece.edges().outside_part(below).length() * dbu
                centre = polygon.bbox().center()
                capacitors.add(net.name, None, centre.x * dbu, centre.y * dbu,
                               plate * area + fringe * length)
        below = (below + metal.flat[index]).merged()

    # Sidewall coupling on one layer
    for name, index in order:
        conductor = stack.conductors[name]
        reach = int(round(COUPLING_SPACINGS * tech.rule(SPACING_RULES[name]) / dbu)) + 1
        permittivity = dielectric.permittivity_at(conductor.height + conductor.thickness / 2)
        present = [net for net in kept if index in net.shapes]
        for position, first in enumerate(present):
            for second in present[position + 1:]:
                pairs = first.shapes[index].separation_check(
                    second.shapes[index], reach, False, db.Metrics.Projection)
                for pair in pairs.each():
                    distance = pair.distance() * dbu
                    if distance <= 0:
                        continue
                    length = (pair.first.length() + pair.second.length()) / 2 * dbu
                    centre = pair.bbox().center()
                    capacitors.add(first.name, second.name, centre.x * dbu, centre.y * dbu,
                                   EPSILON_0 * permittivity * conductor.thickness
                                   * length / distance)

    # Overlap between layers, shielded by any metal between them. A MIM plate
    # lies just under TopMetal1, and the device model holds what it couples.
    for level, (low_name, low_index) in enumerate(order):
        low = stack.conductors[low_name]
        between = db.Region()
        for high_name, high_index in order[level + 1:]:
            if high_name == MIM_COVER:
                between = (between + metal.mim).merged()
            high = stack.conductors[high_name]
            per_area = EPSILON_0 / dielectric.gap(low.height + low.thickness, high.height)
            for upper in kept:
                if high_index not in upper.shapes:
                    continue
                exposed = upper.shapes[high_index] - between
                for lower in kept:
                    if lower is upper or low_index not in lower.shapes:
                        continue
                    for polygon in (exposed & lower.shapes[low_index]).each():
                        centre = polygon.bbox().center()
                        capacitors.add(upper.name, lower.name, centre.x * dbu, centre.y * dbu,
                                       per_area * polygon.area() * dbu * dbu)
            between = (between + metal.flat[high_index]).merged()


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

@dataclass
class Result:
    text: str
    farads: float
    resistors: int
    devices: int


def extract(cell: str, gds: Path, schematic_path: Path, work: Path) -> Result:
    """The netlist text. Nothing is written outside the work folder."""
    schematic = read_schematic(schematic_path, cell)
    layout, top = read_layout(gds, cell)
    database, deck_netlist = run_deck(gds, schematic_path, cell, work)
    devices = read_devices(database, deck_netlist, cell)
    stripe_lengths(layout, top, devices)

    # Nets and device names
    metal = Metal(layout, top)
    nets = collect_nets(metal, devices, schematic)
    missing = [port for port in schematic.ports
               if not any(port in net.groups for net in nets.values())]
    if missing:
        raise ExtractError(f"ports {' '.join(missing)} have no label on metal")
    name_devices(devices, nets, schematic, layout.dbu)
    check_wells(metal, devices, nets)

    # Resistance
    technology = resistance_technology(metal)
    resistors, anchors = {}, {}
    for net in sorted(nets.values(), key=lambda net: net.name):
        network = resist(metal, technology, net)
        resistors.update(network.resistors)
        anchors[net.name] = network.anchors

    # Device lines
    by_name = {net.name: net for net in nets.values()}
    order = {call.name: index for index, call in enumerate(schematic.calls)}
    traced = trace_inductors(layout, top, devices)
    lines, substrates, windings_c = [], set(), []
    for device in sorted(devices, key=lambda device: order[device.name]):
        nodes = {}
        for terminal in TERMINALS[device.model.lower()]:
            if terminal in device.nodes:
                key, group = device.nodes[terminal]
                nodes[terminal] = nets[key].groups[group]
                continue
            node = by_name[terminal_net(device, terminal, nets)].main_node()
            nodes[terminal] = node
            if SUBSTRATE_TERMINALS.get(device.model.lower()) == terminal:
                substrates.add(node)
        listed = " ".join(nodes.values())
        if device.mos:
            lines.append(f"{device.name} {listed} {device.schematic_model} "
                         f"{mos_settings(device.sizes)}")
            continue
        if device.passive:
            lines.append(f"{device.name} {listed} {device.schematic_model} "
                         f"{passive_settings(device.sizes)}")
            continue
        if not device.inductor:
            lines.append(f"{device.name} {listed} {device.model} Nx={device.nx}")
            continue
        model, ports = traced[id(device)]
        settings = [f"{name}={lumped.spice_number(device.sizes[name] * 1e-6)}"
                    for name in ("w", "s", "d")]
        settings.append(f"nr_r={int(round(device.sizes['nr_r']))}")
        settings += [f"{name}={lumped.spice_number(value)}"
                     for name, value in model.parameters.items()]
        lines.append(f"{device.name} {listed} {device.schematic_model} {' '.join(settings)}")
        port_nodes = {port: nodes[terminal] for terminal, port in ports.items()}
        windings_c.append((model, port_nodes))
    if len(substrates) > 1:
        raise ExtractError(f"devices sit on substrates {' '.join(sorted(substrates))}")

    # Substrate node, from the devices, else a tapped net, else ground
    taps = tap_nets(metal, devices, nets)
    if substrates:
        substrate = substrates.pop()
    elif taps:
        substrate = by_name[taps[0]].main_node()
    else:
        substrate = "0"
    substrate_net = next((net.name for net in nets.values() if substrate in net.groups), None)

    # Capacitance, wires and then windings
    capacitors = Capacitors(anchors, substrate, substrate_net)
    capacitances(metal, nets, capacitors)
    for model, port_nodes in windings_c:
        port_nodes[lumped.SUBSTRATE] = substrate
        for (first, second), farads in model.capacitors.items():
            key = tuple(sorted((port_nodes[first], port_nodes[second])))
            if key[0] != key[1]:
                capacitors.farads[key] += farads

    # Text
    for number, ((start, end), ohms) in enumerate(sorted(resistors.items()), 1):
        lines.append(f"R{number} {start} {end} {ohms:.6g}")
    for number, ((start, end), farads) in enumerate(sorted(capacitors.farads.items()), 1):
        lines.append(f"C{number} {start} {end} {farads:.6g}")
    total = sum(capacitors.farads.values())
    header = (f"* {cell}  wire parasitics by brila.extract: {total * 1e15:.4g} fF in "
              f"{len(capacitors.farads)} capacitors, {len(resistors)} resistors, "
              f"{len(devices)} devices")
    text = "\n".join([header, f".subckt {cell} {' '.join(schematic.ports)}", *lines,
                      f".ends {cell}"]) + "\n"
    return Result(text, total, len(resistors), len(devices))


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brila.extract")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--schematic", help="default build/netlist/CELL.spice")
    parser.add_argument("--out", help="default build/extracted/CELL.spice")
    parser.add_argument("--work", help="default build/extract/CELL")
    options = parser.parse_args(arguments)
    cell = options.cell
    gds = Path(options.gds or f"build/gds/{cell}.gds")
    schematic = Path(options.schematic or f"build/netlist/{cell}.spice")
    out = Path(options.out or f"build/extracted/{cell}.spice")
    work = Path(options.work or f"build/extract/{cell}")

    # Remove the old netlist first, so that a failed run leaves none behind.
    out.unlink(missing_ok=True)
    try:
        result = extract(cell, gds, schematic, work)
    except RuntimeError as error:
        print(f"extract: {cell}: {_first_line(error)}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(result.text)
    partial.replace(out)
    print(f"{cell}: {result.devices} devices, {result.resistors} resistors, "
          f"{result.farads * 1e15:.4g} fF in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
