# ==========================================================================
# gds.py  strict reading of one GDS file
# ==========================================================================
from pathlib import Path

import klayout.db as db

HEADER = b"\x00\x06\x00\x02"


class GdsError(RuntimeError):
    """The file is missing, is no GDS, or has no cell to work on."""


def read(path, cell: str = None) -> tuple:
    """The layout and the named cell, or its single top cell."""
    path = Path(path)
    if not path.exists():
        raise GdsError(f"{path} does not exist")
    if not path.is_file():
        raise GdsError(f"{path} is not a file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(HEADER))
    except OSError as error:
        raise GdsError(f"{path} cannot be read ({error.strerror})") from None
    if head != HEADER:
        raise GdsError(f"{path} is not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0].strip().splitlines()
        raise GdsError(f"{path} cannot be read: {reason[0] if reason else 'reader error'}") \
            from None

    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise GdsError(f"{path} holds no cell {cell}")
        return layout, found
    tops = layout.top_cells()
    if not tops:
        raise GdsError(f"{path} has no top cell")
    if len(tops) > 1:
        names = " ".join(sorted(top.name for top in tops))
        raise GdsError(f"{path} has {len(tops)} top cells ({names}); name the one to use")
    return layout, tops[0]
