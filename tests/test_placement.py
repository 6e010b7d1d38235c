"""Placement of the array's units: counts, symmetry, shared radii and the row-ordered copy."""

import math

import pytest

from clinch import route
from clinch.placement import DUMMY, REFERENCE, check_grid, elements

COLUMNS = 25
ROWS = 29
HALF_COLUMNS = COLUMNS // 2
HALF_ROWS = ROWS // 2

# Units an element, by stage.
UNITS = {"s1": 64, "s2": 16, "s3": 4, "s4": 1}


def active(column, row):
    return abs(column) <= HALF_COLUMNS and abs(row) <= HALF_ROWS


def stage_positions(placement, stage):
    return [position for element in elements() if element.startswith(f"s{stage}_")
            for position in placement.positions(element)]


# Common centroid: counts and grid

def test_units_per_element(common):
    assert {element: len(common.positions(element)) for element in elements()} == {
        element: UNITS[element[:2]] for element in elements()}


def test_reference_at_the_centre(common):
    assert common.positions(REFERENCE) == [(0, 0)]


def test_active_grid_is_full(common):
    empty = [(column, row) for column in range(-HALF_COLUMNS, HALF_COLUMNS + 1)
             for row in range(-HALF_ROWS, HALF_ROWS + 1) if (column, row) not in common.units]
    assert empty == []


def test_ring_is_dummies(common):
    assert common.span() == (HALF_COLUMNS + 2, HALF_ROWS + 2)
    ring = [name for position, name in common.grid() if not active(*position)]
    assert len(ring) == (COLUMNS + 4) * (ROWS + 4) - COLUMNS * ROWS
    assert set(ring) == {DUMMY}


# Common centroid: symmetry

def test_elements_are_point_symmetric(common):
    for element in elements():
        positions = common.positions(element)
        if len(positions) < 2:
            continue
        assert all(common.units.get((-column, -row)) == element for column, row in positions), element


def test_centroids_at_the_centre(common):
    for element in elements():
        if len(common.positions(element)) >= 2:
            assert common.centroid(element) == (0, 0), element


def test_active_dummies_are_point_symmetric(common):
    dummies = common.positions(DUMMY)
    assert dummies
    assert sorted((-column, -row) for column, row in dummies) == dummies


# Common centroid: stages share their radii

def radius(placement, position):
    """Distance from the centre over the active grid's half-widths."""
    return math.hypot(*placement.edge(position))


@pytest.mark.parametrize("stage", [3, 4])
def test_stages_3_and_4_on_a_ring_at_the_rms_radius(common, stage):
    active = [position for position, name in common.units.items() if name not in (REFERENCE, DUMMY)]
    rms = math.sqrt(sum(radius(common, position) ** 2 for position in active) / len(active))
    assert all(abs(radius(common, position) - rms) < 0.05 for position in stage_positions(common, stage))


@pytest.mark.parametrize("stage", [1, 2])
def test_stages_1_and_2_span_the_grid(common, stage):
    radii = [radius(common, position) for position in stage_positions(common, stage)]
    assert min(radii) < 0.2
    assert max(radii) > 1.1


@pytest.mark.parametrize("element", [f"s{stage}_{index}" for stage in (1, 2) for index in range(8)])
def test_elements_sample_every_direction(common, element):
    """Dealt round-robin in angle, each element has units in all eight octants."""
    octants = {int(math.degrees(math.atan2(row / HALF_ROWS, column / HALF_COLUMNS)) % 360 // 45)
               for column, row in common.positions(element)}
    assert octants == set(range(8))


# Spine slots

@pytest.mark.parametrize("kind", ["common", "ordered"])
def test_columns_fit_the_spine_slots(request, kind, capsys):
    placement = request.getfixturevalue(kind)
    most = max(len(placement.column_elements(column)) for column in range(-HALF_COLUMNS, HALF_COLUMNS + 1))
    assert most <= route.SLOTS
    assert capsys.readouterr() == ("", "")


# Row-ordered copy

def test_ordered_keeps_reference_and_dummies(common, ordered):
    fixed = (REFERENCE, DUMMY)
    assert ([item for item in ordered.grid() if item[1] in fixed]
            == [item for item in common.grid() if item[1] in fixed])


def test_ordered_units_per_element(common, ordered):
    assert ({element: len(ordered.positions(element)) for element in elements()}
            == {element: len(common.positions(element)) for element in elements()})


def test_ordered_fills_row_by_row_from_the_top(ordered):
    walked = [ordered.units[(column, row)] for row in range(HALF_ROWS, -HALF_ROWS - 1, -1)
              for column in range(-HALF_COLUMNS, HALF_COLUMNS + 1)]
    expected = [element for element in elements() for _ in range(UNITS[element[:2]])]
    assert [name for name in walked if name not in (REFERENCE, DUMMY)] == expected


# Grid checks

@pytest.mark.parametrize("columns, rows", [(24, 29), (25, 28)])
def test_even_grid_is_refused(columns, rows):
    with pytest.raises(ValueError, match="centre"):
        check_grid(columns, rows)


def test_small_grid_is_refused():
    with pytest.raises(ValueError, match="681 units"):
        check_grid(25, 27)


def test_grid_in_use_passes():
    check_grid(COLUMNS, ROWS)
