"""The array of unit sources, placed by element and routed on fixed tracks.

Units sit on one grid inside a ring of dummies whose gates and drains are
tied to VDD, each unit in its own n-well. VBP and VBC run along each row on
met2 to met3 straps at both ends. Every unit, dummies included, has a via
stack from its tap to a met4 stripe along its row, and the stripes meet a
met5 trunk over the middle column. Each unit's drain jogs on met2 to its
element's met3 spine in its column. The spines leave the array at the
bottom, below the n-tap ring, where the block gathers them.
"""

import klayout.db as kdb

from .. import route, tech, wire
from ..device import Drawing
from ..netlist import Circuit
from ..placement import COLUMN_PITCH, DUMMY, REFERENCE, ROW_PITCH, elements
from . import Cell
from .guard_ring import MARGIN, RING_CONTACT_PITCH, TAP, WELL_SPACE, ring
from .unit_source import UnitSource

# Height of the drain jog on a unit's drain column.
JOG_Y = 2000

# Straps at both ends, VBC inside VBP, and how far the spines reach below the ring.
STRAP_GAP = 1000
SPINE_EXIT = 1500


class UnitDummy(Cell):
    """A unit source with its gates and drain tied to VDD."""

    name = "unit_dummy"
    ports = ["VDD"]

    def __init__(self):
        self.unit = UnitSource()

    def circuit(self):
        circuit = Circuit(self.name, self.ports)
        circuit.add("unit", self.unit.circuit(), VDD="VDD", VBP="VDD", VBC="VDD", DRAIN="VDD")
        return circuit

    def draw(self, book):
        drawing = Drawing(book.layout, self.name)
        unit = drawing.place(book.get(self.unit), 0, 0)

        # source gate to the source's VDD column
        column, gate = unit["VDD_column"], unit["VBP"]
        drawing.box("met1", column.left, column.top - 10, gate.left + 2 * column.width(), gate.bottom + 10)

        # cascode gate to the drain, and the drain to the tap
        cascode, drain, tap = unit["VBC"], unit["DRAIN"], unit["VDD"]
        drawing.box("met1", cascode.right - drain.width(), drain.top - 10, drain.right, cascode.bottom + 10)
        drawing.box("met1", drain.left, tap.top - 10, min(drain.right, tap.right), drain.bottom + 10)

        drawing.label("met1", "VDD", tap)
        drawing.terminals = dict(unit)
        return drawing


def buses(placement):
    """Nets of the array's outputs: the reference unit's and one for each element that it holds."""
    held = set(placement.units.values())
    return [REFERENCE.upper()] + [element for element in elements() if element in held]


