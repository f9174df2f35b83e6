# ==========================================================================
# __main__.py  ring and dummy counts over GDS files
# ==========================================================================
"""python3 -m brila.rules GDS [GDS ...] prints the two structure figures."""

import argparse
import contextlib
import glob
import os
import sys

from brila import tech
from brila.rules import structure


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m brila.rules",
        description="Count npn13G2 groups without a closed substrate ring and row ends "
                    "without a dummy, summed over the files.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    options = parser.parse_args(arguments)
    paths = _expanded(options.gds)

    rings = 0
    dummies = 0
    failed = 0
    with _stdout_to_stderr():
        for path in paths:
            try:
                result = structure.check(path)
            except (structure.StructureError, tech.KitError) as error:
                print(error, file=sys.stderr)
                failed += 1
                continue
            rings += result.missing_rings
            dummies += result.missing_dummies
            for finding in result.findings:
                print(f"{path}: {finding}", file=sys.stderr)

    # Figures only when every file was decided; a partial sum would read as a pass.
    if failed:
        print(f"{failed} of {len(paths)} files not checked; no figures", file=sys.stderr)
        return 1
    print(f"missing_rings = {rings}")
    print(f"missing_dummies = {dummies}")
    return 0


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
