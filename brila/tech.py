# ==========================================================================
# tech.py  layers, stack and rule values read from the kit
# ==========================================================================
"""Kit data for IHP SG13G2, read at run time from $PDK_ROOT.

Nothing here is copied from the kit: layer numbers come from its .lyp,
rule values from its DRC JSON and the metal stack from its ITF.
"""

import functools
import json
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

EPSILON_0     = 8.8541878128e-18    # F/um
FRINGE_FACTOR = 1.40                # one edge's fringe term, Sakurai and Tamaru
FRINGE_POWER  = 0.222

# Stack order of conductors and the cut layer above each
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class KitError(RuntimeError):
    """The kit is missing or one of its files cannot be read."""


# --------------------------------------------------------------------------
# Kit files
# --------------------------------------------------------------------------

def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def klayout_root() -> Path:
    return kit_root() / "libs.tech" / "klayout"


def kit_file(relative: str) -> Path:
    path = kit_root() / relative
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


# --------------------------------------------------------------------------
# Layers from the .lyp
# --------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def layer_table() -> dict:
    """Map 'Metal1.drawing' style names to (layer, datatype)."""
    path = kit_file("libs.tech/klayout/tech/sg13g2.lyp")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: {error}") from error
    table = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if "Metal1.drawing" not in table:
        raise KitError(f"{path} holds no Metal1.drawing layer")
    return table


def layer(name: str) -> tuple:
    """(layer, datatype) of 'Metal1' (drawing) or 'Metal1.pin'."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return layer_table()[key]
    except KeyError:
        raise KitError(f"layer {key} is not in the kit's .lyp") from None


# --------------------------------------------------------------------------
# Rule values from the DRC JSON
# --------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def rule_table() -> dict:
    path = kit_file("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise KitError(f"{path}: no drc_rules table ({error})") from error


def rule(name: str) -> float:
    """A rule value in um, such as rule('M1_b') for Metal1 spacing."""
    try:
        return float(rule_table()[name])
    except KeyError:
        raise KitError(f"rule {name} is not in the kit's DRC JSON") from None


def grid() -> float:
    return rule("grid")


def snap(value: float) -> float:
    """Round a length in um up to the manufacturing grid."""
    step = grid()
    return round(-(-round(value / step, 6) // 1) * step, 6)


# --------------------------------------------------------------------------
# Metal stack from the ITF
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Conductor:
    name: str
    thickness: float          # um
    sheet_resistance: float   # ohm per square
    height: float             # um, bottom face above the substrate


@dataclass(frozen=True)
class Dielectric:
    name: str
    thickness: float          # um
    permittivity: float
    height: float             # um, bottom face above the substrate


@dataclass(frozen=True)
class Cut:
    name: str
    lower: str
    upper: str
    area: float               # um2 of one cut
    resistance: float         # ohm per cut


@dataclass(frozen=True)
class Stack:
    conductors: dict
    dielectrics: list
    cuts: dict


@functools.lru_cache(maxsize=None)
def stack() -> Stack:
    """Parse the typical ITF into heights, permittivities and resistances."""
    path = kit_file("libs.tech/parasitics/itf/sg13g2_typ.itf")
    layers = []
    cuts = {}
    seen = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("$") or text.startswith("TECHNOLOGY"):
            continue
        match = re.fullmatch(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", text)
        if not match:
            raise KitError(f"{path}:{number}: unparsed line: {text}")
        kind, name, body = match.groups()
        fields = dict(re.findall(r"(\w+)\s*=\s*([\w.]+)", body))
        try:
            if kind == "VIA":
                cuts[name] = Cut(name, fields["FROM"], fields["TO"],
                                 float(fields["AREA"]), float(fields["RPV"]))
            elif kind == "CONDUCTOR":
                layers.append(("C", name, float(fields["THICKNESS"]), float(fields["RPSQ"])))
            else:
                # The ITF repeats its top oxide line; count a repeated name once.
                if name in seen:
                    continue
                seen.add(name)
                layers.append(("D", name, float(fields["THICKNESS"]), float(fields["ER"])))
        except (KeyError, ValueError) as error:
            raise KitError(f"{path}:{number}: {error}") from error

    # Heights from the substrate up; the ITF lists the stack top down
    conductors = {}
    dielectrics = []
    height = 0.0
    for kind, name, thickness, value in reversed(layers):
        if kind == "C":
            conductors[name] = Conductor(name, thickness, value, height)
            # A conductor is embedded in the dielectric below its top face.
            continue
        dielectrics.append(Dielectric(name, thickness, value, height))
        height += thickness
    for name in METALS:
        if name not in conductors:
            raise KitError(f"{path}: conductor {name} is missing")
    return Stack(conductors, dielectrics, cuts)


# --------------------------------------------------------------------------
# Dielectric between heights
# --------------------------------------------------------------------------

class DielectricStack:
    """The ITF's dielectric layers as a function of height."""

    def __init__(self):
        self.layers = stack().dielectrics

    def gap(self, low: float, high: float) -> float:
        """Sum of thickness over permittivity between two heights, um."""
        total = 0.0
        for layer in self.layers:
            bottom = max(low, layer.height)
            top = min(high, layer.height + layer.thickness)
            if top > bottom:
                total += (top - bottom) / layer.permittivity
        summit = self.layers[-1].height + self.layers[-1].thickness
        if high > summit:
            total += (high - max(low, summit)) / self.layers[-1].permittivity
        return total

    def permittivity_at(self, height: float) -> float:
        for layer in self.layers:
            if layer.height <= height < layer.height + layer.thickness:
                return layer.permittivity
        return self.layers[-1].permittivity
