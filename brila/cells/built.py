# ==========================================================================
# built.py  a drawn cell with its generated netlist
# ==========================================================================
"""The result of a generator: layout, port order and netlist lines."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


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

        # Write only the top cell's tree, with PCell variants as plain cells.
        options = db.SaveLayoutOptions()
        options.clear_cells()
        options.add_cell(self.cell.cell_index())
        self.layout.write(str(gds), options)
        spice.write_text(self.spice())
        return gds, spice
