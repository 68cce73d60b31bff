"""The Cell that every generator returns: layout, SPICE subcircuit and xschem symbol."""

import dataclasses
from pathlib import Path

import klayout.db as db

from . import symbol as symbols
from .tech import sky130 as tech


@dataclasses.dataclass
class Cell:
    name: str
    layout: db.Layout
    top: db.Cell
    ports: list
    devices: list  # SPICE lines of the subcircuit body
    pin_sides: dict = dataclasses.field(default_factory=dict)  # port: left, right, top or bottom on the symbol

    @property
    def spice(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.devices, f".ends {self.name}", ""])

    @property
    def symbol(self):
        return symbols.box_symbol(self.ports, self.pin_sides, self.spice)

    def write(self, folder):
        """Write NAME.gds, NAME.spice and NAME.sym into folder; returns their paths."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        paths = {suffix: folder / f"{self.name}.{suffix}" for suffix in ("gds", "spice", "sym")}
        write_gds(self.layout, self.top, paths["gds"])
        paths["spice"].write_text(self.spice)
        paths["sym"].write_text(self.symbol)
        return paths


def write_gds(layout, top, path):
    """top and what it holds, without context information or a time stamp, so the same layout gives the same bytes."""
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout

