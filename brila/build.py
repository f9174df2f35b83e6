# ==========================================================================
# build.py  draws the catalogue's cells and writes their netlists
# ==========================================================================
"""python3 -m brila.build [CELL ...] writes build/gds and build/netlist."""

import argparse
import sys
from pathlib import Path

from brila.cells import guard_ring, npn_array, npn_pair

# Signed-off sizes
CATALOGUE = {
    npn_pair.name(1):         (npn_pair.build,   {"units": 1}),
    npn_pair.name(8):         (npn_pair.build,   {"units": 8}),
    npn_array.name(4, 10):    (npn_array.build,  {"units": 4, "nx": 10}),
    npn_array.name(2, 10):    (npn_array.build,  {"units": 2, "nx": 10}),
    guard_ring.name(20, 10):  (guard_ring.build, {"inner_width": 20, "inner_height": 10}),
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
