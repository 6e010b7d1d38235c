"""Gradient sensitivity of the placements: linear cancellation, the aims of R8, a hand calculation, bad input."""

from pathlib import Path

import pytest

from clinch.gradients import GM_ID, GRADIENTS, LINEAR, markdown, sensitivity, table
from clinch.placement import Placement

COLUMNS = 25
ROWS = 29

# Aims of design review R8 in % per mV at the grid's edge.
ELEMENT_AIM = 0.05
RATIO_AIM = 0.1
RATIOS = ("ratio_12", "ratio_23", "ratio_34")


def flipped(placement):
    """The placement mirrored left to right."""
    return Placement(placement.columns, placement.rows,
                     {(-column, row): name for (column, row), name in placement.units.items()})


@pytest.mark.parametrize("gradient", LINEAR)
def test_linear_gradients_cancel_in_the_common_centroid(common, gradient):
    row = sensitivity(common, gradient)
    assert all(abs(row[column]) < 1e-9 for column in ("s1 element",) + RATIOS)


@pytest.mark.parametrize("gradient", [name for name in GRADIENTS if name not in LINEAR])
def test_second_order_gradients_within_the_aims(common, gradient):
    row = sensitivity(common, gradient)
    assert abs(row["s1 element"]) <= ELEMENT_AIM
    assert all(abs(row[ratio]) <= RATIO_AIM for ratio in RATIOS)


def test_stage_4_element_against_a_hand_calculation(common):
    # s4_0 sits at column 10 on the x axis, the active grid's half-width is
    # 12 columns, and stage 4 is point-symmetric about the centre, so a
    # linear x gradient moves it 9.2 /V x 1 mV x 10 / 12 = 0.7667 % from
    # its stage mean, the largest of its stage.
    assert common.positions("s4_0") == [(10, 0)]
    assert sensitivity(common, "linear x")["s4 element"] == pytest.approx(0.92 * 10 / 12, abs=1e-9)
    assert GM_ID == 9.2


def test_stage_4_second_order_against_a_hand_calculation(common):
    # The eight stage-4 units stand at (+/-10, 0), (0, +/-11) and (+/-7, +/-8)
    # on the grid, whose half-widths are 12 columns and 14 rows. Under x
    # squared they read (10/12)^2 = 0.6944 twice, (7/12)^2 = 0.3403 four
    # times and 0 twice, a mean of 0.34375, so s4_0 stands 0.3507 above it:
    # 9.2 /V x 1 mV x 0.3507 = 0.3226 %. With the axes swapped the same
    # units give -0.292 %. Under the xy saddle s4_1 at (7, 8) reads
    # 7/12 x 8/14 = 1/3 over a mean of 0, 0.3067 %, and -0.3067 % with the
    # saddle's sign turned.
    assert [common.positions(f"s4_{index}")[0] for index in range(8)] == [
        (10, 0), (7, 8), (0, 11), (-7, 8), (-10, 0), (-7, -8), (0, -11), (7, -8)]
    mean = (2 * (10 / 12) ** 2 + 4 * (7 / 12) ** 2) / 8
    assert sensitivity(common, "x squared")["s4 element"] == pytest.approx(0.92 * ((10 / 12) ** 2 - mean), abs=1e-9)
    assert sensitivity(common, "xy saddle")["s4 element"] == pytest.approx(0.92 * (7 / 12) * (8 / 14), abs=1e-9)


def test_row_ordered_copy_does_not_cancel(ordered):
    assert abs(sensitivity(ordered, "linear y")["ratio_12"]) > 0.5


def test_worst_element_kept_with_its_sign_both_ways(ordered):
    """The largest deviation is picked by size, whichever sign it has."""
    left = sensitivity(ordered, "linear x")["s1 element"]
    right = sensitivity(flipped(ordered), "linear x")["s1 element"]
    assert left < -0.05
    assert right == pytest.approx(-left, abs=1e-12)


def test_element_short_of_units_is_refused(common):
    units = dict(common.units)
    units[common.positions("s1_3")[0]] = "dummy"
    with pytest.raises(ValueError, match="s1_3 has 63 units"):
        sensitivity(Placement(COLUMNS, ROWS, units), "radial")


def test_unknown_gradient_is_refused(common):
    with pytest.raises(KeyError):
        sensitivity(common, "cubic")


def test_markdown_has_a_row_a_gradient(common):
    lines = markdown(common).splitlines()
    assert len(lines) == 2 + len(GRADIENTS)
    assert "-0.000" not in "\n".join(lines)
    assert set(table(common)) == set(GRADIENTS)


def test_tables_in_the_doc_are_current(common, ordered):
    text = (Path(__file__).parents[1] / "doc" / "dac_array.md").read_text()
    for placement in (common, ordered):
        assert markdown(placement) in text
