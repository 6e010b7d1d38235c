"""Placement of the array's units on one grid, element by element.

The common-centroid placement puts the reference unit at the centre, the
eight stage-4 units around it and stages 3, 2 and 1 in rings outward. Every
element of two or more units is made of point-symmetric pairs, so its
centroid is the centre. Within a stage the pairs are dealt by angle, so an
element is a wedge and its mirror, which keeps the number of elements in a
column small. The row-ordered copy fills the same positions element by
element and row by row, for the gradient study only.
"""

import math
from dataclasses import dataclass

STAGE_UNITS = {1: 64, 2: 16, 3: 4, 4: 1}
ELEMENTS = 8
REFERENCE = "ref"
DUMMY = "dummy"
DUMMY_RING = 2

# Grid pitch of the unit cell. Each unit keeps its own n-well, at the well
# spacing from its neighbours' (doc/dac_array.md, Supply).
COLUMN_PITCH = 15600
ROW_PITCH = 11360


def elements():
    """Element names, stage first: s1_0 ... s4_7."""
    return [f"s{stage}_{index}" for stage in STAGE_UNITS for index in range(ELEMENTS)]


def stage_of(element):
    return int(element[1])


@dataclass
class Placement:
    """Units by position. Positions are (column, row) counted from the centre of the active grid."""

    columns: int
    rows: int
    units: dict
    ring: int = DUMMY_RING

    def span(self):
        """Column and row half-widths of the whole grid, dummy ring included."""
        return self.columns // 2 + self.ring, self.rows // 2 + self.ring

    def name(self, column, row):
        return self.units.get((column, row), DUMMY)

    def grid(self):
        """Every position of the whole grid with its name, row by row from the bottom."""
        half_columns, half_rows = self.span()
        return [((column, row), self.name(column, row))
                for row in range(-half_rows, half_rows + 1)
                for column in range(-half_columns, half_columns + 1)]

    def positions(self, element):
        return sorted(position for position, name in self.units.items() if name == element)

    def column_elements(self, column):
        """Elements with a unit in the column, the reference included."""
        return sorted({name for (at, _), name in self.units.items() if at == column and name != DUMMY})

    def centroid(self, element, pitch=(COLUMN_PITCH, ROW_PITCH)):
        """Centroid of an element in nanometres from the centre."""
        positions = self.positions(element)
        x = sum(column for column, _ in positions) * pitch[0] / len(positions)
        y = sum(row for _, row in positions) * pitch[1] / len(positions)
        return x, y


def check_grid(columns, rows):
    if columns % 2 == 0 or rows % 2 == 0:
        raise ValueError(f"the active grid needs a centre: {columns} by {rows} has none")
    needed = sum(STAGE_UNITS.values()) * ELEMENTS + 1
    if columns * rows < needed:
        raise ValueError(f"{columns} by {rows} positions cannot hold {needed} units")


def pairs(columns, rows, pitch):
    """Point-symmetric pairs of the active grid, nearest the centre first, by the upper one."""
    upper = [(column, row) for row in range(0, rows // 2 + 1) for column in range(-(columns // 2), columns // 2 + 1)
             if row > 0 or column > 0]

    def order(position):
        x, y = position[0] * pitch[0], position[1] * pitch[1]
        return (x * x + y * y, math.atan2(y, x), position)

    return sorted(upper, key=order)


def angle(position, pitch):
    return math.atan2(position[1] * pitch[1], position[0] * pitch[0])


def common_centroid(columns, rows, pitch=(COLUMN_PITCH, ROW_PITCH)):
    check_grid(columns, rows)
    units = {(0, 0): REFERENCE}
    queue = pairs(columns, rows, pitch)

    # stage 4 around the centre, one unit an element, in angular order
    nearest = queue[:ELEMENTS // 2]
    ring = sorted(nearest + [(-column, -row) for column, row in nearest], key=lambda at: angle(at, pitch) % (2 * math.pi))
    for index, position in enumerate(ring):
        units[position] = f"s4_{index}"
    queue = queue[ELEMENTS // 2:]

    # stages 3, 2 and 1 outward, each element a wedge of pairs and its mirror
    for stage in (3, 2, 1):
        count = STAGE_UNITS[stage] * ELEMENTS // 2
        band, queue = sorted(queue[:count], key=lambda at: angle(at, pitch)), queue[count:]
        share = STAGE_UNITS[stage] // 2
        for index in range(ELEMENTS):
            for column, row in band[index * share:(index + 1) * share]:
                units[(column, row)] = units[(-column, -row)] = f"s{stage}_{index}"

    # what is left of the active grid holds dummies
    for column, row in queue:
        units[(column, row)] = units[(-column, -row)] = DUMMY
    return Placement(columns, rows, units)


def row_ordered(columns, rows, pitch=(COLUMN_PITCH, ROW_PITCH)):
    """The same positions filled element by element, row by row from the top left."""
    reference = common_centroid(columns, rows, pitch)
    free = sorted((position for position, name in reference.units.items() if name not in (REFERENCE, DUMMY)),
                  key=lambda at: (-at[1], at[0]))
    units = {position: name for position, name in reference.units.items() if name in (REFERENCE, DUMMY)}
    names = [element for element in elements() for _ in range(STAGE_UNITS[stage_of(element)])]
    units.update(zip(free, names))
    return Placement(columns, rows, units)
