# ==========================================================================
# build.py  draws the catalogue's cells and writes their netlists
# ==========================================================================
"""python3 -m brila.build [CELL ...] writes build/gds and build/netlist."""

import argparse
import functools
import sys
import tomllib
from pathlib import Path

from brila import lumped, windings
from brila.cells import (cmim_array, guard_ring, hv_mirror, npn_array, npn_pair, rppd_array,
                         spiral, transformer)

TARGETS = Path(__file__).resolve().parent / "design" / "inductor_targets.toml"

# Placeholder values for the first drawing, whose windings give r1 and r2
SKETCH = {
    "inductor2": {"l1": 1e-9, "r1": 1.0, "tcr1": 3.8e-3},
    "inductor3": {"l1": 1e-9, "l2": 1e-9, "k": 0.5, "r1": 1.0, "r2": 1.0,
                  "tcr1": 3.7e-3, "tcr2": 3.8e-3},
}


def designed(generator, cell_name: str, **geometry):
    """An inductor cell whose netlist line takes the committed targets.

    The cell is drawn once to trace its windings for r1, r2 and their
    temperature coefficients, then drawn again with the full line.
    """
    entries = tomllib.loads(TARGETS.read_text())[cell_name]
    if len(entries) != 1:
        raise ValueError(f"{cell_name}: one inductor instance is drawn, "
                         f"{TARGETS.name} lists {len(entries)}")
    target = next(iter(entries.values()))
    kind = target["model"]
    sketch = generator(**geometry, model=SKETCH[kind], cell_name=cell_name)
    traced = windings.trace(sketch.layout, sketch.cell)
    computed = lumped.lump(kind, traced[0].windings).parameters
    model = {key: target[key] if key in ("l1", "l2", "k") else computed[key]
             for key in SKETCH[kind]}
    return generator(**geometry, model=model, cell_name=cell_name)


# Signed-off sizes
CATALOGUE = {
    npn_pair.name(1):         (npn_pair.build,   {"units": 1}),
    npn_pair.name(8):         (npn_pair.build,   {"units": 8}),
    npn_array.name(4, 10):    (npn_array.build,  {"units": 4, "nx": 10}),
    npn_array.name(2, 10):    (npn_array.build,  {"units": 2, "nx": 10}),
    guard_ring.name(20, 10):  (guard_ring.build, {"inner_width": 20, "inner_height": 10}),
    hv_mirror.name("nmos", 1): (hv_mirror.build, {"kind": "nmos", "factor": 1}),
    hv_mirror.name("nmos", 4): (hv_mirror.build, {"kind": "nmos", "factor": 4}),
    hv_mirror.name("pmos", 1): (hv_mirror.build, {"kind": "pmos", "factor": 1}),
    hv_mirror.name("pmos", 4): (hv_mirror.build, {"kind": "pmos", "factor": 4}),
    rppd_array.name(4, 1, 7.47, "series"):
                              (rppd_array.build, {"units": 4, "width": 1.0, "length": 7.47,
                                                  "connection": "series"}),
    rppd_array.name(10, 2, 5.4, "parallel"):
                              (rppd_array.build, {"units": 10, "width": 2.0, "length": 5.4,
                                                  "connection": "parallel"}),
    cmim_array.name(8, 6):    (cmim_array.build, {"units": 8, "side": 6.0}),
    cmim_array.name(4, 10):   (cmim_array.build, {"units": 4, "side": 10.0}),
    "transformer_1to5":       (functools.partial(designed, transformer.build),
                               {"cell_name": "transformer_1to5", "primary_turns": 1,
                                "secondary_turns": 2, "primary_width": 25,
                                "secondary_width": 10, "primary_inner_diameter": 195.8,
                                "secondary_inner_diameter": 250}),
    "transformer_1to1":       (functools.partial(designed, transformer.build),
                               {"cell_name": "transformer_1to1", "primary_turns": 1,
                                "secondary_turns": 1, "primary_width": 20,
                                "secondary_width": 20, "primary_inner_diameter": 222,
                                "secondary_inner_diameter": 222}),
    "spiral_2n":              (functools.partial(designed, spiral.build),
                               {"cell_name": "spiral_2n", "turns": 3, "width": 10,
                                "inner_diameter": 120}),
    "spiral_6n":              (functools.partial(designed, spiral.build),
                               {"cell_name": "spiral_6n", "turns": 5, "width": 8,
                                "inner_diameter": 130}),
}


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brila.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlist", default="build/netlist")
    options = parser.parse_args(arguments)

    names = options.cells or list(CATALOGUE)
    unknown = [name for name in names if name not in CATALOGUE]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}; known: {' '.join(CATALOGUE)}")
    for name in names:
        generator, parameters = CATALOGUE[name]
        built = generator(**parameters)
        if built.name != name:
            raise RuntimeError(f"{name}: the generator named its cell {built.name}")
        gds, spice = built.write(Path(options.gds), Path(options.netlist))
        print(f"{name}: {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
