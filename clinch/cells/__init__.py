"""Cells that write their netlist and their layout from one description."""

from pathlib import Path

import klayout.db as kdb

from .. import tech


class Cell:
    """A cell: its name, ports, circuit and drawing. Subclasses fill circuit() and draw()."""

    name = ""
    ports = []

    def circuit(self):
        raise NotImplementedError

    def draw(self, book):
        raise NotImplementedError


class Book:
    """One layout in which each cell is drawn once, however often it is placed."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU
        self.drawn = {}

    def get(self, cell):
        if cell.name not in self.drawn:
            self.drawn[cell.name] = cell.draw(self)
        return self.drawn[cell.name]


def write(cell, folder="build"):
    """Write build/gds/CELL.gds and build/spice/CELL.spice."""
    folder = Path(folder)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    book = Book()
    top = book.get(cell)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell.cell_index())
    book.layout.write(str(folder / "gds" / f"{cell.name}.gds"), options)
    (folder / "spice" / f"{cell.name}.spice").write_text(cell.circuit().spice("clinch.build"))
    return top
