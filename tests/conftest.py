"""Placements of the array's grid shared by the tests."""

import pytest

from clinch.blocks.dac_array import COLUMNS, ROWS
from clinch.placement import common_centroid, row_ordered


@pytest.fixture(scope="session")
def common():
    return common_centroid(COLUMNS, ROWS)


@pytest.fixture(scope="session")
def ordered():
    return row_ordered(COLUMNS, ROWS)
