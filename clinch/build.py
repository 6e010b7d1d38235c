"""Build every cell's layout and netlist into build/."""

import sys

from .cells import write
from .cells.element_slice import ElementSlice
from .cells.switch_pair import SwitchPair
from .cells.unit_source import UnitSource


def cells():
    return [UnitSource(), SwitchPair(1), SwitchPair(4)]


def schematics():
    return [UnitSource(), SwitchPair(1), SwitchPair(4), ElementSlice()]


def main(folder="build"):
    for cell in cells():
        write(cell, folder)
        print(f"built {cell.name}")


if __name__ == "__main__":
    main(*sys.argv[1:])
