"""Guard rings: an n-tap ring in n-well to VDD inside a p-tap ring to VSS.

The rings wrap any cell. The n-well under the inner ring is a band, and
the wrapped cell's own n-well is filled out to meet it on the sides that
hold pfets, so a wrapped cell may keep nfets inside the rings on its
other side.
"""

import klayout.db as kdb

from .. import tech, wire
from ..device import CONTACT, CONTACT_PITCH, MCON_PITCH, TAP_HEIGHT, Drawing, contacts
from ..netlist import Circuit
from . import Cell
from .unit_source import UnitSource

TAP = TAP_HEIGHT
BAND = tech.snap((tech.rule("nwell.1") - TAP) / 2 + 5)
RING_GAP = BAND + tech.rule("diff/tap.11") + 200
MARGIN = BAND + tech.rule("diff/tap.9") + 400
CORNER = 200

# Units in wells of their own keep the well spacing from the band, above and
# below, where no strap stands between them and the ring.
WELL_SPACE = tech.rule("nwell.2a") - (MARGIN - BAND)

# Contacts a few microns apart around a large block: the ring carries no
# current, and each contact is a node of the extracted network.
RING_CONTACT_PITCH = 3000


def ring(drawing, inner, kind, pitch=None):
    """A closed tap ring whose inner edge is the box inner. Returns its outer box.

    The contacts are as dense as the rules allow unless a pitch is given.
    """
    outer = inner.enlarged(TAP, TAP)

    def band(layer, grow):
        region = kdb.Region(outer.enlarged(grow, grow)) - kdb.Region(inner.enlarged(-grow, -grow))
        drawing.cell.shapes(drawing.layout.layer(*tech.LAYER[layer])).insert(region)

    band("tap", 0)
    band("li", 0)
    band("met1", 0)
    band("nsdm" if kind == "n" else "psdm", tech.IMPLANT_ENCLOSURE)
    if kind == "n":
        band("nwell", BAND)

    # contacts along each side, clear of the corners
    margin = (TAP - CONTACT) // 2
    sides = [
        ("x", inner.left, inner.right, inner.bottom - TAP + margin),
        ("x", inner.left, inner.right, inner.top + margin),
        ("y", inner.bottom, inner.top, inner.left - TAP + margin),
        ("y", inner.bottom, inner.top, inner.right + margin),
    ]
    for axis, low, high, across in sides:
        for layer, dense in (("licon", CONTACT_PITCH), ("mcon", MCON_PITCH)):
            for along in contacts(low, high, CONTACT, pitch or dense, CORNER):
                if axis == "x":
                    drawing.box(layer, along, across, along + CONTACT, across + CONTACT)
                else:
                    drawing.box(layer, across, along, across + CONTACT, along + CONTACT)
    return outer


def wrap(drawing, content, well, well_sides, vdd, vss=None):
    """Both rings around the box content, with its n-well filled out to the inner ring.

    well_sides names the sides ('left', 'right', 'top', 'bottom') towards which the
    content's well box is extended. vdd and vss are met1 boxes of the content that are
    strapped to the rings: vdd sideways on met1, vss down across the inner ring on met2.
    """
    interior = content.enlarged(MARGIN, MARGIN)
    inner = ring(drawing, interior, "n")
    outer = ring(drawing, inner.enlarged(RING_GAP, RING_GAP), "p")

    # well fill
    reach = {"left": interior.left, "right": interior.right, "top": interior.top, "bottom": interior.bottom}
    fill = kdb.Box(reach["left"] if "left" in well_sides else well.left,
                   reach["bottom"] if "bottom" in well_sides else well.bottom,
                   reach["right"] if "right" in well_sides else well.right,
                   reach["top"] if "top" in well_sides else well.top)
    drawing.box("nwell", fill.left, fill.bottom, fill.right, fill.top)

    # supply straps
    drawing.box("met1", interior.left - 10, vdd.bottom, vdd.left + 10, vdd.top)
    if vss is not None:
        x = vss.left + wire.WIDTH
        wire.via(drawing, x, vss.center().y)
        wire.column(drawing, x, vss.center().y, outer.bottom + TAP // 2)
        wire.via(drawing, x, outer.bottom + TAP // 2, met1="x")
    return {"VDD": kdb.Box(inner.left, interior.top, inner.right, inner.top),
            "VSS": kdb.Box(outer.left, outer.top - TAP, outer.right, outer.top),
            "n_ring": inner, "p_ring": outer}


class GuardRing(Cell):
    """The rings around one unit source, the smallest content that lvs can match."""

    name = "guard_ring"

    def __init__(self):
        self.unit = UnitSource()
        self.ports = self.unit.ports + ["VSS"]

    def circuit(self):
        circuit = Circuit(self.name, self.ports)
        circuit.add("unit", self.unit.circuit(), **{port: port for port in self.unit.ports})
        return circuit

    def draw(self, book):
        drawing = Drawing(book.layout, self.name)
        unit = drawing.place(book.get(self.unit), 0, 0)
        content = book.get(self.unit).bbox()
        rings = wrap(drawing, content, content, ("left", "right", "top", "bottom"), unit["VDD"])
        for port in ("VDD", "VSS"):
            drawing.label("met1", port, rings[port])
        for port in ("VBP", "VBC", "DRAIN"):
            drawing.label("met1", port, unit[port])
        drawing.terminals = rings
        return drawing
