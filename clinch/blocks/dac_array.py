"""The element array: units, switch row, bias and rings in one block.

The unit array sits top left with the bias cell to its right. Below the
array the element spines are gathered onto one met3 track an element, and
a met2 drop from each track falls past the OUTP, OUTN and TBUS straps to
its switch pair. The pairs stand in one row with their tops aligned, so
that their n-taps share one VDD rail. The supply enters on a met5 strap
along the top, which feeds the met5 trunks of the array and of the bias
cell's master. The pin sits on the strap where both feeds drop alike.
The bias cell's ground leaves on its own strap to the VSS pin at the
block's right edge, so that the guard rings carry no current.
"""

import klayout.db as kdb

from .. import route, tech, wire
from ..cells import Book, Cell
from ..cells.bias import Bias
from ..cells.guard_ring import MARGIN, RING_CONTACT_PITCH, TAP, ring
from ..cells.switch_pair import SwitchPair
from ..cells.unit_array import UnitArray
from ..device import Drawing
from ..netlist import Circuit
from ..placement import REFERENCE, common_centroid, elements, stage_of

# Active grid of the unit array, an odd count each way for a centre unit.
COLUMNS = 25
ROWS = 29

# Switch row: one pair an element at a fixed pitch, stage 1 first.
SWITCH_PITCH = 23100
SWITCH_LEFT = 6000

# Output straps below the channel, top to bottom, with their widths. Each
# stays under 3 um, past which met3 needs a wider spacing. The pins sit at
# the stage-1 end, so that the largest currents cross the least strap.
STRAPS = [("OUTP", 2500), ("OUTN", 2500), ("TBUS", 1000)]
STRAP_SPACE = 500
GAP = 2000

# Supply wiring: rail widths and the top strap.
RAIL = 2000
TOP_STRAP = 20000
BIAS_GAP = 5000

# The bias cell's ground strap under the mirror rail, as wide as the top
# strap, joined to the rail by fingers. The gap keeps the rail's neighbours
# clear of the spacing that met1 wider than 3 um needs (m1.3b, 0.28 um).
GROUND_STRAP = TOP_STRAP
GROUND_GAP = 1000
FINGER = 1000
FINGER_PITCH = 10000

# Supply currents of the units and of the bias cell in uA, extracted at tt
# (doc/dac_array.md, First bench). The VDD pin divides the top strap between
# the two trunks in the inverse ratio, so that the strap drops alike to the
# array and to the master whose current the array copies.
ARRAY_CURRENT = 651
BIAS_CURRENT = 421

# The bias cell's VBP and VBC tracks meet the array's right straps in the
# third active row, between its VBC and VBP lines.
LINK_ROW = 2
LINK_Y = 6500


def port_names(order=None):
    order = elements() if order is None else order
    data = [f"D{name[1:]}" for name in order]
    select = [f"T{name[1:]}" for name in order]
    return ["VDD", "VSS", "IREF", "PD", "OUTP", "OUTN", "TBUS", REFERENCE.upper()] + data + select


