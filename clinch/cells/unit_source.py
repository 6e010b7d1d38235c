"""The cascoded unit current source: a pfet source under a pfet cascode."""

from .. import tech
from ..device import TAP_HEIGHT, Drawing, Row, tap_strip
from ..netlist import Circuit
from . import Cell

WELL_ENCLOSURE = 200
TAP_GAP = 400

# The source's drain and the cascode's source share one uncontacted
# diffusion, and the cascode gate stands a poly spacing and this margin past
# the end of the source's wider diffusion. The middle node then has no
# metal, which keeps its capacitance low and cuts its coupling to VBP and
# VBC to a few attofarads, though not to none (doc/dac_array.md, First
# bench).
MID_GAP = 25


class UnitSource(Cell):
    ports = ["VDD", "VBP", "VBC", "DRAIN"]

    def __init__(self, name="unit_source", source=(9000, 12000), cascode=(4000, 500)):
        self.name = name
        self.source = source
        self.cascode = cascode

    def circuit(self):
        circuit = Circuit(self.name, self.ports)
        circuit.mos("source", "pfet_01v8", "mid", "VBP", "VDD", "VDD", *self.source)
        circuit.mos("cascode", "pfet_01v8", "DRAIN", "VBC", "mid", "VDD", *self.cascode)
        return circuit

    def draw(self, book):
        layout = book.layout
        drawing = Drawing(layout, self.name)
        source = Row("pfet", *self.source, ["VDD", "mid"], ["VBP"], bare=(1,))
        cascode = Row("pfet", *self.cascode, ["mid", "DRAIN"], ["VBC"], bare=(0,))
        left = drawing.place(source.draw(layout, f"{self.name}_source"), 0, 0)

        # cascode on the source's drain, its gate a poly spacing past the wider diffusion
        x = left["diffusion"].right + tech.rule("poly.4") + MID_GAP - cascode.gate_lefts()[0]
        right = drawing.place(cascode.draw(layout, f"{self.name}_cascode"), x, 0)

        # body tie below, joined to the source's VDD column. It carries no
        # current, so one contact does: with a contact every few microns its
        # diffusion, li and met1 made a ladder that the extraction folds
        # into a dense block.
        length = right["diffusion"].right
        tap = drawing.place(tap_strip(layout, f"{self.name}_tap", "n", length, pitch=length),
                            0, -TAP_GAP - TAP_HEIGHT)
        drawing.box("met1", left["d0"].left, tap["tap"].top - 10, left["d0"].right, left["d0"].bottom + 10)

        drawing.cover("psdm", [left["diffusion"], right["diffusion"]], tech.IMPLANT_ENCLOSURE)
        drawing.cover("nwell", [left["diffusion"], right["diffusion"], tap["diffusion"]], WELL_ENCLOSURE)

        drawing.label("met1", "VDD", tap["tap"])
        drawing.label("met1", "VBP", left["g0"])
        drawing.label("met1", "VBC", right["g0"])
        drawing.label("met1", "DRAIN", right["d1"])
        drawing.terminals = {"VDD": tap["tap"], "VBP": left["g0"], "VBC": right["g0"], "DRAIN": right["d1"],
                             "VDD_column": left["d0"]}
        return drawing
