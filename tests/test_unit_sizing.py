import importlib.util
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


def test_read_takes_every_value(tmp_path):
    assert sizing.read(log(tmp_path, complete()))["unit16"] == 1.0


def test_read_refuses_a_missing_unit(tmp_path):
    values = complete()
    del values["unit7"]
    with pytest.raises(sizing.SweepFailed, match="unit7"):
        sizing.read(log(tmp_path, values))


@pytest.mark.parametrize("word", ["abc", "nan", "inf"])
def test_read_refuses_a_garbled_value(tmp_path, word):
    values = complete()
    values["unit3"] = word
    with pytest.raises(sizing.SweepFailed):
        sizing.read(log(tmp_path, values))


def test_read_refuses_a_value_printed_twice(tmp_path):
    path = log(tmp_path, complete())
    path.write_text(path.read_text() + "unit1 = 1.01\n")
    with pytest.raises(sizing.SweepFailed, match="twice"):
        sizing.read(path)


def test_pooled_sigma_against_hand_value():
    """Two runs of two units, each 0.01 from its run's mean: four squares of 1e-4 over two degrees of freedom."""
    sigma, low, high = sizing.pooled([[1.0, 1.02], [0.99, 1.01]])
    assert sigma == pytest.approx(0.0141421, rel=1e-5)
    assert low < sigma < high


def test_pooled_sigma_ignores_a_common_offset():
    shifted = sizing.pooled([[1.1, 1.12], [0.89, 0.91]])[0]
    assert shifted == pytest.approx(sizing.pooled([[1.0, 1.02], [0.99, 1.01]])[0])


def results(sigmas, vdsats=None):
    """Sweep results with the given tt sigma (and vdsat) for each size, the start at 2.16 % and 0.162 V."""
    found = {}
    for size in sizing.SIZES:
        sigma = sigmas.get(size, 5.0)
        vdsat = (vdsats or {}).get(size, 0.150)
        found[size, "tt"] = {"sigma": sigma, "vdsat": vdsat}
    found[sizing.START, "tt"] = {"sigma": 2.16, "vdsat": 0.162}
    return found


def test_choose_takes_a_size_at_the_target():
    assert sizing.choose(results({(4, 3): 2.1})) == (4, 3)


def test_choose_refuses_a_size_just_past_the_target():
    with pytest.raises(sizing.SweepFailed):
        sizing.choose(results({(4, 3): 2.1001}))


def test_choose_refuses_a_higher_saturation_voltage():
    with pytest.raises(sizing.SweepFailed):
        sizing.choose(results({(2, 4): 1.7}, {(2, 4): 0.1625}))


@pytest.mark.parametrize("first, second", [(2.0, 1.9), (1.9, 2.0)])
def test_choose_takes_the_smaller_area_then_the_lower_sigma(first, second):
    chosen = sizing.choose(results({(3, 4): first, (4, 3): second, (4, 4): 1.0}))
    assert chosen == ((3, 4) if first < second else (4, 3))
