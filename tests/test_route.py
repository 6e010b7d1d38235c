"""The router's spine slots, alone and in a built unit array."""

import pytest

from clinch import placement
from clinch.cells import Book
from clinch.cells.unit_array import UnitArray, buses
from clinch.route import DROP_CLEARANCE, SLOT_FIRST, SLOT_PITCH, SLOTS, RoutingError, spine_slots

COLUMN = 3
COLUMN_X = 50000
SLOT_X = [COLUMN_X + SLOT_FIRST + index * SLOT_PITCH for index in range(SLOTS)]


def names(count):
    return [f"net{index}" for index in range(count)]


def slots(count, reserved=()):
    """Slot x in name order."""
    return list(spine_slots(COLUMN, names(count), COLUMN_X, reserved).values())


# Slots of a free column

def test_every_slot_left_to_right():
    found = slots(SLOTS)
    assert len(set(found)) == SLOTS
    assert found == SLOT_X


def test_one_element_too_many():
    with pytest.raises(RoutingError, match=f"column {COLUMN} holds {SLOTS + 1} elements"):
        slots(SLOTS + 1)


# Slots near a reserved drop

def test_drop_on_a_slot_removes_it():
    assert slots(SLOTS - 1, [SLOT_X[5]]) == SLOT_X[:5] + SLOT_X[6:]


def test_drop_at_the_clearance_keeps_the_slot():
    """The first slot with a drop left of it, the last with one right of it."""
    assert slots(SLOTS, [SLOT_X[0] - DROP_CLEARANCE]) == SLOT_X
    assert slots(SLOTS, [SLOT_X[-1] + DROP_CLEARANCE]) == SLOT_X


def test_drop_inside_the_clearance_removes_the_slot():
    assert slots(SLOTS - 1, [SLOT_X[0] - DROP_CLEARANCE + 5]) == SLOT_X[1:]
    assert slots(SLOTS - 1, [SLOT_X[-1] + DROP_CLEARANCE - 5]) == SLOT_X[:-1]


def test_drop_inside_the_clearance_leaves_a_slot_short():
    with pytest.raises(RoutingError, match=f"column {COLUMN} holds {SLOTS} elements but has {SLOTS - 1}"):
        slots(SLOTS, [SLOT_X[0] - DROP_CLEARANCE + 5])


def test_drop_that_is_not_a_number():
    with pytest.raises(TypeError):
        slots(SLOTS, ["51000"])


# The router in a built array

def crowded():
    """The common-centroid placement with column 0 holding one element more than it has slots."""
    units = dict(placement.common_centroid(25, 29).units)
    chosen = placement.elements()[:SLOTS]
    rows = [row for row in range(-14, 15) if row != 0]
    for index, row in enumerate(rows):
        units[(0, row)] = chosen[min(index, SLOTS - 1)]
    return placement.Placement(columns=25, rows=29, units=units)


def test_crowded_placement_has_one_element_too_many():
    assert len(crowded().column_elements(0)) == SLOTS + 1


def test_crowded_column_is_refused():
    with pytest.raises(RoutingError, match="column 0 holds"):
        Book().get(UnitArray("crowded", crowded()))


def test_common_centroid_array_builds():
    array = UnitArray("units", placement.common_centroid(25, 29))
    drawing = Book().get(array)
    assert set(drawing.spines) == set(buses(array.placement))
