"""Bias and power-down circuit of the element array.

IREF is taken by an nfet diode and mirrored into a master of the array's own
units, which sets VBP, and into a diode of the cascode's size, which sets VBC.
In power-down VBC is pulled to VDD, the IREF path is opened and clamped, and a
replica of five unit sources in series, fed by a poly resistor, holds VBP near
its operating value. The choices are argued in doc/bias.md.
"""

import klayout.db as kdb

from .. import route, tech, wire
from ..device import TAP_HEIGHT, Drawing, Row, gate_centre, place_in_line, tap_strip
from ..netlist import Circuit
from ..placement import COLUMN_PITCH, ROW_PITCH
from . import Cell
from .current_mirror import CurrentMirror
from .guard_ring import MARGIN, RING_CONTACT_PITCH, WELL_SPACE, ring
from .poly_resistor import PolyResistor
from .unit_source import UnitSource

# Master of the array's units, sized for the wake (doc/bias.md).
MASTER_UNITS = 400
MASTER_COLUMNS = 20

# nfet mirror: IREF's diode, the master's feed and the VBC branch, in 4 uA units.
MIRROR_UNIT = (500, 2000)
MIRROR_RATIO = (1, MASTER_UNITS // 4, 10)

# VBC diode at 40 uA, 0.5 um wider than the cascode, which lifts VBC so that
# every cascode keeps 50 mV above saturation at OUTP = 1.3 V (doc/bias.md).
VBC_DIODE = (4500, 500)

# Keep-alive replica of five unit sources in series, and its resistor.
REPLICA_SOURCES = 5
KEEP_ALIVE_SEGMENTS = 40
KEEP_ALIVE_LENGTH = 12000

# Logic pfets at least 0.35 um long for power-down leakage (design review B2, L1).
LOGIC_PFET = (420, 350)
LOGIC_NFET = (420, 150)

# Switch from IREF's diode to the mirror's gate. It carries no current once
# the gate is charged, so its low overdrive at the diode's 1 V costs nothing.
GATE_PASS = (1000, 150)

# Channel tracks, top to bottom. The master's drains reach VBP only at the
# mirror, so that their current leaves no drop on the gates' wiring.
CHANNEL = ["drain", "VBP", "VBC", "pdb", "PD", "IREF", "ng", "VSS"]

# Gate to column distance that leaves room for a via2 pad beside a stub.
STUB_SPREAD = 2 * (wire.TRACK3 // 2 + wire.WIDTH // 2 + tech.rule("m2.2"))
SHORTEST_TRACK = 2000

# Rows of the band, left to right.
PFET_ROWS = ["replica", "replica_cascode", "vbc_diode", "logic_p"]
NFET_ROWS = ["logic_n", "gate_clamp", "gate_pass"]

BAND_GAP = 2000
TAP_GAP = 400
WELL_ENCLOSURE = 200
EDGE = 1500


class Bias(Cell):
    name = "bias"
    ports = ["VDD", "VSS", "IREF", "PD", "VBP", "VBC"]

    def __init__(self):
        self.unit = UnitSource()
        self.mirror = CurrentMirror("bias_mirror", "nfet", *MIRROR_UNIT, MIRROR_RATIO, diode=False)
        self.resistor = PolyResistor("bias_keep_alive", KEEP_ALIVE_SEGMENTS, KEEP_ALIVE_LENGTH)

    def circuit(self):
        circuit = Circuit(self.name, self.ports)
        unit = self.unit.circuit()

        # power-down logic and the reference path
        circuit.mos("pd_inverter_p", "pfet_01v8", "pdb", "PD", "VDD", "VDD", *LOGIC_PFET)
        circuit.mos("pd_inverter_n", "nfet_01v8", "pdb", "PD", "VSS", "VSS", *LOGIC_NFET)
        circuit.mos("iref_clamp", "nfet_01v8", "IREF", "PD", "VSS", "VSS", *LOGIC_NFET)
        circuit.mos("gate_pass", "nfet_01v8", "ng", "pdb", "IREF", "VSS", *GATE_PASS)
        circuit.mos("gate_clamp", "nfet_01v8", "ng", "PD", "VSS", "VSS", *LOGIC_NFET)
        circuit.add("mirror", self.mirror.circuit(), VSS="VSS", GATE="ng", IN="IREF", OUT1="VBP", OUT2="VBC")

        # master
        for index in range(MASTER_UNITS):
            circuit.add(f"master{index}", unit, VDD="VDD", VBP="VBP", VBC="VBC", DRAIN="VBP")

        # cascode gate
        circuit.mos("vbc_diode", "pfet_01v8", "VBC", "VBC", "VDD", "VDD", *VBC_DIODE)
        circuit.mos("vbc_pullup", "pfet_01v8", "VBC", "pdb", "VDD", "VDD", *LOGIC_PFET)

        # keep-alive replica
        above = "VDD"
        for index in range(1, REPLICA_SOURCES + 1):
            circuit.mos(f"replica_source{index}", "pfet_01v8", f"replica{index}", "VBP", above, "VDD", *self.unit.source)
            above = f"replica{index}"
        circuit.mos("replica_cascode", "pfet_01v8", "VBP", "VSS", above, "VDD", *self.unit.cascode)
        circuit.add("keep_alive", self.resistor.circuit(), A="VBP", B="VSS", VSS="VSS")
        return circuit

    def rows(self):
        stack = ["VDD"] + [f"replica{index}" for index in range(1, REPLICA_SOURCES + 1)]
        return {
            "replica": Row("pfet", *self.unit.source, stack, ["VBP"] * REPLICA_SOURCES),
            "replica_cascode": Row("pfet", *self.unit.cascode, [stack[-1], "VBP"], ["VSS"],
                                   spread=STUB_SPREAD - self.unit.cascode[1]),
            "vbc_diode": Row("pfet", *VBC_DIODE, ["VBC", "VDD"], ["VBC"], spread=STUB_SPREAD - VBC_DIODE[1]),
            "logic_p": Row("pfet", *LOGIC_PFET, ["pdb", "VDD", "VBC"], ["PD", "pdb"], spread=STUB_SPREAD - LOGIC_PFET[1]),
            "logic_n": Row("nfet", *LOGIC_NFET, ["pdb", "VSS", "IREF"], ["PD", "PD"], spread=STUB_SPREAD - LOGIC_NFET[1]),
            "gate_clamp": Row("nfet", *LOGIC_NFET, ["ng", "VSS"], ["PD"], spread=STUB_SPREAD - LOGIC_NFET[1]),
            "gate_pass": Row("nfet", *GATE_PASS, ["IREF", "ng"], ["pdb"], spread=STUB_SPREAD - GATE_PASS[1]),
        }

    def draw_master(self, book):
        """The master's units on the array's grid, wired as the array is.

        Gates run on met2 to the right, cascode gates on met2 to the left and
        drains on met3. Each unit has its supply stack to its row's stripe,
        and the stripes take vias to a trunk over the middle, which the bias
        cell draws.
        """
        drawing = Drawing(book.layout, "bias_master")
        cell = book.get(self.unit)
        rows = -(-MASTER_UNITS // MASTER_COLUMNS)
        placed = [drawing.place(cell, column * COLUMN_PITCH, row * ROW_PITCH)
                  for row in range(rows) for column in range(MASTER_COLUMNS)][:MASTER_UNITS]
        bbox = drawing.bbox()
        vbc_x = bbox.left - EDGE
        vbp_x = bbox.right + EDGE
        drain_x = vbp_x + EDGE

        for row in range(rows):
            units = placed[row * MASTER_COLUMNS:(row + 1) * MASTER_COLUMNS]
            vbp_y = units[0]["VBP"].center().y
            vbc_y = units[0]["VBC"].center().y
            drain_y = units[0]["DRAIN"].center().y

            # gates along the row
            for unit in units:
                wire.via(drawing, unit["VBP"].left + wire.WIDTH, vbp_y, met1="x")
            wire.track(drawing, vbp_y, units[0]["VBP"].left + wire.WIDTH, vbp_x, "met2")

            # cascode gates along the row
            for unit in units:
                wire.via(drawing, unit["VBC"].center().x, vbc_y, met1="x")
            wire.track(drawing, vbc_y, vbc_x, units[-1]["VBC"].center().x, "met2")

            # drains along the row
            for unit in units:
                x = unit["DRAIN"].center().x
                wire.via(drawing, x, drain_y)
                wire.via2(drawing, x, drain_y)
            wire.track3(drawing, drain_y, units[0]["DRAIN"].center().x, drain_x)

        # supply stacks and the row stripes
        for index, unit in enumerate(placed):
            column, row = index % MASTER_COLUMNS, index // MASTER_COLUMNS
            route.unit_stack(drawing, unit, column * COLUMN_PITCH, row * ROW_PITCH)
        centre = tech.snap(bbox.center().x)
        levels = [row * ROW_PITCH + route.STACK_Y for row in range(rows)]
        route.stripes(drawing, levels, bbox.left, route.row_end((MASTER_COLUMNS - 1) * COLUMN_PITCH), centre)

        # collectors
        top = placed[-1]["VBP"].center().y
        bottom = bbox.bottom
        vbp = wire.column(drawing, vbp_x, bottom, top)
        vbc = wire.column(drawing, vbc_x, bottom, top)
        drain = drawing.box("met3", drain_x - wire.TRACK3 // 2, bottom, drain_x + wire.TRACK3 // 2,
                            placed[-1]["DRAIN"].center().y + wire.TRACK3 // 2)

        # n-tap ring, tied once to the first unit of the middle row, which keeps the
        # substrate between the units' wells off VSS as in the array
        interior = drawing.bbox().enlarged(MARGIN, MARGIN + WELL_SPACE)
        ring(drawing, interior, "n", RING_CONTACT_PITCH)
        tap = placed[rows // 2 * MASTER_COLUMNS]["VDD"]
        drawing.box("met1", interior.left - 10, tap.bottom, tap.left + 10, tap.top)
        drawing.terminals = {"VBP": vbp, "VBC": vbc, "drain": drain, "centre": kdb.Box(centre, bbox.bottom, centre, top)}
        return drawing

    def draw(self, book):
        layout = book.layout
        drawing = Drawing(layout, self.name)
        rows = self.rows()
        made = {name: row.draw(layout, f"{self.name}_{name}") for name, row in rows.items()}

        # pfets left to right, their n-tap below
        placed, pfet_right = place_in_line(drawing, made, PFET_ROWS, 0, 0)
        pfets = [placed[name]["diffusion"] for name in PFET_ROWS]
        ntap = drawing.place(tap_strip(layout, f"{self.name}_ntap", "n", pfet_right), 0, -TAP_GAP - TAP_HEIGHT)
        drawing.cover("psdm", pfets, tech.IMPLANT_ENCLOSURE)
        well = drawing.cover("nwell", pfets + [ntap["diffusion"]], WELL_ENCLOSURE)

        # replica stack to its cascode
        stack, cascode = placed["replica"], placed["replica_cascode"]
        last = f"d{REPLICA_SOURCES}"
        drawing.box("met1", stack[last].left, max(stack[last].bottom, cascode["d0"].bottom),
                    cascode["d0"].right, min(stack[last].top, cascode["d0"].top))

        # nfets right of the well, their p-tap below
        left = well.right + tech.rule("diff/tap.9") + 200
        nfets, nfet_right = place_in_line(drawing, made, NFET_ROWS, left, 0)
        placed.update(nfets)
        ptap = drawing.place(tap_strip(layout, f"{self.name}_ptap", "p", nfet_right - left), left, -TAP_GAP - TAP_HEIGHT)
        drawing.cover("nsdm", [nfets[name]["diffusion"] for name in NFET_ROWS], tech.IMPLANT_ENCLOSURE)

        # rail columns down to the taps
        for name, row in rows.items():
            for index, net in enumerate(row.diffusions):
                column = placed[name][f"d{index}"]
                tap = ntap["tap"] if net == "VDD" else ptap["tap"] if net == "VSS" else None
                if tap is not None:
                    drawing.box("met1", column.left, tap.top - 10, column.right, column.bottom + 10)

        # keep-alive resistor right of the nfets
        resistor_cell = book.get(self.resistor)
        resistor_box = resistor_cell.bbox()
        resistor = drawing.place(resistor_cell, ptap["diffusion"].right + BAND_GAP - resistor_box.left,
                                 ntap["diffusion"].bottom - resistor_box.bottom)

        # channel below the band
        band_bottom = drawing.bbox().bottom
        first = band_bottom - BAND_GAP - wire.TRACK3 // 2
        track_y = {net: first - index * wire.TRACK3_PITCH for index, net in enumerate(CHANNEL)}
        spans = {net: [] for net in CHANNEL}

        def stub(x, start, net, along="y"):
            wire.stub(drawing, x, start, track_y[net], along)
            spans[net].append(x)

        # stubs from the devices, one for each gate pad and non-rail diffusion
        for name, row in rows.items():
            terminals, dropped = placed[name], []
            for index, net in enumerate(row.gates):
                pad = terminals[f"g{index}"]
                if pad in dropped:
                    continue
                dropped.append(pad)
                stub(gate_centre(terminals, index), pad.center().y, net, along="x")
            for index, net in enumerate(row.diffusions):
                if net in CHANNEL and net != "VSS":
                    column = terminals[f"d{index}"]
                    stub(column.center().x, column.center().y, net)
        for port, net in (("A", "VBP"), ("B", "VSS"), ("VSS", "VSS")):
            box = resistor[port]
            stub(box.center().x, box.center().y, net)

        # p-tap out to the right and down to the channel
        tap = ptap["tap"]
        x = tap.right + BAND_GAP // 2
        drawing.box("met1", tap.right - 10, tap.bottom, x + wire.WIDTH // 2, tap.top)
        stub(x, tap.center().y, "VSS")

        # master above the band
        master_cell = self.draw_master(book)
        master_box = master_cell.bbox()
        band_top = drawing.bbox().top
        master_x = tech.snap(-master_box.left - (master_box.width() - drawing.bbox().width()) / 2)
        master = drawing.place(master_cell, master_x, band_top + BAND_GAP - master_box.bottom)
        for net in ("VBP", "VBC"):
            collector = master[net]
            x = collector.center().x
            wire.column(drawing, x, collector.bottom, track_y[net])
            wire.via2(drawing, x, track_y[net])
            spans[net].append(x)
        collector = master["drain"]
        drawing.box("met3", collector.left, track_y["drain"], collector.right, collector.bottom + 10)
        spans["drain"].append(collector.center().x)

        # mirror below the channel, its tracks carried out to the left
        mirror_cell = book.get(self.mirror)
        mirror_box = mirror_cell.bbox()
        mirror_top = track_y[CHANNEL[-1]] - wire.TRACK3 // 2 - BAND_GAP
        mirror_x = (master["VBP"].center().x + master["VBC"].center().x) // 2 - mirror_box.center().x
        mirror = drawing.place(mirror_cell, tech.snap(mirror_x), mirror_top - mirror_box.top)
        for offset, (port, net) in enumerate((("GATE", "ng"), ("IN", "IREF"), ("OUT1", "drain"), ("OUT2", "VBC"))):
            track = mirror[port]
            x = mirror["VSS"].left - EDGE - offset * wire.TRACK3_PITCH
            drawing.box("met3", x - wire.TRACK3 // 2, track.bottom, track.left + 10, track.top)
            wire.via2(drawing, x, track.center().y)
            wire.column(drawing, x, track.center().y, track_y[net])
            wire.via2(drawing, x, track_y[net])
            spans[net].append(x)

            # the master's one tie of drain to gate
            if net == "drain":
                wire.via2(drawing, x, track_y["VBP"])
                spans["VBP"].append(x)

        # mirror rail out to the right and up to the channel
        rail = mirror["VSS"]
        x = rail.right + EDGE
        drawing.box("met1", rail.right - 10, rail.bottom, x + wire.WIDTH, rail.top)
        stub(x, rail.center().y, "VSS")

        # supply: the pfets' n-tap stacked to a stripe at its left end, where no stub passes, and
        # the trunk from there over the master
        centre = master["centre"].center().x
        tap = ntap["tap"]
        x, y = tap.left + wire.VIA // 2 + wire.END, tap.center().y
        wire.stack(drawing, x, y)
        route.stripes(drawing, [y], x - wire.VIA3_PAD4 // 2, centre + route.TRUNK // 2, centre)
        vdd = route.trunk(drawing, centre, y - route.ROW_STRIPE // 2, master["centre"].top)

        tracks = {net: wire.track3(drawing, track_y[net], min(xs), max(max(xs), min(xs) + SHORTEST_TRACK))
                  for net, xs in spans.items()}

        # ports
        drawing.label("met5", "VDD", vdd)
        drawing.label("met1", "VSS", rail)
        for port in ("IREF", "PD", "VBP", "VBC"):
            drawing.label("met3", port, tracks[port])
        drawing.terminals = {"VDD": vdd, "VSS": rail, **{port: tracks[port] for port in ("IREF", "PD", "VBP", "VBC")}}
        return drawing