class UnitArray(Cell):
    def __init__(self, name, placement, reserved=()):
        self.name = name
        self.placement = placement
        self.reserved = list(reserved)
        self.unit = UnitSource()
        self.dummy = UnitDummy()
        self.ports = ["VDD", "VBP", "VBC"] + buses(placement)

    @staticmethod
    def net(name):
        return REFERENCE.upper() if name == REFERENCE else name

    def circuit(self):
        circuit = Circuit(self.name, self.ports)
        unit, dummy = self.unit.circuit(), self.dummy.circuit()
        half_columns, half_rows = self.placement.span()
        for (column, row), name in self.placement.grid():
            label = f"c{column + half_columns}_r{row + half_rows}"
            if name == DUMMY:
                circuit.add(f"dummy_{label}", dummy, VDD="VDD")
            else:
                circuit.add(f"unit_{label}", unit, VDD="VDD", VBP="VBP", VBC="VBC", DRAIN=self.net(name))
        return circuit

    def origin(self, column, row):
        half_columns, half_rows = self.placement.span()
        return (column + half_columns) * COLUMN_PITCH, (row + half_rows) * ROW_PITCH

    def draw(self, book):
        drawing = Drawing(book.layout, self.name)
        unit_cell, dummy_cell = book.get(self.unit), book.get(self.dummy)
        placement = self.placement
        half_columns, half_rows = placement.span()

        # units and dummies
        placed = {}
        for position, name in placement.grid():
            x, y = self.origin(*position)
            placed[position] = drawing.place(dummy_cell if name == DUMMY else unit_cell, x, y)
        grid = drawing.bbox()
        active = {position: name for position, name in placement.units.items() if name != DUMMY}
        rows = sorted({row for _, row in active})
        columns = sorted({column for column, _ in active})

        # straps at both ends, the right-hand ones clear of the last column's stacks
        stacks = self.origin(half_columns, 0)[0] + route.STACK_X + wire.VIA3_PAD3 // 2
        inner = (grid.left - STRAP_GAP, max(grid.right, stacks) + STRAP_GAP)
        outer = (inner[0] - wire.TRACK3_PITCH, inner[1] + wire.TRACK3_PITCH)
        low = placed[(0, rows[0])]["VBC"].center().y
        high = placed[(0, rows[-1])]["VBP"].center().y
        straps = {"VBC": [route.strap(drawing, x, low, high) for x in inner],
                  "VBP": [route.strap(drawing, x, low, high) for x in outer]}

        # bias lines along each active row
        for row in rows:
            units = [placed[(column, row)] for column in range(-half_columns, half_columns + 1)
                     if (column, row) in active]
            vbc = units[0]["VBC"].center().y
            route.row_line(drawing, vbc, [unit["VBC"].center().x for unit in units], *inner)
            vbp = units[0]["VBP"].center().y
            route.row_line(drawing, vbp, [unit["VBP"].left + wire.WIDTH for unit in units], *outer)

        # ring, tied once to the first dummy of the middle row
        content = grid + straps["VBP"][0] + straps["VBP"][1]
        interior = content.enlarged(MARGIN, MARGIN + WELL_SPACE)
        outside = ring(drawing, interior, "n", RING_CONTACT_PITCH)
        tap = placed[(-half_columns, 0)]["VDD"]
        drawing.box("met1", interior.left - 10, tap.bottom, tap.left + 10, tap.top)

        # a stack from every unit's tap to its row's stripe, dummies included
        for position, unit in placed.items():
            route.unit_stack(drawing, unit, *self.origin(*position))
        levels = [self.origin(0, row)[1] + route.STACK_Y for row in range(-half_rows, half_rows + 1)]
        centre = tech.snap(grid.center().x)
        route.stripes(drawing, levels, grid.left, route.row_end(self.origin(half_columns, 0)[0]), centre)
        supply = route.trunk(drawing, centre, levels[0] - route.ROW_STRIPE // 2, grid.top)

        # spines, one an element in each column
        bottom = outside.bottom - SPINE_EXIT
        spines = {}
        for column in columns:
            names = [self.net(name) for name in placement.column_elements(column)]
            x0 = self.origin(column, 0)[0]
            slots = route.spine_slots(column, names, x0, self.reserved)
            for net, x in slots.items():
                drains = [placed[position]["DRAIN"] for position, name in active.items()
                          if position[0] == column and self.net(name) == net]
                box = route.spine(drawing, x, drains, bottom, JOG_Y)
                spines.setdefault(net, []).append((x, box))

        # ports
        drawing.label("met1", "VDD", kdb.Box(outside.left, outside.top - TAP, outside.right, outside.top))
        drawing.label("met3", "VBP", straps["VBP"][1])
        drawing.label("met3", "VBC", straps["VBC"][1])
        for net in buses(placement):
            drawing.label("met3", net, spines[net][0][1])
        drawing.terminals = {"ring": outside, "VBP": straps["VBP"][1], "VBC": straps["VBC"][1]}
        drawing.spines = {net: sorted(x for x, _ in found) for net, found in spines.items()}
        drawing.spine_bottom = bottom
        drawing.row_origin = {row: self.origin(0, row)[1] for row in rows}
        drawing.supply = supply
        return drawing
