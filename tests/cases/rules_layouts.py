# ==========================================================================
# rules_layouts.py  layouts at the limits of LU.b and wide-line spacing
# ==========================================================================
"""python3 tests/cases/rules_layouts.py OUT.gds CASE [NAME=VALUE ...]

Every case is drawn in um near the origin of one top cell. A length that
is off the kit's grid is refused rather than rounded, so that a case
cannot silently land on the other side of its limit.
"""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from brila import pcell, route, tech

N_SIDE = 2.00               # N+ Activ square, um
TIE_WIDTH = 1.00            # tie Activ, um
PSD_MARGIN = tech.rule("pSD_c")
OVERHANG = 1.00             # wide line past each end of the run, um
MARKER_MARGIN = 0.50        # IND past the lines it covers, um
NARROW = {"Metal1": "M1_a", "TopMetal2": "TM2_a"}


def on_grid(value: float) -> float:
    steps = value / tech.grid()
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{value} um is off the {tech.grid()} um grid")
    return value


def narrow_width(layer: str) -> float:
    return tech.rule(NARROW.get(layer, "Mn_a"))


# --------------------------------------------------------------------------
# LU.b
# --------------------------------------------------------------------------

def tie(drawing, left: float, bottom: float, right: float, top: float) -> None:
    """Activ under pSD with contacts, the deck's ptap and the structure check's tie."""
    activ = drawing.box("Activ", left, bottom, right, top)
    drawing.box("pSD", left - PSD_MARGIN, bottom - PSD_MARGIN,
                right + PSD_MARGIN, top + PSD_MARGIN)
    drawing.cuts(route.contact_rule(), activ)


def ties(drawing, left: float = None, below: float = None, below_first: bool = False) -> None:
    """An N+ Activ square at the origin with a tie to its left, below it, or both.

    `left` and `below` are the distances from each tie to the far side of
    the square, so its far corner lies at the smaller of the two from the
    nearest tie. Each tie spans the square's side that faces it.
    """
    drawing.box("Activ", 0, 0, N_SIDE, N_SIDE)
    sides = [("left", left), ("below", below)]
    for side, distance in reversed(sides) if below_first else sides:
        if distance is None:
            continue
        edge = N_SIDE - on_grid(distance)
        if side == "left":
            tie(drawing, edge - TIE_WIDTH, 0, edge, N_SIDE)
        else:
            tie(drawing, 0, edge - TIE_WIDTH, N_SIDE, edge)


def strip(drawing, near: float, far: float) -> None:
    """A tie ending at x = 0 and an N+ Activ strip from `near` to `far` um right of it."""
    tie(drawing, -TIE_WIDTH, 0, 0, N_SIDE)
    drawing.box("Activ", on_grid(near), 0, on_grid(far), N_SIDE)


def diagonal(drawing, across: float, up: float) -> None:
    """A tie below and left of the N+ square, off both of its sides.

    The square's far corner lies `across` um right of and `up` um above
    the tie's upper right corner, so that a round reach and the deck's
    octagon part.
    """
    drawing.box("Activ", 0, 0, N_SIDE, N_SIDE)
    right = N_SIDE - on_grid(across)
    top = N_SIDE - on_grid(up)
    tie(drawing, right - TIE_WIDTH, top - TIE_WIDTH, right, top)


def nmos(drawing, distance: float) -> None:
    """The kit's nmosHV, Activ under ThickGateOx, and a tie to its right.

    The tie's left edge lies `distance` um right of the Activ's left edge,
    the part of the device farthest from it.
    """
    device = pcell.pcell(drawing.layout, "nmosHV", {})
    drawing.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    activ = db.Region(device.begin_shapes_rec(drawing.index("Activ"))).bbox()
    activ = activ.to_dtype(drawing.layout.dbu)
    edge = activ.left + on_grid(distance)
    tie(drawing, edge, activ.bottom, edge + TIE_WIDTH, activ.top)


def ntap(drawing) -> None:
    """The kit's ntap1 alone: N+ Activ inside NWell, no tie."""
    device = pcell.pcell(drawing.layout, "ntap1", {})
    drawing.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))


def npn(drawing) -> None:
    """One npn13G2 unit of the kit's PCell alone, with its own Activ and pSD ring."""
    unit = pcell.npn13g2(drawing.layout, 1)
    drawing.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))


# --------------------------------------------------------------------------
# Wide-line spacing
# --------------------------------------------------------------------------

def lines(drawing, layer: str, wide: float, space: float, run: float,
          marker: str = None) -> None:
    """A line `wide` um wide and a minimum-width line `space` um to its right.

    The narrow line is `run` um long and the wide one passes it by
    OVERHANG at each end, so the parallel run is `run`. The marker, IND
    over "both", the "wide" or the "narrow" line, is optional.
    """
    narrow = narrow_width(layer)
    left = on_grid(wide) + on_grid(space)
    wide_box = drawing.box(layer, 0, -OVERHANG, wide, on_grid(run) + OVERHANG)
    narrow_box = drawing.box(layer, left, 0, left + narrow, run)
    covered = {"both": [wide_box, narrow_box], "wide": [wide_box], "narrow": [narrow_box],
               None: []}[marker]
    for box in covered:
        area = box.enlarged(MARKER_MARGIN, MARKER_MARGIN)
        drawing.box("IND", area.left, area.bottom, area.right, area.top)


