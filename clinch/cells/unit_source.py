"""The cascoded unit current source: a pfet source under a pfet cascode."""

from .. import tech
from ..device import TAP_HEIGHT, Drawing, Row, tap_strip
from ..netlist import Circuit
from . import Cell

WELL_ENCLOSURE = 200
TAP_GAP = 400

# The body tie carries no current, so a few contacts do. A contact every
# 0.34 um gave Magic's extraction of the array about 250 resistors a unit
# on VDD, most of the network that the array's benches solve.
TAP_CONTACT_PITCH = 3000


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
        source = Row("pfet", *self.source, ["VDD", "mid"], ["VBP"]).draw(layout, f"{self.name}_source")
        cascode = Row("pfet", *self.cascode, ["mid", "DRAIN"], ["VBC"]).draw(layout, f"{self.name}_cascode")
        left = drawing.place(source, 0, 0)
        right = drawing.place(cascode, left["diffusion"].right + tech.rule("difftap.3"), 0)

        # source drain to cascode source
        bottom = max(left["d1"].bottom, right["d0"].bottom)
        top = min(left["d1"].top, right["d0"].top)
        drawing.box("met1", left["d1"].left, bottom, right["d0"].right, top)

        # body tie below, joined to the source's VDD column
        length = right["diffusion"].right
        tap = drawing.place(tap_strip(layout, f"{self.name}_tap", "n", length, pitch=TAP_CONTACT_PITCH),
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
