# ==========================================================================
# __main__.py  the four layout rule counts over GDS files
# ==========================================================================
"""python3 -m brila.rules [--netlist FILE] [GDS ...] prints the four figures."""

import argparse
import contextlib
import glob
import os
import re
import sys
from pathlib import Path

from brila import tech
from brila.rules import ERRORS, latchup, spacing, structure


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m brila.rules",
        description="Count transistor groups without a closed guard ring, row ends "
                    "without a dummy, N+ Activ beyond LU.b of a substrate tie and too "
                    "narrow gaps beside wide metal lines, summed over the files.")
    parser.add_argument("gds", nargs="*", help="GDS files, each with one top cell")
    parser.add_argument("--netlist", help="SPICE netlist; the GDS of each subcircuit in it "
                                          "is checked too")
    parser.add_argument("--gds-folder", default="build/gds",
                        help="where the netlist's cells are drawn (default build/gds)")
    options = parser.parse_args(arguments)
    paths = _expanded(options.gds)
    if options.netlist:
        try:
            names = cells_of_netlist(Path(options.netlist))
        except structure.StructureError as error:
            print(error, file=sys.stderr)
            return 1
        paths += [str(Path(options.gds_folder) / f"{name}.gds") for name in names]
    if not paths:
        parser.error("give GDS files or --netlist")

    rings = 0
    dummies = 0
    latchups = 0
    spacings = 0
    failed = 0
    with _stdout_to_stderr():
        for path in paths:
            try:
                result = structure.check(path)
                latch = latchup.check(path)
                space = spacing.check(path)
            except (*ERRORS, tech.KitError) as error:
                print(error, file=sys.stderr)
                failed += 1
                continue
            rings += result.missing_rings
            dummies += result.missing_dummies
            latchups += latch.violations
            spacings += space.violations
            for finding in result.findings + latch.findings + space.findings:
                print(f"{path}: {finding}", file=sys.stderr)

    # Figures only when every file was decided; a partial sum would read as a pass.
    if failed:
        print(f"{failed} of {len(paths)} files not checked; no figures", file=sys.stderr)
        return 1
    print(f"missing_rings = {rings}")
    print(f"missing_dummies = {dummies}")
    print(f"lu_b_violations = {latchups}")
    print(f"wide_space_violations = {spacings}")
    return 0


def cells_of_netlist(path: Path) -> list:
    """Names of the subcircuits that a netlist defines, in order."""
    if not path.is_file():
        raise structure.StructureError(f"{path}: netlist does not exist")
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text(errors="replace"))
    if not names:
        raise structure.StructureError(f"{path}: netlist defines no subcircuit")
    return list(dict.fromkeys(names))


def _expanded(arguments: list) -> list:
    """Expand patterns that reached the command without a shell.

    An unmatched pattern is kept as it is, so that it fails as a missing
    file instead of vanishing from the sum.
    """
    paths = []
    for argument in arguments:
        if any(mark in argument for mark in "*?[") and not os.path.exists(argument):
            paths.extend(sorted(glob.glob(argument)) or [argument])
        else:
            paths.append(argument)
    return paths


@contextlib.contextmanager
def _stdout_to_stderr():
    """Send all output to stderr while the files are read.

    KLayout's GDS reader writes its warnings to file descriptor 1, where
    the bench would take them for figures, so that descriptor is pointed
    at stderr until the checks are done.
    """
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


if __name__ == "__main__":
    sys.exit(main())
