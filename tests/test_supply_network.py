"""The supply network counter of benches/supply_network.py."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "supply_network"
spec = importlib.util.spec_from_file_location("supply_network", ROOT / "benches" / "supply_network.py")
supply = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply)


def chain():
    return supply.read(CASES / "chain.spice")


def test_counts_of_the_chain():
    resistors, capacitors, devices = chain()
    assert (len(resistors), capacitors, devices) == (6, 2, 2)


def test_vdd_by_hand():
    """Rw0 to Rw2 and the tie lie on VDD; Rw4 reaches another net and is left out."""
    found = supply.network(chain()[0], "VDD")
    assert found == {"resistors": 4, "nodes": 4, "largest_degree": 4, "least_ohms": 1e-3, "most_ohms": 400}


def test_vss_alone():
    found = supply.network(chain()[0], "VSS")
    assert (found["resistors"], found["largest_degree"], found["most_ohms"]) == (1, 1, 12)


def test_largest_degree_in_either_order():
    """The busiest node is found whether it comes first or last."""
    star = [("VDD", f"VDD__n{index}", 1.0) for index in range(3)] + [("VDD__n0", "VDD__n9", 1.0)]
    assert supply.network(star, "VDD")["largest_degree"] == 3
    assert supply.network(list(reversed(star)), "VDD")["largest_degree"] == 3


def test_least_and_most_in_either_order():
    pair = [("VDD", "VDD__a", 5.0), ("VDD", "VDD__b", 7.0)]
    for order in (pair, list(reversed(pair))):
        found = supply.network(order, "VDD")
        assert (found["least_ohms"], found["most_ohms"]) == (5.0, 7.0)


def test_report_has_a_row_a_net():
    text = supply.report(CASES / "chain.spice")
    assert "| VDD | 4 | 4 | 4 | 0.001 | 400 |" in text
    assert "| VSS | 1 | 2 | 1 | 12 | 12 |" in text


# Inputs that must fail

def test_net_without_resistors_fails():
    with pytest.raises(ValueError, match="no resistor lies on the net VBP"):
        supply.network(chain()[0], "VBP")


@pytest.mark.parametrize("text, message", [
    ("Rw0 VDD VDD__n0 two\n", "cannot read the value"),
    ("Rw0 VDD VDD__n0\n", "two nodes and a value"),
    ("Rw0 VDD VDD__n0 1\nQ1 a b c npn\n", "not an element"),
    ("* nothing\n", "holds no resistor"),
], ids=["garbled value", "short line", "unknown element", "no resistor"])
def test_bad_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        supply.read(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        supply.read(tmp_path / "absent.spice")


def test_spice_suffixes():
    """m is milli and meg is mega, as in SPICE."""
    assert supply.value("1m", "") == pytest.approx(1e-3)
    assert supply.value("1meg", "") == pytest.approx(1e6)
    assert supply.value("2.2k", "") == pytest.approx(2200)
    assert supply.value("4e11", "") == pytest.approx(4e11)
