"""A current mirror of unit fingers interleaved in one common-centroid row.

Two units of one branch share each drain, and the pairs are laid as a
palindrome about the row's centre, so that every branch's centroid falls
on it. A branch of odd count puts its lone unit at the centre between two
dummies; a branch left with an odd number of pairs lays one unit on each
side next to a dummy that shares its drain.
"""

from .. import tech, wire
from ..device import PAD, SOURCE_DRAIN, TAP_HEIGHT, Drawing, Row, tap_strip
from ..netlist import Circuit
from . import Cell

RAIL = {"nfet": "VSS", "pfet": "VDD"}
TAP = {"nfet": "p", "pfet": "n"}
TAP_GAP = 200
WELL_ENCLOSURE = 200


def arrangement(ratio):
    """Branch of each gate along the row and of each diffusion's drain, None for a dummy or a source."""
    pairs = [count // 2 for count in ratio]
    odd = [branch for branch, count in enumerate(ratio) if count % 2]

    # centre: the lone unit between dummies, else one branch's odd pair
    centre = []
    if odd:
        centre = [([None, odd[0], None], [odd[0], None])]
    else:
        uneven = [branch for branch, count in enumerate(pairs) if count % 2]
        if uneven:
            centre = [([uneven[0]] * 2, [uneven[0]])]
            pairs[uneven[0]] -= 1

    # left half, each branch spread evenly from the end to the centre
    placed = []
    for branch, count in enumerate(pairs):
        blocks = [([branch, branch], [branch])] * (count // 2) + [([None, branch], [branch])] * (count % 2)
        placed += [((index + 0.5) / len(blocks), branch, block) for index, block in enumerate(blocks)]
    left = [block for _, _, block in sorted(placed, key=lambda item: item[:2])]
    right = [(gates[::-1], inner[::-1]) for gates, inner in reversed(left)]

    end = ([None], [])
    gates, diffusions = [], [None]
    for block_gates, inner in [end, *left, *centre, *right, end]:
        gates += block_gates
        diffusions += inner + [None]
    return gates, diffusions


class CurrentMirror(Cell):
    """With diode False, branch 0's drains stay off the common gate, which is the port GATE."""

    def __init__(self, name, kind, width, length, ratio, diode=True):
        if kind not in RAIL:
            raise ValueError(f"{name}: kind must be 'nfet' or 'pfet', not {kind!r}")
        ratio = tuple(ratio)
        if len(ratio) < 2:
            raise ValueError(f"{name}: a mirror needs a diode and at least one output branch, not ratio {ratio}")
        for branch, count in enumerate(ratio):
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise ValueError(f"{name}: branch {branch} has {count!r} units; "
                                 "each branch needs a whole number of at least one")
        odd = [branch for branch, count in enumerate(ratio) if count % 2]
        if len(odd) > 1:
            raise ValueError(f"{name}: branches {odd} all have odd counts, "
                             "and only one lone unit can sit at the row's centre")

        self.name = name
        self.kind = kind
        self.width = width
        self.length = length
        self.ratio = ratio
        self.rail = RAIL[kind]
        self.diode = diode
        self.gate = "IN" if diode else "GATE"
        self.branches = ["IN"] + [f"OUT{branch}" for branch in range(1, len(ratio))]
        self.ports = [self.rail] + ([] if diode else [self.gate]) + self.branches
        self.gates, self.diffusions = arrangement(ratio)

        # the row refuses sizes that the kit has no device for
        self.row()

    def net(self, branch):
        return self.rail if branch is None else self.branches[branch]

    def row(self):
        """Unit gates contacted above on the common gate, dummies below on the rail."""
        gates = [self.rail if branch is None else self.gate for branch in self.gates]
        sides = ["bottom" if branch is None else "top" for branch in self.gates]

        # a gate pad wider than a short gate overhangs towards the next gate's bare poly
        spread = max(SOURCE_DRAIN, tech.snap(tech.rule("poly.2") + (PAD - self.length) / 2))
        return Row(self.kind, self.width, self.length, [self.net(branch) for branch in self.diffusions], gates, sides,
                   spread)

    def circuit(self):
        circuit = Circuit(self.name, self.ports)
        numbers = {}
        for index, branch in enumerate(self.gates):
            sides = [self.net(label) for label in self.diffusions[index:index + 2]]
            drain = next((net for net in sides if net != self.rail), self.rail)
            name = "dummy" if branch is None else self.branches[branch].lower()
            numbers[name] = numbers.get(name, -1) + 1
            gate = self.rail if branch is None else self.gate
            circuit.mos(f"{name}_{numbers[name]}", f"{self.kind}_01v8", drain, gate, self.rail, self.rail,
                        self.width, self.length)
        return circuit

    def draw(self, book):
        layout = book.layout
        drawing = Drawing(layout, self.name)
        made = self.row().draw(layout, f"{self.name}_row")
        row = drawing.place(made, 0, 0)
        units = [row[f"g{index}"] for index, branch in enumerate(self.gates) if branch is not None]
        dummies = [row[f"g{index}"] for index, branch in enumerate(self.gates) if branch is None]
        first, last = row["d0"], row[f"d{len(self.diffusions) - 1}"]

        # tap below the dummies' gate contacts
        length = row["diffusion"].right
        tap = drawing.place(tap_strip(layout, f"{self.name}_tap", TAP[self.kind], length),
                            0, made.bbox().bottom - TAP_GAP - TAP_HEIGHT)

        # rail plate over the tap and the dummies' gates, with the sources down to it
        plate = drawing.box("met1", first.left, tap["tap"].bottom, last.right, max(box.top for box in dummies))
        for index, branch in enumerate(self.diffusions):
            if branch is None:
                column = row[f"d{index}"]
                drawing.box("met1", column.left, plate.top - 10, column.right, column.bottom + 10)

        # common gate bar
        bar = drawing.box("met1", min(box.left for box in units), units[0].bottom,
                          max(box.right for box in units), units[0].top)

        # well and tracks to the cell's edges
        if self.kind == "pfet":
            drawing.terminals["well"] = drawing.cover("nwell", [row["diffusion"], tap["diffusion"]], WELL_ENCLOSURE)
        outline = drawing.bbox()
        first_track = bar.top + wire.TRACK3_PITCH // 2
        nets = self.branches + ([] if self.diode else [self.gate])
        track_y = [first_track + index * wire.TRACK3_PITCH for index in range(len(nets))]
        half = wire.TRACK3 // 2
        tracks = [drawing.box("met3", outline.left, y - half, outline.right, y + half) for y in track_y]

        # drains up to their branch's track, the diode's also onto the gate bar
        for index, branch in enumerate(self.diffusions):
            if branch is None:
                continue
            column = row[f"d{index}"]
            x, y = column.center().x, column.top - wire.VIA // 2 - wire.END
            wire.via(drawing, x, y)
            wire.column(drawing, x, y, track_y[branch])
            wire.via2(drawing, x, track_y[branch])
            if branch == 0 and self.diode:
                wire.via(drawing, x, bar.center().y, met1="x")

        # common gate up to its own track, from the middle of the first unit's gate
        if not self.diode:
            index = next(index for index, branch in enumerate(self.gates) if branch is not None)
            x = (row[f"d{index}"].right + row[f"d{index + 1}"].left) // 2 // tech.GRID * tech.GRID
            clearance = min(abs(x - row[f"d{side}"].center().x) for side in (index, index + 1))
            if clearance < wire.WIDTH + tech.rule("m2.2"):
                raise ValueError(f"{self.name}: a gate of {self.length} nm leaves no room for the gate's drop")
            wire.via(drawing, x, bar.center().y, met1="x")
            wire.column(drawing, x, bar.center().y, track_y[-1])
            wire.via2(drawing, x, track_y[-1])

        # ports
        drawing.label("met1", self.rail, plate)
        drawing.terminals[self.rail] = plate
        for net, track in zip(nets, tracks):
            drawing.label("met3", net, track)
            drawing.terminals[net] = track
        return drawing
