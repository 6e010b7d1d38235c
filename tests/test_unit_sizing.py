import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("unit_sizing", ROOT / "benches" / "unit_sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

UNITS = [f"unit{n}" for n in range(1, sizing.UNITS + 1)]


def log(tmp_path, values):
    path = tmp_path / "run.log"
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def complete():
    return {"gm_id": 10.2, "vdsat": 0.162, "margin": 0.1, "cell_ratio": 1.0, **{name: 1.0 for name in UNITS}}


# reading the logs

def test_read_takes_every_value(tmp_path):
    assert sizing.figures(log(tmp_path, complete()), sizing.MISMATCH_VALUES)["unit16"] == 1.0


def test_read_refuses_a_missing_unit(tmp_path):
    values = complete()
    del values["unit7"]
    with pytest.raises(sizing.SweepFailed, match="unit7"):
        sizing.figures(log(tmp_path, values), sizing.MISMATCH_VALUES)


@pytest.mark.parametrize("word", ["abc", "nan", "inf"])
def test_read_refuses_a_garbled_value(tmp_path, word):
    values = complete()
    values["unit3"] = word
    with pytest.raises(sizing.SweepFailed):
        sizing.figures(log(tmp_path, values), sizing.MISMATCH_VALUES)


def test_read_refuses_a_value_printed_twice(tmp_path):
    path = log(tmp_path, complete())
    path.write_text(path.read_text() + "unit1 = 1.01\n")
    with pytest.raises(sizing.SweepFailed, match="twice"):
        sizing.figures(path, sizing.MISMATCH_VALUES)


def test_read_refuses_a_missing_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.figures(tmp_path / "run.log", sizing.MISMATCH_VALUES)


def test_runs_are_keyed_by_corner():
    logs = {f"{corner}_ls_12.0_ws_9.0": Path(corner) for corner in sizing.CORNERS}
    assert sorted(sizing.by_corner(logs, sizing.CORNERS)) == sorted(sizing.CORNERS)


def test_runs_refuse_a_missing_corner():
    logs = {f"{corner}_ls_12.0_ws_9.0": Path(corner) for corner in sizing.CORNERS[1:]}
    with pytest.raises(sizing.SweepFailed, match="no run at tt"):
        sizing.by_corner(logs, sizing.CORNERS)


@pytest.mark.parametrize("name", ["fast_ls_12.0_ws_9.0", "ss_cold_ls_12.0_ws_9.0"])
def test_runs_refuse_an_unknown_or_repeated_corner(name):
    logs = {"ss_cold": Path("a"), name: Path("b")}
    with pytest.raises(sizing.SweepFailed):
        sizing.by_corner(logs, sizing.CORNERS)


# figures

def test_pooled_sigma_against_hand_value():
    """Two runs of two units, each 0.01 from its run's mean: four squares of 1e-4 over two degrees of freedom."""
    sigma, low, high = sizing.pooled([[1.0, 1.02], [0.99, 1.01]])
    assert sigma == pytest.approx(0.0141421, rel=1e-5)
    assert low < sigma < high


def test_pooled_sigma_ignores_a_common_offset():
    shifted = sizing.pooled([[1.1, 1.12], [0.89, 0.91]])[0]
    assert shifted == pytest.approx(sizing.pooled([[1.0, 1.02], [0.99, 1.01]])[0])


def test_spread_against_hand_values():
    """sigma_u of 1 %: 3 sqrt(1/32 + 1/8) = 1.1859 % for ratio_34, 3 sqrt(1/128 + 1/32) = 0.5929 % for ratio_23."""
    assert sizing.spread(1.0, 3) == pytest.approx(1.18585, rel=1e-5)
    assert sizing.spread(1.0, 2) == pytest.approx(0.59293, rel=1e-5)
    assert sizing.spread(1.0, 1) == pytest.approx(0.29646, rel=1e-4)


@pytest.mark.parametrize("drops", [(0.04, 0.06), (0.06, 0.04)])
def test_stack_takes_the_largest_drop(drops):
    values = {"source_vsd": 0.28, "cascode_vdsat": 0.09, "drop_s1": drops[0], "drop_s2": 0.01,
              "drop_s3": drops[1], "drop_s4": 0.02}
    assert sizing.stack(values) == pytest.approx(0.43)


def test_stack_refuses_a_missing_drop():
    with pytest.raises(KeyError):
        sizing.stack({"source_vsd": 0.28, "cascode_vdsat": 0.09, "drop_s1": 0.04})


@pytest.mark.parametrize("measured, inside", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_agrees_at_the_tolerance(measured, inside):
    assert sizing.agrees(measured, 1.0, 0.2) == inside


@pytest.mark.parametrize("measured, expected", [(math.nan, 1.0), (1.0, 0.0), (1.0, math.inf)])
def test_agrees_refuses_a_garbled_figure(measured, expected):
    with pytest.raises(sizing.SweepFailed):
        sizing.agrees(measured, expected, 0.2)


def test_sizes_start_at_the_first_unit_and_stay_in_the_models():
    swept = sizing.sizes()
    assert sizing.FIRST in swept
    assert max(length for _, length in swept) <= sizing.LONGEST
    assert max(width * length for width, length in swept) >= 240


# choice

def head(stacks):
    return {"corners": {corner: {"stack": stack} for corner, stack in zip(sizing.CORNERS, stacks)}}


@pytest.mark.parametrize("stacks, corner", [((0.40, 0.43, 0.41, 0.42, 0.39), "ss_cold"),
                                            ((0.43, 0.40, 0.41, 0.42, 0.39), "tt")])
def test_worst_stack_in_either_order(stacks, corner):
    assert sizing.worst_stack(head(stacks)) == (corner, max(stacks))


def study(entries):
    """Matching and headroom results from {size: (sigma_u at ff_cold in %, worst stack in V)}."""
    matching = {(size, sizing.RATIO_CORNER): {"sigma": sigma} for size, (sigma, _) in entries.items()}
    heads = {size: head((stack,) * 5) for size, (_, stack) in entries.items()}
    return matching, heads


# sigma_u that puts ratio_34 just inside and just past 0.8 %
AT_LIMIT = 0.8 / sizing.spread(1.0, 3)


def test_choose_takes_a_size_at_both_limits():
    assert sizing.choose(*study({(9, 12): (AT_LIMIT, 0.45)})) == (9, 12)


def test_choose_refuses_a_spread_just_past_the_limit():
    with pytest.raises(sizing.SweepFailed):
        sizing.choose(*study({(9, 12): (AT_LIMIT * 1.001, 0.40)}))


def test_choose_refuses_a_stack_just_past_the_limit():
    with pytest.raises(sizing.SweepFailed):
        sizing.choose(*study({(9, 12): (0.5, 0.4501)}))


@pytest.mark.parametrize("first, second", [((8, 12), (9, 12)), ((9, 12), (8, 12))])
def test_choose_takes_the_smaller_area_in_either_order(first, second):
    entries = {first: (0.6, 0.43), second: (0.5, 0.43)}
    assert sizing.choose(*study(entries)) == (8, 12)


@pytest.mark.parametrize("low, high", [(0.60, 0.62), (0.62, 0.60)])
def test_choose_takes_the_lower_spread_at_equal_area(low, high):
    entries = {(9, 12): (low, 0.43), (12, 9): (high, 0.40)}
    assert sizing.choose(*study(entries)) == ((9, 12) if low < high else (12, 9))


def test_choose_passes_over_a_smaller_size_with_too_tall_a_stack():
    entries = {(7, 14): (0.55, 0.47), (9, 12): (0.65, 0.43)}
    assert sizing.choose(*study(entries)) == (9, 12)


# bias figures

def test_hand_gate_load_against_hand_value():
    """3.9 x 8.854e-12 F/m / 4.23 nm = 8.163 fF/um², two thirds of it over 108 um² is 587.8 fF."""
    assert sizing.hand_gate_ff((9, 12)) == pytest.approx(587.75, rel=1e-4)


@pytest.mark.parametrize("units, shape", [(681, (31, 30)), (729, (31, 31)), (730, (32, 31))])
def test_grid_holds_the_units_inside_two_dummy_rings(units, shape):
    assert sizing.grid(units) == shape
    columns, rows = shape
    assert (columns - 4) * (rows - 4) >= units


@pytest.mark.parametrize("values", [(1.2, 3.4), (3.4, 1.2)])
def test_span_in_either_order(values):
    assert sizing.span(values, ".1f") == "1.2 to 3.4"


def test_span_of_equal_values():
    assert sizing.span([2.04, 2.01], ".1f") == "2.0"


@pytest.mark.parametrize("value, miss", [(1.0, 0.0), (0.9, 0.1), (2.2, 0.1), (2.0, 0.0)])
def test_outside_a_range(value, miss):
    assert sizing.outside(value, 1.0, 2.0) == pytest.approx(miss)


@pytest.mark.parametrize("size, name", [((4, 3), "4/3"), ((9, 12), "3/4"), ((6.875, 13.75), "1/2")])
def test_ratio_names(size, name):
    assert sizing.ratio_name(size) == name
