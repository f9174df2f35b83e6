# ==========================================================================
# pcell.py  instances of the kit's SG13_dev PCells
# ==========================================================================
"""Load the kit's SG13_dev PCell library into klayout.db and place cells.

Parameters are passed as strings with units, such as '0.9u', because the
library reads them that way; integers such as Nx stay integers.
"""

import functools
import shutil
import sys
import tempfile

import klayout.db as db

from brila import tech

LIBRARY = "SG13_dev"

# Parameters of the npn13G2 unit; the kit models only this emitter.
NPN_EMITTER_LENGTH = "0.9u"
NPN_EMITTER_WIDTH = "0.07u"
NPN_NX_RANGE = (1, 10)


@functools.lru_cache(maxsize=None)
def library() -> db.Library:
    """Import the kit's PCell code once and return SG13_dev."""
    python = tech.klayout_root() / "python"
    api = python / "pycell4klayout-api" / "source" / "python"
    for path in (python, api):
        if not path.is_dir():
            raise tech.KitError(f"{path} is missing")
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # The kit's code writes preprocessed modules under fixed names in the temp
    # folder, so two builds at once race; each import gets a private folder.
    private = tempfile.mkdtemp(prefix="brila-pcell-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise tech.KitError(f"the kit's code did not register {LIBRARY}")
    return found


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    library()
    return layout


def pcell(layout: db.Layout, name: str, parameters: dict) -> db.Cell:
    """A variant of one SG13_dev PCell in this layout."""
    library()
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        raise tech.KitError(f"{LIBRARY} has no PCell {name}")
    return cell


def npn13g2(layout: db.Layout, nx: int) -> db.Cell:
    """One npn13G2 unit of Nx emitters with the modelled emitter size."""
    check_integer("nx", nx, *NPN_NX_RANGE)
    return pcell(layout, "npn13G2", {
        "Nx": nx,
        "le": NPN_EMITTER_LENGTH,
        "we": NPN_EMITTER_WIDTH,
    })


def check_integer(name: str, value, low: int, high: int = None) -> None:
    """Raise ValueError naming the parameter unless low <= value <= high."""
    span = f"{low} to {high}" if high is not None else f"{low} or more"
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer from {span}, got {value!r}")
    if value < low or (high is not None and value > high):
        raise ValueError(f"{name} must be from {span}, got {value}")