def between(drawing, layer: str, wide: float, left_space: float, right_space: float,
            run: float) -> None:
    """A minimum-width line between two wide lines at unequal spaces."""
    narrow = narrow_width(layer)
    start = on_grid(wide) + on_grid(left_space)
    drawing.box(layer, 0, -OVERHANG, wide, on_grid(run) + OVERHANG)
    drawing.box(layer, start, 0, start + narrow, run)
    second = start + narrow + on_grid(right_space)
    drawing.box(layer, second, -OVERHANG, second + wide, run + OVERHANG)


def pair(drawing, layer: str, width: float, space: float, run: float,
         marker: bool = False) -> None:
    """Two equal lines `width` um wide, such as two turns of a winding."""
    drawing.box(layer, 0, 0, on_grid(width), on_grid(run))
    drawing.box(layer, width + on_grid(space), 0, 2 * width + space, run)
    if marker:
        drawing.box("IND", -MARKER_MARGIN, -MARKER_MARGIN,
                    2 * width + space + MARKER_MARGIN, run + MARKER_MARGIN)


# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

CASES = {"ties": ties, "strip": strip, "diagonal": diagonal, "nmos": nmos, "ntap": ntap,
         "npn": npn, "lines": lines, "between": between, "pair": pair}


def write(path, case: str, **parameters) -> None:
    """One case in a top cell named after it."""
    layout = pcell.new_layout()
    cell = layout.create_cell(case)
    CASES[case](route.Drawing(layout, cell), **parameters)
    layout.write(str(path))


def write_all(path, cases: dict, pitch: float = 200.0) -> dict:
    """Several cases side by side in one flat top cell; the box of each in um.

    `cases` maps a name to (case, parameters). The pitch keeps every case
    farther than LU_b and any spacing rule from its neighbours.
    """
    layout = pcell.new_layout()
    top = layout.create_cell("rules_cases")
    boxes = {}
    for index, (name, (case, parameters)) in enumerate(cases.items()):
        cell = layout.create_cell(name)
        CASES[case](route.Drawing(layout, cell), **parameters)
        offset = db.DTrans(index * on_grid(pitch), 0)
        top.insert(db.DCellInstArray(cell.cell_index(), offset))
        boxes[name] = cell.dbbox().transformed(offset)
    top.flatten(True)
    layout.write(str(path))
    return boxes


# --------------------------------------------------------------------------
# The kit's DRC deck
# --------------------------------------------------------------------------

def run_deck(path, folder, tables) -> list:
    """Markers of the kit's run_drc.py on `path` as (rule, box in um).

    Only the named tables run, in one KLayout process, on the rule values
    of sg13g2_tech_default.json that brila.tech reads. The script exits
    with 1 when it finds violations, so its report decides, not its code.
    """
    deck = tech.klayout_root() / "tech" / "drc"
    values = deck / "rule_decks" / "sg13g2_tech_default.json"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [python, str(deck / "run_drc.py"), f"--path={path}", f"--run_dir={folder}",
               "--mp=1", f"--drc_json={values}", *(f"--table={table}" for table in tables)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    reports = sorted(folder.glob("*.lyrdb"))
    if done.returncode not in (0, 1) or len(reports) != 1:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise RuntimeError(f"run_drc.py exited with {done.returncode} and left "
                           f"{len(reports)} reports: " + " | ".join(tail))

    markers = []
    for item in ElementTree.parse(reports[0]).getroot().iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        points = []
        for value in item.iter("value"):
            points += [db.DPoint(float(x), float(y))
                       for x, y in re.findall(r"(-?[\d.]+),(-?[\d.]+)", value.text or "")]
        if not rule or not points:
            raise RuntimeError(f"{reports[0]}: unparsed marker {ElementTree.tostring(item)!r}")
        box = db.DBox()
        for point in points:
            box += point
        markers.append((rule, box))
    return markers


def sort_markers(markers: list, boxes: dict, margin: float = 1.0) -> dict:
    """The rules the deck flagged in each case's box; a stray marker raises."""
    found = {name: set() for name in boxes}
    for rule, box in markers:
        owners = [name for name, area in boxes.items()
                  if area.enlarged(margin, margin).contains(box.center())]
        if len(owners) != 1:
            raise RuntimeError(f"{rule} marker at {box} lies in {len(owners)} cases")
        found[owners[0]].add(rule)
    return found


if __name__ == "__main__":
    target = Path(sys.argv[1])
    values = {}
    for argument in sys.argv[3:]:
        key, _, text = argument.partition("=")
        try:
            values[key] = float(text)
        except ValueError:
            values[key] = text
    write(target, sys.argv[2], **values)
    print(target)
