"""Build every cell's layout and netlist into build/."""

import sys

from .blocks.dac_array import COLUMNS, ROWS, DacArray
from .cells import write
from .cells.bias import Bias
from .cells.current_mirror import CurrentMirror
from .cells.element_slice import ElementSlice
from .cells.guard_ring import GuardRing
from .cells.poly_resistor import PolyResistor
from .cells.switch_pair import SwitchPair
from .cells.unit_source import UnitSource
from .placement import row_ordered


def cells():
    return [UnitSource(), *(SwitchPair(stage) for stage in (1, 2, 3, 4)), GuardRing(), ElementSlice(),
            CurrentMirror("current_mirror", "nfet", 500, 2000, (1, 100, 10)),
            CurrentMirror("current_mirror_p", "pfet", 2000, 1000, (2, 4)),
            PolyResistor("poly_resistor", segments=12, segment_length=40000), Bias(),
            DacArray(), DacArray("dac_array_rows", row_ordered(COLUMNS, ROWS))]


def main(folder="build"):
    for cell in cells():
        write(cell, folder)
        print(f"built {cell.name}")


if __name__ == "__main__":
    main(*sys.argv[1:])
