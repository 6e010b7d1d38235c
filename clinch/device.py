"""MOS devices and tap strips drawn with klayout.db.

A device is a row of gates across one diffusion. Diffusion i lies left of
gate i, so a row of n gates has n + 1 diffusions, each named by its net.
Each gate is contacted above or below the diffusion, and neighbouring
gates of one net on one side share a poly bar. Every terminal ends on
met1, and the terminals are returned as boxes for the cell to route.
"""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .tech import LAYER, rule

CONTACT = rule("licon.3")
CONTACT_PITCH = rule("licon.3") + rule("licon.2")
MCON_PITCH = rule("ct.1_a") + rule("ct.2")
TO_GATE = rule("licon.11") + 5
END_ENCLOSURE = rule("licon.5c")
SOURCE_DRAIN = 2 * TO_GATE + CONTACT
ROW_END = END_ENCLOSURE + CONTACT + TO_GATE
GATE_CONTACT = tech.snap(max(rule("licon.14"), rule("licon.9 + psdm.5a")) + 25)
PAD = CONTACT + 2 * rule("licon.8a")
PAD_LI_HEIGHT = 210
METAL_PAD = 290
TAP_HEIGHT = 290
LI_MIN_HEIGHT = 360
METAL_MIN_HEIGHT = 370
NPC_ENCLOSURE = 100


