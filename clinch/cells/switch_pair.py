"""The element's switches with their driver.

Three pfets share the element's drain bus: the OUTP and OUTN switches and
the test switch to the wake-up check's bus. The driver is two NAND gates
in a chain, each gated by the inverted test select, so that in normal
operation the two output switches get complementary gates and in a test
both are off while the test switch is on.

    gt = not T          test switch gate
    gp = not (D and gt) OUTP switch gate, low for a high bit
    gn = not (gp and gt) OUTN switch gate

Falling gate edges go through two series nfets and rising ones through a
single long pfet, so the two gates cross low and one switch is on before
the other turns off.
"""

import klayout.db as kdb

from .. import tech, wire
from ..device import Drawing, Row, tap_strip
from ..netlist import Circuit
from . import Cell

# Switch width for each stage, for under 70 mV across the on switch.
SWITCH_WIDTH = {1: 8000, 2: 2000, 3: 500, 4: 420}
SWITCH_LENGTH = 150

# Driver sizes: logic pfets at least 0.35 um long for power-down leakage (design review B2, L1).
LOGIC_PFET = (420, 350)
LOGIC_NFET = (840, 150)

# Diffusion widths that leave room for a met2 drop beside every contacted gate.
SPREAD_LONG = 450
SPREAD_SHORT = 650

TRACKS = ["T", "D", "gt", "gp", "gn"]
TAP_GAP = 400
WELL_ENCLOSURE = 200
REGION_GAP = 500


