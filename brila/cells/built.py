# ==========================================================================
# built.py  a drawn cell with its generated netlist
# ==========================================================================
"""The result of a generator: layout, port order and netlist lines."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


def size_label(value: float) -> str:
    """A size in um as cell names carry it, 7.47 as 7p47."""
    return f"{value:g}".replace(".", "p")


@dataclass
class Built:
    layout: db.Layout
    cell: db.Cell
    ports: list
    netlist: list
    parameters: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return self.cell.name

    def spice(self) -> str:
        settings = " ".join(f"{key}={value}" for key, value in self.parameters.items())
        header = [f"* {self.name}  netlist written by its generator ({settings})"]
        return "\n".join(header + self.netlist) + "\n"

    def write(self, gds_folder: Path, netlist_folder: Path) -> tuple:
        gds_folder = Path(gds_folder)
        netlist_folder = Path(netlist_folder)
        gds_folder.mkdir(parents=True, exist_ok=True)
        netlist_folder.mkdir(parents=True, exist_ok=True)
        gds = gds_folder / f"{self.name}.gds"
        spice = netlist_folder / f"{self.name}.spice"

        # Write only the top cell's tree, with PCell variants as plain cells,
        # and without dates, so that an unchanged cell gives the same bytes.
        options = db.SaveLayoutOptions()
        options.clear_cells()
        options.add_cell(self.cell.cell_index())
        options.gds2_write_timestamps = False
        fresh = gds.with_name(gds.name + ".new")
        self.layout.write(str(fresh), options)
        _keep_if_changed(fresh, gds)
        fresh = spice.with_name(spice.name + ".new")
        fresh.write_text(self.spice())
        _keep_if_changed(fresh, spice)
        return gds, spice


def _keep_if_changed(fresh: Path, path: Path) -> None:
    """Replace `path` with `fresh` unless both hold the same bytes.

    An unchanged file keeps its time, so make extracts again only the cells
    whose drawing changed.
    """
    if path.is_file() and path.read_bytes() == fresh.read_bytes():
        fresh.unlink()
    else:
        fresh.replace(path)