class Drawing:
    """Shapes of one cell, with the boxes that matter to the level above."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.terminals = {}

    def box(self, layer, left, bottom, right, top):
        box = kdb.Box(int(left), int(bottom), int(right), int(top))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(box)
        return box

    def label(self, layer, text, box):
        """A port label on metal, at the centre of the box."""
        centre = box.center()
        self.cell.shapes(self.layout.layer(*LAYER[layer + "_label"])).insert(kdb.Text(text, centre.x, centre.y))
        self.cell.shapes(self.layout.layer(*LAYER[layer + "_pin"])).insert(box)

    def place(self, child, x, y):
        transform = kdb.Trans(int(x), int(y))
        self.cell.insert(kdb.CellInstArray(child.cell.cell_index(), transform))
        return {name: box.transformed(transform) for name, box in child.terminals.items()}

    def bbox(self):
        return self.cell.bbox()

    def cover(self, layer, boxes, grow):
        """One rectangle of layer over the boxes, grown on every side."""
        whole = kdb.Box()
        for box in boxes:
            whole += box
        return self.box(layer, whole.left - grow, whole.bottom - grow, whole.right + grow, whole.top + grow)


def contacts(low, high, size, pitch, enclosure):
    """Lower edges of as many cuts as fit in [low, high], centred."""
    room = high - low - 2 * enclosure
    count = max(1, (room - size) // pitch + 1)
    span = size + (count - 1) * pitch
    start = tech.snap(low + (high - low - span) / 2 - tech.GRID / 2)
    return [start + index * pitch for index in range(count)]


def mcon_bar(drawing, left, right, bottom, pitch=MCON_PITCH):
    """li and met1 along a row of poly contacts whose cuts start at bottom."""
    lift = (PAD_LI_HEIGHT - CONTACT) // 2
    drawing.box("li", left, bottom - lift, right, bottom + CONTACT + lift)
    cuts = contacts(left, right, CONTACT, pitch, rule("m1.5") - rule("791_m1.4"))
    for x in cuts:
        drawing.box("mcon", x, bottom, x + CONTACT, bottom + CONTACT)
    lift = (METAL_PAD - CONTACT) // 2
    return drawing.box("met1", min(left, cuts[0] - rule("m1.5")), bottom - lift,
                       max(right, cuts[-1] + CONTACT + rule("m1.5")), bottom + CONTACT + lift)


@dataclass
class Row:
    kind: str
    width: int
    length: int
    diffusions: list
    gates: list
    sides: list = field(default_factory=list)
    spread: int = SOURCE_DRAIN
    bare: tuple = ()

    def __post_init__(self):
        device = f"{self.kind}_01v8"
        if device not in tech.MIN_WIDTH:
            raise ValueError(f"no device {device} in {tech.KIT}")
        if self.width < tech.MIN_WIDTH[device]:
            raise ValueError(f"{device} width {self.width} nm is below the kit's minimum of {tech.MIN_WIDTH[device]} nm")
        if self.length < tech.MIN_LENGTH[device]:
            raise ValueError(f"{device} length {self.length} nm is below the kit's minimum of {tech.MIN_LENGTH[device]} nm")
        if self.width % tech.GRID or self.length % tech.GRID:
            raise ValueError(f"{device} W = {self.width} nm and L = {self.length} nm must be on the {tech.GRID} nm grid")
        if len(self.diffusions) != len(self.gates) + 1:
            raise ValueError("a row of n gates needs n + 1 diffusion nets")
        self.sides = self.sides or ["top"] * len(self.gates)

    def spacing(self, index):
        """Width of the diffusion left of gate index, inner ones widened where two pads would clash."""
        if index == 0:
            return ROW_END
        pad = max(self.length, PAD)
        same_side = self.sides[index - 1] == self.sides[index]
        shared = same_side and self.gates[index - 1] == self.gates[index]
        if same_side and not shared:
            return max(self.spread, tech.snap(pad + rule("poly.2") - self.length))
        return self.spread

    def end(self):
        """Width of each end diffusion, whose contact sits as far from the gate as an inner one."""
        return max(ROW_END, self.spread // 2 + CONTACT // 2 + END_ENCLOSURE)

    def gate_lefts(self):
        lefts, x = [], 0
        for index in range(len(self.gates)):
            x += self.end() if index == 0 else self.spacing(index)
            lefts.append(x)
            x += self.length
        return lefts

    def column_centres(self):
        lefts = self.gate_lefts()
        centres = [self.end() - self.spread // 2]
        for index in range(1, len(lefts)):
            centres.append((lefts[index - 1] + self.length + lefts[index]) // 2 // tech.GRID * tech.GRID)
        centres.append(lefts[-1] + self.length + self.spread // 2)
        return centres

    def draw(self, layout, name):
        drawing = Drawing(layout, name)
        w, l = self.width, self.length
        lefts = self.gate_lefts()
        right = lefts[-1] + l + self.end()
        drawing.box("diff", 0, 0, right, w)
        grow = tech.IMPLANT_ENCLOSURE
        drawing.box("psdm" if self.kind == "pfet" else "nsdm", -grow, -grow, right + grow, w + grow)

        # source and drain columns, less the bare ones
        for index, centre in enumerate(self.column_centres()):
            if index in self.bare:
                continue
            left = centre - CONTACT // 2
            cuts = contacts(0, w, CONTACT, CONTACT_PITCH, END_ENCLOSURE)
            low, high = cuts[0] - rule("li.5"), cuts[-1] + CONTACT + rule("li.5")
            if high - low < LI_MIN_HEIGHT:
                middle = (low + high) // 2
                low, high = middle - LI_MIN_HEIGHT // 2, middle + LI_MIN_HEIGHT // 2
            for y in cuts:
                drawing.box("licon", left, y, left + CONTACT, y + CONTACT)
            drawing.box("li", left, low, left + CONTACT, high)
            vias = contacts(low, high, CONTACT, MCON_PITCH, 0)
            for y in vias:
                drawing.box("mcon", left, y, left + CONTACT, y + CONTACT)
            metal_low = min(0, low, vias[0] - rule("m1.5"))
            metal_high = max(w, high, vias[-1] + CONTACT + rule("m1.5"))
            if metal_high - metal_low < METAL_MIN_HEIGHT:
                metal_low = (metal_low + metal_high - METAL_MIN_HEIGHT) // 2
                metal_high = metal_low + METAL_MIN_HEIGHT
            drawing.terminals[f"d{index}"] = drawing.box(
                "met1", left - rule("791_m1.4"), metal_low, left + CONTACT + rule("791_m1.4"), metal_high)

        # gates, with bars over neighbours of one net on one side
        groups = []
        for index, net in enumerate(self.gates):
            if groups and groups[-1][-1] == index - 1 and self.gates[index - 1] == net and self.sides[index - 1] == self.sides[index]:
                groups[-1].append(index)
            else:
                groups.append([index])
        nitride = {"top": kdb.Box(), "bottom": kdb.Box()}
        for group in groups:
            side = self.sides[group[0]]
            first, last = lefts[group[0]], lefts[group[-1]] + l
            pad_left = min(first, (first + last) // 2 - PAD // 2)
            pad_right = max(last, pad_left + PAD)
            if side == "top":
                cut_bottom = w + GATE_CONTACT
            else:
                cut_bottom = -GATE_CONTACT - CONTACT
            pad_bottom, pad_top = cut_bottom - rule("licon.8a"), cut_bottom + CONTACT + rule("licon.8a")
            for index in group:
                gate_bottom = -rule("poly.8") if side == "top" else pad_top
                gate_top = pad_bottom if side == "top" else w + rule("poly.8")
                drawing.box("poly", lefts[index], min(gate_bottom, pad_bottom), lefts[index] + l, max(gate_top, pad_top))
            drawing.box("poly", pad_left, pad_bottom, pad_right, pad_top)
            cuts = contacts(pad_left, pad_right, CONTACT, CONTACT_PITCH, rule("licon.8a"))
            for x in cuts:
                nitride[side] += drawing.box("licon", x, cut_bottom, x + CONTACT, cut_bottom + CONTACT)
            metal = mcon_bar(drawing, cuts[0] - rule("li.5"), cuts[-1] + CONTACT + rule("li.5"), cut_bottom)
            for index in group:
                drawing.terminals[f"g{index}"] = metal

        # one nitride cut over each side's poly contacts, so that close ones never leave a slot
        for whole in nitride.values():
            if not whole.empty():
                drawing.box("npc", whole.left - NPC_ENCLOSURE, whole.bottom - NPC_ENCLOSURE,
                            whole.right + NPC_ENCLOSURE, whole.top + NPC_ENCLOSURE)
        drawing.terminals["diffusion"] = kdb.Box(0, 0, right, w)
        return drawing


def place_in_line(drawing, made, names, x, y):
    """Drawn rows placed left to right from x at height y, a diffusion spacing apart.

    Returns their terminals by name and the right edge of the last diffusion.
    """
    placed, gap = {}, rule("difftap.3")
    for name in names:
        placed[name] = drawing.place(made[name], x, y)
        x = placed[name]["diffusion"].right + gap
    return placed, x - gap


def gate_centre(terminals, index):
    """x of the middle of gate index of a placed row, which a drop from its pad lands on."""
    left = terminals[f"d{index}"].right
    right = terminals[f"d{index + 1}"].left
    return (left + right) // 2 // tech.GRID * tech.GRID


def tap_strip(layout, name, kind, length, height=TAP_HEIGHT, pitch=None):
    """A horizontal tap with contacts to met1. kind 'n' taps an n-well, 'p' the substrate.

    The contacts are as dense as the rules allow unless a pitch is given.
    """
    drawing = Drawing(layout, name)
    drawing.box("tap", 0, 0, length, height)
    grow = tech.IMPLANT_ENCLOSURE
    drawing.box("nsdm" if kind == "n" else "psdm", -grow, -grow, length + grow, height + grow)
    bottom = (height - CONTACT) // 2
    for x in contacts(0, length, CONTACT, pitch or CONTACT_PITCH, rule("licon.7")):
        drawing.box("licon", x, bottom, x + CONTACT, bottom + CONTACT)
    drawing.terminals["tap"] = mcon_bar(drawing, rule("licon.7") - rule("li.5"), length - rule("licon.7") + rule("li.5"),
                                        bottom, pitch or MCON_PITCH)
    drawing.terminals["diffusion"] = kdb.Box(0, 0, length, height)
    return drawing
