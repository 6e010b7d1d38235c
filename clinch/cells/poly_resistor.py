"""A meander of straight xhigh poly bodies in series, inside a p-tap ring to VSS.

Neighbouring bodies are joined at alternate ends by li straps over their
heads, so no poly is bent: signoff's LVS may extract a bent resistor that
no PCell drew as longer than it is. Magic extracts each body as one kit
resistor whose l is the length of the resistor marker.
"""

import klayout.db as kdb

from .. import tech
from ..device import CONTACT, MCON_PITCH, Drawing, contacts
from ..netlist import Circuit
from . import Cell
from .guard_ring import ring

# Kit widths of xhigh poly, each with its own model.
KIT_WIDTHS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}

ENCLOSURE = tech.rule("li.5")
HEAD = tech.rule("licon.1c + li.5") - ENCLOSURE
SLOT_WIDTH = tech.rule("licon.1b + 2 * li.5") - 2 * ENCLOSURE
SLOT_LENGTH = HEAD - ENCLOSURE


class PolyResistor(Cell):
    ports = ["A", "B", "VSS"]

    def __init__(self, name, segments, segment_length, width=350):
        if segments < 1:
            raise ValueError(f"{name}: a resistor needs at least one segment, not {segments}")
        if width < tech.rule("P+ poly.1a"):
            raise ValueError(f"{name}: xhigh poly width {width} nm is below the kit's minimum of "
                             f"{tech.rule('P+ poly.1a')} nm")
        if width not in KIT_WIDTHS:
            raise ValueError(f"{name}: the kit models xhigh poly only {sorted(KIT_WIDTHS)} nm wide, not {width} nm")
        if segment_length <= 0 or segment_length % tech.GRID:
            raise ValueError(f"{name}: segment length {segment_length} nm must be positive and on the "
                             f"{tech.GRID} nm grid")
        self.name = name
        self.segments = segments
        self.segment_length = segment_length
        self.width = width
        self.kind = f"res_xhigh_po_{KIT_WIDTHS[width]}"

    def nets(self):
        """The net at each end of the chain and between neighbouring segments."""
        return ["A"] + [f"n{index}" for index in range(1, self.segments)] + ["B"]

    def circuit(self):
        circuit = Circuit(self.name, self.ports)
        nets = self.nets()
        for index in range(self.segments):
            circuit.resistor(f"r{index}", self.kind, nets[index], nets[index + 1], "VSS", self.segment_length)
        return circuit

    def strap_side(self, index):
        """The end at which segment index is joined to the next one."""
        return "top" if index % 2 == 0 else "bottom"

    def draw(self, book):
        drawing = Drawing(book.layout, self.name)
        width, length = self.width, self.segment_length
        pitch = width + tech.rule("poly.2")
        lefts = [index * pitch for index in range(self.segments)]

        # bodies, each head with its contact slots against the marker
        heads = {}
        for index, left in enumerate(lefts):
            right = left + width
            drawing.box("poly", left, -HEAD, right, length + HEAD)
            drawing.box("polyres", left, 0, right, length)
            for side, slot in (("bottom", -SLOT_LENGTH), ("top", length)):
                for x in contacts(left, right, SLOT_WIDTH, SLOT_WIDTH + tech.RESISTOR_SLOT_SPACE, ENCLOSURE):
                    drawing.box("licon", x, slot, x + SLOT_WIDTH, slot + SLOT_LENGTH)
                heads[index, side] = kdb.Box(left, slot - ENCLOSURE, right, slot + SLOT_LENGTH + ENCLOSURE)

        # li over every head, straps at alternate ends
        strapped = set()
        for index in range(self.segments - 1):
            side = self.strap_side(index)
            drawing.cover("li", [heads[index, side], heads[index + 1, side]], 0)
            strapped |= {(index, side), (index + 1, side)}
        for key, head in heads.items():
            if key not in strapped:
                drawing.box("li", head.left, head.bottom, head.right, head.top)

        # ends of the chain on met1
        ends = [key for key in heads if key not in strapped]
        terminals = {}
        for port, key in zip(("A", "B"), sorted(ends)):
            head = heads[key]
            centre = head.center().x
            low, high = head.bottom, head.top
            for y in contacts(low, high, CONTACT, MCON_PITCH, tech.rule("m1.5")):
                drawing.box("mcon", centre - CONTACT // 2, y, centre + CONTACT // 2, y + CONTACT)
            terminals[port] = drawing.box("met1", head.left, low, head.right, high)

        # URPM and nitride cut over the poly
        poly = kdb.Box(lefts[0], -HEAD, lefts[-1] + width, length + HEAD)
        for layer, grow in tech.RESISTOR_ENCLOSURE.items():
            drawing.cover(layer, [poly], grow)

        # substrate ring, with p implant over all it holds
        inner = poly.enlarged(tech.rule("poly.9"), tech.rule("poly.9"))
        outer = ring(drawing, inner, "p")
        drawing.box("psdm", inner.left, inner.bottom, inner.right, inner.top)
        terminals["VSS"] = kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom)

        for port in self.ports:
            drawing.label("met1", port, terminals[port])
        drawing.terminals = terminals
        return drawing
