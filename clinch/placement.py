"""Placement of the array's units on one grid, element by element.

The reference unit sits at the centre. Every element of two or more units
is made of point-symmetric pairs, so a linear gradient cancels in it. The
stages share their radii so that each has the second moments of the whole
array, and within a stage the pairs are dealt to the elements round-robin
in angle, so that a bowl or saddle of threshold moves every element and
every stage alike (design review R8). The row-ordered copy fills the same
positions element by element and row by row, for the gradient study only.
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

# Pairs of a shell of stages 1 and 2, and the turn of the dealing from one
# shell to the next. Each shell gives every stage-1 element four pairs and
# every stage-2 element one.
SHELL = 40
SHELL_TURN = 3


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

    def edge(self, position):
        """A position in units of the active grid's half-widths, so that its edges lie at +/-1."""
        return position[0] / (self.columns // 2), position[1] / (self.rows // 2)


def check_grid(columns, rows):
    if columns % 2 == 0 or rows % 2 == 0:
        raise ValueError(f"the active grid needs a centre: {columns} by {rows} has none")
    needed = sum(STAGE_UNITS.values()) * ELEMENTS + 1
    if columns * rows < needed:
        raise ValueError(f"{columns} by {rows} positions cannot hold {needed} units")


def mirror(position):
    return -position[0], -position[1]


def deal(units, positions, names):
    """Give each position and its mirror the next name, in turn."""
    for index, position in enumerate(positions):
        units[position] = units[mirror(position)] = names[index % len(names)]


def common_centroid(columns, rows):
    check_grid(columns, rows)
    empty = Placement(columns, rows, {})

    def radius(position):
        u, v = empty.edge(position)
        return u * u + v * v

    def angle(position):
        u, v = empty.edge(position)
        return math.atan2(v, u) % math.pi

    # point-symmetric pairs by the upper one, the nearest to the centre active
    upper = [(column, row) for row in range(0, rows // 2 + 1) for column in range(-(columns // 2), columns // 2 + 1)
             if row > 0 or column > 0]
    upper.sort(key=lambda position: (radius(position), angle(position), position))
    count = sum(STAGE_UNITS.values()) * ELEMENTS // 2
    active, dummies = upper[:count], upper[count:]
    units = {(0, 0): REFERENCE}

    # stages 3 and 4 on one ring at the active grid's rms radius, the ring's
    # pairs at evenly spaced angles, one in five of them stage 4
    ring_pairs = (STAGE_UNITS[3] + STAGE_UNITS[4]) * ELEMENTS // 2
    size = math.sqrt(sum(radius(position) for position in active) / len(active))
    ring = []
    for index in range(ring_pairs):
        heading = index * math.pi / ring_pairs
        target = (size * math.cos(heading), size * math.sin(heading))
        ring.append(min((position for position in active if position not in ring),
                        key=lambda position: math.dist(empty.edge(position), target)))
    stage_4 = ring[::(STAGE_UNITS[3] + STAGE_UNITS[4]) // STAGE_UNITS[4]]
    for index, position in enumerate(stage_4):
        units[position] = f"s4_{index}"
        units[mirror(position)] = f"s4_{index + ELEMENTS // 2}"
    deal(units, [position for position in ring if position not in stage_4], [f"s3_{index}" for index in range(ELEMENTS)])

    # stages 1 and 2 interleaved in shells of equal radius, the middle pair
    # of every five by angle stage 2, each stage dealt round-robin in angle
    rest = [position for position in active if position not in ring]
    group = (STAGE_UNITS[1] + STAGE_UNITS[2]) // STAGE_UNITS[2]
    for shell in range(len(rest) // SHELL):
        band = sorted(rest[shell * SHELL:(shell + 1) * SHELL], key=lambda position: (angle(position), position))
        turn = shell * SHELL_TURN
        names = {stage: [f"s{stage}_{(index + turn) % ELEMENTS}" for index in range(ELEMENTS)] for stage in (1, 2)}
        deal(units, [position for index, position in enumerate(band) if index % group == group // 2], names[2])
        deal(units, [position for index, position in enumerate(band) if index % group != group // 2], names[1])

    # the corners hold dummies
    deal(units, dummies, [DUMMY])
    return Placement(columns, rows, units)


def row_ordered(columns, rows):
    """The same positions filled element by element, row by row from the top left."""
    reference = common_centroid(columns, rows)
    free = sorted((position for position, name in reference.units.items() if name not in (REFERENCE, DUMMY)),
                  key=lambda at: (-at[1], at[0]))
    units = {position: name for position, name in reference.units.items() if name in (REFERENCE, DUMMY)}
    names = [element for element in elements() for _ in range(STAGE_UNITS[stage_of(element)])]
    units.update(zip(free, names))
    return Placement(columns, rows, units)
