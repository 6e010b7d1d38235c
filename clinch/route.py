"""The array's router: rails, bias lines, element spines and buses on fixed tracks.

Every wire has its place given by the grid or by a track count, and nothing
is searched. Spines run down each column on met3 from the drain jogs of its
units, change to met2 below the array and land on their element's met3
track in the gathering channel. From there one met2 drop an element falls
to its switch pair, past the output straps. A column holds as many
elements as it has spine slots, and a placement that needs more is refused.
"""

from . import tech, wire

# Spine slots of a column, left to right from the unit's left edge. The last
# slot keeps a met3 spacing from the supply stack in the gap between units.
SLOT_FIRST = 400
SLOT_PITCH = wire.TRACK3_PITCH
SLOTS = 22

# A met2 drop and a met2 spine need a via2 pad and a spacing between centres.
DROP_CLEARANCE = wire.VIA2 // 2 + wire.VIA2_SIDE + tech.rule("m2.2") + wire.WIDTH // 2

CHANNEL_PITCH = wire.TRACK3_PITCH
SHORTEST_TRACK = 2000


class RoutingError(ValueError):
    pass


def spine_slots(column, names, column_x, reserved=()):
    """Slot x of each element's spine in a column, skipping slots too near a reserved drop."""
    free = [column_x + SLOT_FIRST + index * SLOT_PITCH for index in range(SLOTS)]
    free = [x for x in free if all(abs(x - drop) >= DROP_CLEARANCE for drop in reserved)]
    if len(names) > len(free):
        raise RoutingError(f"column {column} holds {len(names)} elements but has {len(free)} spine slots "
                           f"({SLOTS} less {SLOTS - len(free)} kept for drops)")
    return dict(zip(names, free))


def spine(drawing, x, drains, bottom, jog_y):
    """A met3 spine at x from its highest unit down to bottom, with a met2 jog from each drain."""
    for drain in drains:
        y = drain.bottom + jog_y
        wire.via(drawing, drain.center().x, y, met1="y")
        wire.track(drawing, y, drain.center().x, x, "met2")
        wire.via2(drawing, x, y)
    top = max(drain.bottom + jog_y for drain in drains)
    return drawing.box("met3", x - wire.TRACK3 // 2, bottom, x + wire.TRACK3 // 2, top + wire.TRACK3 // 2)


def row_line(drawing, y, pads, left, right):
    """A met2 line along a row through a via on each pad, out to met3 straps at left and right."""
    for x in pads:
        wire.via(drawing, x, y, met1="x")
    wire.track(drawing, y, left, right, "met2")
    wire.via2(drawing, left, y)
    wire.via2(drawing, right, y)


def strap(drawing, x, bottom, top):
    """A vertical met3 strap."""
    return drawing.box("met3", x - wire.TRACK3 // 2, bottom - wire.TRACK3 // 2, x + wire.TRACK3 // 2,
                       top + wire.TRACK3 // 2)


# Supply: a met4 stripe along each row, fed from a met5 strap at each end.
# A mesh of met4 and met5 over the whole array was drawn first, and its
# extracted network came out dense: after signoff folds each star into a
# mesh, VDD held 398,000 resistors among 5,948 nodes, and one operating
# point took longer than ten minutes. Rows fed from their ends stay a chain.
ROW_STRIPE = 6000
END_STRAP = 20000
END_VIAS = 4


def supply(drawing, levels, left, right, bottom, top):
    """met4 stripes at the heights levels from left to right, under met5 straps at both ends."""
    straps = [drawing.box("met5", left, bottom, left + END_STRAP, top),
              drawing.box("met5", right - END_STRAP, bottom, right, top)]
    pitch = END_STRAP // END_VIAS
    for y in levels:
        drawing.box("met4", left, y - ROW_STRIPE // 2, right, y + ROW_STRIPE // 2)
        for strap in straps:
            for index in range(END_VIAS):
                wire.via4(drawing, strap.left + pitch // 2 + index * pitch, y)
    return straps


def gather(drawing, spines, drops, top):
    """The gathering channel below the array.

    spines maps each element to the x of its met3 spines, which end at top;
    drops maps each element to the x of its drop, or to None where the bus
    ends on its track. Tracks are met3, one an element, in the order given.
    Returns each track's y and box, and the channel's bottom.
    """
    change = top
    first = change - wire.TRACK3_PITCH
    track_y = {element: first - index * CHANNEL_PITCH for index, element in enumerate(spines)}
    boxes = {}
    for element, xs in spines.items():
        y = track_y[element]
        for x in xs:
            wire.via2(drawing, x, change)
            wire.column(drawing, x, change, y)
            wire.via2(drawing, x, y)
        ends = list(xs) + ([drops[element]] if drops.get(element) is not None else [])
        boxes[element] = wire.track3(drawing, y, min(ends), max(max(ends), min(ends) + SHORTEST_TRACK))
        if drops.get(element) is not None:
            wire.via2(drawing, drops[element], y)
    bottom = min(track_y.values()) - wire.TRACK3 // 2
    return track_y, boxes, bottom
