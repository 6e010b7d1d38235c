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


# Supply: a stack from each unit's tap to a met4 stripe along its row, and
# the stripes fed at their middle from a met5 trunk. The sign-off folds
# every node that is no device terminal into its neighbours, so a supply
# drawn as a mesh, or as rails fed at both ends, comes out as dense blocks
# of resistors. A tree stays sparse.
STACK_X = 14330
STACK_Y = -545
ROW_STRIPE = 6000
TRUNK = 40000
TRUNK_VIAS = 2


def unit_stack(drawing, unit, x, y):
    """A met1 bridge from the tap of the unit placed at (x, y) to a stack up to met4 in the gap right of it."""
    tap = unit["VDD"]
    drawing.box("met1", tap.right - 10, tap.bottom, x + STACK_X, tap.top)
    wire.stack(drawing, x + STACK_X, y + STACK_Y)


def row_end(x):
    """Right end of a stripe whose last unit is placed at x, past that unit's stack."""
    return x + STACK_X + wire.VIA3_PAD4 // 2


def stripes(drawing, levels, left, right, centre):
    """met4 stripes at the heights levels from left to right, each with vias up to a trunk at centre."""
    pitch = 2 * wire.VIA4_PAD5
    for y in levels:
        drawing.box("met4", left, y - ROW_STRIPE // 2, right, y + ROW_STRIPE // 2)
        for index in range(TRUNK_VIAS):
            wire.via4(drawing, centre + (2 * index - TRUNK_VIAS + 1) * pitch // 2, y)


def trunk(drawing, centre, bottom, top):
    return drawing.box("met5", centre - TRUNK // 2, bottom, centre + TRUNK // 2, top)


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