class DacArray(Cell):
    def __init__(self, name="dac_array", placement=None):
        self.name = name
        self.placement = placement or common_centroid(COLUMNS, ROWS)
        self.order = [element for element in elements() if element in set(self.placement.units.values())]
        self.ports = port_names(self.order)
        self.bias = Bias()
        self.switches = {stage: SwitchPair(stage) for stage in (1, 2, 3, 4)}
        self.array = UnitArray(f"{name}_units", self.placement, self.drops().values())

    def drops(self):
        """x of each element's drop, which is the bus via of its switch pair."""
        book = Book()
        drops = {}
        for index, element in enumerate(self.order):
            cell = book.get(self.switches[stage_of(element)])
            drops[element] = SWITCH_LEFT + index * SWITCH_PITCH + cell.terminals["BUS_via"].center().x
        return drops

    def circuit(self):
        circuit = Circuit(self.name, self.ports)
        circuit.add("bias", self.bias.circuit(), VDD="VDD", VSS="VSS", IREF="IREF", PD="PD", VBP="VBP", VBC="VBC")
        array_nets = {port: port for port in ("VDD", "VBP", "VBC", REFERENCE.upper())}
        array_nets.update({element: f"bus{element[1:]}" for element in self.order})
        circuit.add("units", self.array.circuit(), **array_nets)
        for element in self.order:
            pair = self.switches[stage_of(element)].circuit()
            circuit.add(f"switch{element[1:]}", pair, VDD="VDD", VSS="VSS", BUS=f"bus{element[1:]}",
                        D=f"D{element[1:]}", T=f"T{element[1:]}", OUTP="OUTP", OUTN="OUTN", TBUS="TBUS")
        return circuit

    def draw(self, book):
        drawing = Drawing(book.layout, self.name)
        array_cell = book.get(self.array)
        array = drawing.place(array_cell, 0, 0)
        unit_ring = array["ring"]

        # gathering channel under the array
        nets = self.order + [REFERENCE.upper()]
        drops = self.drops()
        track_y, tracks, channel_bottom = route.gather(
            drawing, {net: array_cell.spines[net] for net in nets}, drops, array_cell.spine_bottom)

        # output straps
        strap_left = unit_ring.left + RAIL + GAP
        strap_right = SWITCH_LEFT + len(self.order) * SWITCH_PITCH
        straps, y = {}, channel_bottom - GAP
        for port, width in STRAPS:
            straps[port] = drawing.box("met3", strap_left, y - width, strap_right, y)
            y -= width + STRAP_SPACE
        switch_top = y + STRAP_SPACE - GAP

        # switch row, tops aligned
        pairs = {}
        for index, element in enumerate(self.order):
            cell = book.get(self.switches[stage_of(element)])
            pairs[element] = drawing.place(cell, SWITCH_LEFT + index * SWITCH_PITCH, switch_top - cell.bbox().top)

        # outputs up to their straps, and each element's drop down to its bus
        for element, pair in pairs.items():
            bus_y = pair["BUS_via"].center().y
            for port, _ in STRAPS:
                x, strap_y = pair[port].center().x, straps[port].center().y
                wire.via(drawing, x, bus_y)
                wire.column(drawing, x, bus_y, strap_y)
                wire.via2(drawing, x, strap_y)
            wire.column(drawing, drops[element], bus_y, track_y[element])

        # supply rail along the n-taps, up the left side to the array's ring
        first, last = pairs[self.order[0]], pairs[self.order[-1]]
        ntap = first["VDD"]
        drawing.box("met1", unit_ring.left, ntap.bottom, last["VDD"].right, ntap.top)
        drawing.box("met1", unit_ring.left, ntap.bottom, unit_ring.left + RAIL, unit_ring.bottom + TAP)

        # ground rail below the pairs, a jumper from each p-tap
        rail_top = min(pair["VSS"].bottom for pair in pairs.values()) - GAP
        rail = drawing.box("met1", unit_ring.left, rail_top - RAIL, strap_right, rail_top)
        for pair in pairs.values():
            tap = pair["VSS"]
            drawing.box("met1", tap.left, rail.top - 10, tap.left + RAIL // 2, tap.bottom + 10)

        # bias cell right of the array, its VBP and VBC tracks level with the links
        bias_cell = book.get(self.bias)
        row = sorted(array_cell.row_origin)[LINK_ROW]
        vbc_y = array_cell.row_origin[row] + LINK_Y
        vbp_y = vbc_y + wire.TRACK3_PITCH
        offset = vbc_y - bias_cell.terminals["VBC"].center().y
        if bias_cell.terminals["VBP"].center().y + offset != vbp_y:
            raise ValueError("the bias cell's VBP and VBC tracks are no longer one track pitch apart")
        bias = drawing.place(bias_cell, unit_ring.right + BIAS_GAP - bias_cell.bbox().left, offset)

        # VBP straight to the outer strap, VBC under it on met2 to the inner one
        vbp_strap, vbc_strap = array["VBP"], array["VBC"]
        wire.track3(drawing, vbp_y, vbp_strap.center().x, bias["VBP"].left)
        hop = vbp_strap.center().x + wire.TRACK3_PITCH
        wire.track3(drawing, vbc_y, hop, bias["VBC"].left)
        wire.via2(drawing, hop, vbc_y)
        wire.track(drawing, vbc_y, vbc_strap.center().x, hop, "met2")
        wire.via2(drawing, vbc_strap.center().x, vbc_y)

        # supply: a met5 strap along the top, joined to the array's trunk and the bias cell's
        trunks = [array_cell.supply, bias["VDD"]]
        strap_bottom = max(unit_ring.top, bias["VDD"].top) + GAP
        top = drawing.box("met5", trunks[0].left, strap_bottom, trunks[1].right, strap_bottom + TOP_STRAP)
        for trunk in trunks:
            drawing.box("met5", trunk.left, trunk.top - 10, trunk.right, top.bottom + 10)
        share = BIAS_CURRENT / (ARRAY_CURRENT + BIAS_CURRENT)
        pin_x = tech.snap(trunks[0].center().x + share * (trunks[1].center().x - trunks[0].center().x))
        pin = kdb.Box(pin_x - TOP_STRAP // 2, top.bottom, pin_x + TOP_STRAP // 2, top.top)

        # ground ring around everything, the switch row's ground rail tied to it
        interior = drawing.bbox().enlarged(MARGIN, MARGIN)
        ring(drawing, interior, "p", RING_CONTACT_PITCH)
        drawing.box("met1", interior.left - 10, rail.bottom, interior.right + 10, rail.top)

        # the bias cell's ground strap out to the pin, which the ring meets at its right side
        vss = bias["VSS"]
        strap_top = vss.bottom - GROUND_GAP
        drawing.box("met1", vss.left, strap_top - GROUND_STRAP, interior.right + 10, strap_top)
        for x in range(vss.left, vss.right - FINGER + 1, FINGER_PITCH):
            drawing.box("met1", x, strap_top - 10, x + FINGER, vss.bottom + 10)
        drawing.box("met1", vss.right - FINGER, strap_top - 10, vss.right, vss.bottom + 10)
        ground = kdb.Box(interior.right - GROUND_STRAP, strap_top - GROUND_STRAP, interior.right, strap_top)

        # ports
        drawing.label("met5", "VDD", pin)
        drawing.label("met1", "VSS", ground)
        for port in ("IREF", "PD"):
            drawing.label("met3", port, bias[port])
        for port, box in straps.items():
            drawing.label("met3", port, kdb.Box(box.left, box.bottom, box.left + box.height(), box.top))
        drawing.label("met3", REFERENCE.upper(), tracks[REFERENCE.upper()])
        for element, pair in pairs.items():
            drawing.label("met1", f"D{element[1:]}", pair["D"])
            drawing.label("met1", f"T{element[1:]}", pair["T"])
        drawing.terminals = {"VDD": top, "VSS": ground, "IREF": bias["IREF"], "PD": bias["PD"], **straps}
        return drawing
