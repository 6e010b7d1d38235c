"""One stage-4 element: a unit source and its switches inside both guard rings."""

import klayout.db as kdb

from .. import wire
from ..device import Drawing
from ..netlist import Circuit
from . import Cell
from .guard_ring import wrap
from .switch_pair import SwitchPair
from .unit_source import UnitSource

UNIT_GAP = 600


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

    def draw(self, book):
        drawing = Drawing(book.layout, self.name)
        switch_cell, unit_cell = book.get(self.switches), book.get(self.unit)

        # unit above the switches, its drain over the bus
        switches = drawing.place(switch_cell, 0, 0)
        bus = switches["BUS_via"].center()
        x = bus.x - unit_cell.terminals["DRAIN"].center().x
        y = switch_cell.bbox().top + UNIT_GAP - unit_cell.bbox().bottom
        unit = drawing.place(unit_cell, x, y)

        # drain to bus on met2
        drain = unit["DRAIN"]
        drain_y = drain.bottom + wire.VIA // 2 + wire.END
        wire.via(drawing, bus.x, drain_y)
        wire.column(drawing, bus.x, bus.y, drain_y)

        # unit supply to switch supply
        left = max(unit["VDD"].left, switches["VDD"].left)
        drawing.box("met1", left, switches["VDD"].top - 10, left + unit["VDD"].height(), unit["VDD"].bottom + 10)

        # rings
        content = switch_cell.bbox() + unit_cell.bbox().moved(x, y)
        well = switches["well"] + kdb.Box(unit_cell.bbox()).moved(x, y)
        rings = wrap(drawing, content, well, ("left", "right", "top"), unit["VDD"], switches["VSS"])

        # ports
        for port in ("VBP", "VBC"):
            drawing.label("met1", port, unit[port])
        for port in ("D", "T", "OUTP", "OUTN", "TBUS"):
            drawing.label("met1", port, switches[port])
        for port in ("VDD", "VSS"):
            drawing.label("met1", port, rings[port])
        drawing.terminals = {**rings, **{port: unit[port] for port in ("VBP", "VBC")},
                             **{port: switches[port] for port in ("D", "T", "OUTP", "OUTN", "TBUS")}}
        return drawing
