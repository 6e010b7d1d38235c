"""Vias and straight wires on fixed widths, for routing inside a cell."""

import math

from .tech import DECK_AREA, GRID, rule

VIA = rule("via.1a_a")
SIDE = rule("via.4a")
END = rule("via.5a")
WIDTH = VIA + 2 * SIDE
PITCH = WIDTH + rule("m2.2")

VIA2 = rule("via2.1a_a")
VIA2_SIDE = rule("via2.4")

# The deck checks via2.5 on met2, whatever its message says.
VIA2_END = rule("via2.5")
TRACK3 = VIA2 + 2 * rule("m3.4")
TRACK3_PITCH = TRACK3 + rule("m3.2")


def via(drawing, x, y, met1="y", met2="y"):
    """A via1 centred at (x, y), with met1 and met2 pads long along the axis given for each."""
    drawing.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    for layer, axis in (("met1", met1), ("met2", met2)):
        half, long = WIDTH // 2, VIA // 2 + END
        if axis == "x":
            half, long = long, half
        drawing.box(layer, x - half, y - long, x + half, y + long)


def via2(drawing, x, y):
    """A via2 centred at (x, y), its met2 pad long along y and its met3 pad square."""
    drawing.box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    side, end = VIA2 // 2 + VIA2_SIDE, VIA2 // 2 + VIA2_END
    drawing.box("met2", x - side, y - end, x + side, y + end)
    half = TRACK3 // 2
    drawing.box("met3", x - half, y - half, x + half, y + half)


def column(drawing, x, low, high, layer="met2"):
    """A vertical wire of via width, ending a via's enclosure past each end."""
    low, high = sorted((low, high))
    long = VIA // 2 + END
    return drawing.box(layer, x - WIDTH // 2, low - long, x + WIDTH // 2, high + long)


def track(drawing, y, left, right, layer="met1"):
    """A horizontal wire of via width, ending a via's enclosure past each end."""
    left, right = sorted((left, right))
    long = VIA // 2 + END
    return drawing.box(layer, left - long, y - WIDTH // 2, right + long, y + WIDTH // 2)


def drop(drawing, x, start, end, along="y"):
    """From a met1 terminal at (x, start) on met2 to a met1 track at (x, end)."""
    via(drawing, x, start, met1=along)
    column(drawing, x, start, end)
    via(drawing, x, end, met1="x")


def track3(drawing, y, left, right):
    """A horizontal met3 wire that covers a via2 pad at either end."""
    left, right = sorted((left, right))
    return drawing.box("met3", left - TRACK3 // 2, y - TRACK3 // 2, right + TRACK3 // 2, y + TRACK3 // 2)


def stub(drawing, x, start, end, along="y"):
    """From a met1 terminal at (x, start) down or up on met2 to a met3 track at (x, end)."""
    via(drawing, x, start, met1=along)
    column(drawing, x, start, end)
    via2(drawing, x, end)


VIA3 = rule("via3.1_a")
VIA3_PAD3 = VIA3 + 2 * rule("via3.5")

# A lone via3 pad on met3 is long along y to reach the met3 minimum area.
VIA3_PAD3_LONG = 2 * GRID * math.ceil(DECK_AREA["m3.6"] * 1e6 / VIA3_PAD3 / (2 * GRID))
VIA3_PAD4 = VIA3 + 2 * rule("m4.3")
VIA4 = rule("via4.1_a")
VIA4_PAD4 = VIA4 + 2 * rule("via4.4")
VIA4_PAD5 = VIA4 + 2 * rule("m5.3")


def square(drawing, layer, x, y, side):
    half = side // 2
    return drawing.box(layer, x - half, y - half, x + half, y + half)


def via3(drawing, x, y):
    """A via3 centred at (x, y) with square met3 and met4 pads."""
    square(drawing, "via3", x, y, VIA3)
    drawing.box("met3", x - VIA3_PAD3 // 2, y - VIA3_PAD3_LONG // 2, x + VIA3_PAD3 // 2, y + VIA3_PAD3_LONG // 2)
    square(drawing, "met4", x, y, VIA3_PAD4)


def via4(drawing, x, y):
    """A via4 centred at (x, y) with square met4 and met5 pads."""
    square(drawing, "via4", x, y, VIA4)
    square(drawing, "met4", x, y, VIA4_PAD4)
    square(drawing, "met5", x, y, VIA4_PAD5)


def stack(drawing, x, y, top="met4", met1="x"):
    """Vias from a met1 rail at (x, y), along x unless told, up to met4 or met5."""
    via(drawing, x, y, met1=met1)
    via2(drawing, x, y)
    via3(drawing, x, y)
    if top == "met5":
        via4(drawing, x, y)
