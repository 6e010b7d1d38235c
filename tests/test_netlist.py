import pytest

from clinch import build
from clinch.netlist import Circuit

PORT_ORDERS = [["Z", "A"], ["A", "Z"]]


def cards(text):
    """Cards of a SPICE text, without comments and blank lines."""
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def subckt_line(text, name):
    return next(card for card in cards(text) if card[:2] == [".subckt", name])


def child(ports):
    circuit = Circuit("child", ports)
    circuit.mos("pull", "nfet_01v8", "Z", "A", "VSS", "VSS", 420, 150)
    return circuit


@pytest.mark.parametrize("ports", PORT_ORDERS + [["VSS", "OUT", "IN"]])
def test_subckt_ports_in_given_order(ports):
    circuit = Circuit("top", ports)
    assert subckt_line(circuit.spice(), "top")[2:] == ports


@pytest.mark.parametrize("child_ports", PORT_ORDERS)
@pytest.mark.parametrize("given", PORT_ORDERS)
def test_instance_nets_in_child_port_order(child_ports, given):
    inner = child(child_ports + ["VSS"])
    circuit = Circuit("top", ["a", "z", "VSS"])
    circuit.add("inner", inner, **{port: port.lower() for port in given}, VSS="VSS")
    text = circuit.spice()

    assert subckt_line(text, "child")[2:] == child_ports + ["VSS"]
    instance = next(card for card in cards(text) if card[0] == "Xinner")
    assert instance == ["Xinner"] + [port.lower() for port in child_ports] + ["VSS", "child"]


@pytest.mark.parametrize("cell", build.cells(), ids=lambda cell: cell.name)
def test_no_card_carries_m(cell):
    for card in cards(cell.circuit().spice()):
        assert not any(word.lower().startswith("m=") for word in card), " ".join(card)


def test_open_port_raises():
    circuit = Circuit("top", ["a", "VSS"])
    circuit.add("inner", child(["Z", "A", "VSS"]), A="a", VSS="VSS")
    with pytest.raises(ValueError, match="leaves Z open"):
        circuit.spice()


def test_unknown_device_kind_raises():
    circuit = Circuit("top", ["a", "VSS"])
    circuit.mos("diode", "diode_01v8", "a", "a", "VSS", "VSS", 420, 150)
    with pytest.raises(ValueError, match="diode_01v8"):
        circuit.spice()


def test_unknown_resistor_kind_raises():
    circuit = Circuit("top", ["a", "b", "VSS"])
    circuit.resistor("load", "res_xhigh_po_0p40", "a", "b", "VSS", 5000)
    with pytest.raises(ValueError, match="res_xhigh_po_0p40"):
        circuit.spice()
