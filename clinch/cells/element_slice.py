"""One stage-4 element: a unit source and its switches inside both guard rings."""

from ..netlist import Circuit
from . import Cell
from .switch_pair import SwitchPair
from .unit_source import UnitSource


class ElementSlice(Cell):
    name = "element_slice"
    ports = ["VDD", "VSS", "VBP", "VBC", "D", "T", "OUTP", "OUTN", "TBUS"]

    def __init__(self):
        self.unit = UnitSource()
        self.switches = SwitchPair(4)

    def circuit(self):
        circuit = Circuit(self.name, self.ports)
        circuit.add("unit", self.unit.circuit(), VDD="VDD", VBP="VBP", VBC="VBC", DRAIN="BUS")
        circuit.add("switches", self.switches.circuit(), VDD="VDD", VSS="VSS", BUS="BUS", D="D", T="T",
                    OUTP="OUTP", OUTN="OUTN", TBUS="TBUS")
        return circuit
