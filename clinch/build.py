"""Build every cell's layout and netlist into build/."""

import sys

from .cells import write
from .cells.element_slice import ElementSlice
from .cells.guard_ring import GuardRing
from .cells.switch_pair import SwitchPair
from .cells.unit_source import UnitSource


def cells():
    return [UnitSource(), *(SwitchPair(stage) for stage in (1, 2, 3, 4)), GuardRing(), ElementSlice()]


def main(folder="build"):
    for cell in cells():
        write(cell, folder)
        print(f"built {cell.name}")


if __name__ == "__main__":
    main(*sys.argv[1:])