class SwitchPair(Cell):
    ports = ["VDD", "VSS", "BUS", "D", "T", "OUTP", "OUTN", "TBUS"]

    def __init__(self, stage):
        self.stage = stage
        self.name = f"switch_pair_s{stage}"
        self.switch_width = SWITCH_WIDTH[stage]

    def circuit(self):
        circuit = Circuit(self.name, self.ports)

        # switches
        for output, gate in (("OUTP", "gp"), ("OUTN", "gn"), ("TBUS", "gt")):
            circuit.mos(f"switch_{output.lower()}", "pfet_01v8", output, gate, "BUS", "VDD",
                        self.switch_width, SWITCH_LENGTH)

        # test select inverter
        circuit.mos("select_p", "pfet_01v8", "gt", "T", "VDD", "VDD", *LOGIC_PFET)
        circuit.mos("select_n", "nfet_01v8", "gt", "T", "VSS", "VSS", *LOGIC_NFET)

        # two gated NAND stages
        for output, first in (("gp", "D"), ("gn", "gp")):
            circuit.mos(f"{output}_pa", "pfet_01v8", output, first, "VDD", "VDD", *LOGIC_PFET)
            circuit.mos(f"{output}_pb", "pfet_01v8", output, "gt", "VDD", "VDD", *LOGIC_PFET)
            circuit.mos(f"{output}_na", "nfet_01v8", output, first, f"{output}_stack", "VSS", *LOGIC_NFET)
            circuit.mos(f"{output}_nb", "nfet_01v8", f"{output}_stack", "gt", "VSS", "VSS", *LOGIC_NFET)
        return circuit

    def rows(self):
        width = self.switch_width
        return {
            "pfets": Row("pfet", *LOGIC_PFET, ["gt", "VDD", "gp", "VDD", "gn", "VDD"], ["T", "D", "gt", "gp", "gt"],
                         ["bottom"] * 5, SPREAD_LONG),
            "nfets_select": Row("nfet", *LOGIC_NFET, ["gt", "VSS", "gp_stack", "gp"], ["T", "gt", "D"],
                                ["top"] * 3, SPREAD_SHORT),
            "nfets_gn": Row("nfet", *LOGIC_NFET, ["gn", "gn_stack", "VSS"], ["gp", "gt"], ["top"] * 2, SPREAD_SHORT),
            "switches": Row("pfet", width, SWITCH_LENGTH, ["OUTP", "BUS", "OUTN"], ["gp", "gn"], ["bottom"] * 2),
            "test": Row("pfet", width, SWITCH_LENGTH, ["BUS", "TBUS"], ["gt"], ["bottom"]),
        }

    def draw(self, book):
        layout = book.layout
        drawing = Drawing(layout, self.name)
        rows = self.rows()
        made = {name: row.draw(layout, f"{self.name}_{name}") for name, row in rows.items()}
        gap = tech.rule("difftap.3")

        # nfets left and low, pfets right and high, so that no two drops share an x
        placed = {"nfets_select": drawing.place(made["nfets_select"], 0, 0)}
        placed["nfets_gn"] = drawing.place(made["nfets_gn"], placed["nfets_select"]["diffusion"].right + gap, 0)
        nfet_top = max(box.top for name in ("nfets_select", "nfets_gn") for box in placed[name].values())
        first_track = nfet_top + tech.rule("m1.2") + wire.WIDTH // 2
        track_y = {net: first_track + index * wire.PITCH for index, net in enumerate(TRACKS)}
        lowest_pad = min(box.bottom for key, box in made["pfets"].terminals.items() if key.startswith("g"))
        pfet_y = track_y[TRACKS[-1]] + wire.WIDTH // 2 + tech.rule("m1.2") - lowest_pad
        placed["pfets"] = drawing.place(made["pfets"], placed["nfets_gn"]["diffusion"].right + REGION_GAP, pfet_y)
        placed["switches"] = drawing.place(made["switches"], placed["pfets"]["diffusion"].right + gap, pfet_y)
        placed["test"] = drawing.place(made["test"], placed["switches"]["diffusion"].right + gap, pfet_y)

        # drops from terminals to the channel tracks
        spans = {net: [] for net in TRACKS}
        for name, row in rows.items():
            terminals = placed[name]
            for index, net in enumerate(row.gates):
                if net in spans:
                    x = row_gate_centre(terminals, index)
                    wire.drop(drawing, x, terminals[f"g{index}"].center().y, track_y[net], along="x")
                    spans[net].append(x)
            for index, net in enumerate(row.diffusions):
                if net in spans:
                    column = terminals[f"d{index}"]
                    wire.drop(drawing, column.center().x, column.center().y, track_y[net])
                    spans[net].append(column.center().x)
        tracks = {net: wire.track(drawing, track_y[net], min(xs), max(xs)) for net, xs in spans.items()}

        # element bus between the two switch rows
        switches, test = placed["switches"], placed["test"]
        bus_y = pfet_y + max(self.switch_width - 200, self.switch_width // 2)
        wire.via(drawing, switches["d1"].center().x, bus_y)
        wire.via(drawing, test["d0"].center().x, bus_y)
        wire.track(drawing, bus_y, switches["d1"].center().x, test["d0"].center().x, "met2")

        # supply taps and their columns
        top = max(placed[name]["diffusion"].top for name in ("pfets", "switches", "test"))
        left, right = placed["pfets"]["diffusion"].left, test["diffusion"].right
        ntap = drawing.place(tap_strip(layout, f"{self.name}_ntap", "n", right - left), left, top + TAP_GAP)
        for index, net in enumerate(rows["pfets"].diffusions):
            if net == "VDD":
                column = placed["pfets"][f"d{index}"]
                drawing.box("met1", column.left, column.top - 10, column.right, ntap["tap"].bottom + 10)
        nfet_right = placed["nfets_gn"]["diffusion"].right
        ptap = drawing.place(tap_strip(layout, f"{self.name}_ptap", "p", nfet_right), 0, -TAP_GAP - 290)
        for name in ("nfets_select", "nfets_gn"):
            for index, net in enumerate(rows[name].diffusions):
                if net == "VSS":
                    column = placed[name][f"d{index}"]
                    drawing.box("met1", column.left, ptap["tap"].top - 10, column.right, column.bottom + 10)

        # implants and well
        pfet_rows = [placed[name]["diffusion"] for name in ("pfets", "switches", "test")]
        drawing.cover("psdm", pfet_rows, tech.IMPLANT_ENCLOSURE)
        drawing.cover("nsdm", [placed[name]["diffusion"] for name in ("nfets_select", "nfets_gn")], tech.IMPLANT_ENCLOSURE)
        well = drawing.cover("nwell", pfet_rows + [ntap["diffusion"]], WELL_ENCLOSURE)
        drawing.terminals["well"] = well

        # ports
        ports = {"VDD": ntap["tap"], "VSS": ptap["tap"], "D": tracks["D"], "T": tracks["T"],
                 "OUTP": switches["d0"], "BUS": switches["d1"], "OUTN": switches["d2"], "TBUS": test["d1"]}
        for port, box in ports.items():
            drawing.label("met1", port, box)
        drawing.terminals.update(ports)
        drawing.terminals["BUS_via"] = kdb.Box(switches["d1"].center().x, bus_y, switches["d1"].center().x, bus_y)
        return drawing


def row_gate_centre(terminals, index):
    """x of the middle of gate index, which its drop lands on."""
    left = terminals[f"d{index}"].right
    right = terminals[f"d{index + 1}"].left
    return (left + right) // 2 // tech.GRID * tech.GRID
