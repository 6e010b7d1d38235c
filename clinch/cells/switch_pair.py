"""The element's switches with their driver.

Three pfets share the element's drain bus: the OUTP and OUTN switches and
the test switch to the wake-up check's bus. In normal operation the two
output switches get complementary gates, and while the test select T is
high both are off and the test switch is on.

Each output gate is pulled down by its data input, gated by the inverted
test select, and pulled up only through a pfet whose gate is the other
output gate. An output switch therefore turns off only once the other is
on, so the element current is never interrupted and the cascode stays in
saturation. A plain inverter chain crossed high on the falling data edge
(1.18 V at tt), which opened both switches at once.

The test switch keeps the same rule on T edges (design review R1). Its gate
gtest is pulled down by T, and pulled up only while T is low and one output
gate has fallen, and the output gates are lifted by T only through a pfet
whose gate is gtest. When the test switch took gt, it turned off before
either output gate had fallen, and the bus of a stage-1 element fed by an
ideal 64 uA rose 741 mV at ss -40 C.

    gt = not T
    db = not D
    gtest falls when T, rises when not T and (gp low or gn low)
    gp falls when D and gt, rises when not D and gn low, or not gt and gtest low
    gn falls when db and gt, rises when not db and gp low, or not gt and gtest low
"""

import klayout.db as kdb

from .. import tech, wire
from ..device import TAP_HEIGHT, Drawing, Row, gate_centre, place_in_line, tap_strip
from ..netlist import Circuit
from . import Cell

# Switch width for each stage, for under 70 mV across the on switch.
SWITCH_WIDTH = {1: 10000, 2: 2500, 3: 650, 4: 420}
SWITCH_LENGTH = 150

# Driver sizes: logic pfets at least 0.35 um long for power-down leakage (design review B2, L1).
LOGIC_PFET = (420, 350)
LOGIC_NFET = (840, 150)

# Diffusion widths that leave room for a met2 drop beside every contacted gate.
SPREAD_LONG = 450
SPREAD_SHORT = 650

TRACKS = ["T", "D", "db", "gt", "gtest", "gp", "gn"]
TAP_GAP = 400
WELL_ENCLOSURE = 200
REGION_GAP = 500
NFETS = ["nfets_test", "nfets_inverters", "nfets_gates"]
PFETS = ["pfets_inverters", "pfets_gates", "switches", "test"]


class SwitchPair(Cell):
    ports = ["VDD", "VSS", "BUS", "D", "T", "OUTP", "OUTN", "TBUS"]

    def __init__(self, stage):
        self.stage = stage
        self.name = f"switch_pair_s{stage}"
        self.switch_width = SWITCH_WIDTH[stage]

    def circuit(self):
        circuit = Circuit(self.name, self.ports)

        # switches
        for output, gate in (("OUTP", "gp"), ("OUTN", "gn"), ("TBUS", "gtest")):
            circuit.mos(f"switch_{output.lower()}", "pfet_01v8", output, gate, "BUS", "VDD",
                        self.switch_width, SWITCH_LENGTH)

        # test select and data inverters
        for output, data in (("gt", "T"), ("db", "D")):
            circuit.mos(f"{output}_p", "pfet_01v8", output, data, "VDD", "VDD", *LOGIC_PFET)
            circuit.mos(f"{output}_n", "nfet_01v8", output, data, "VSS", "VSS", *LOGIC_NFET)

        # test switch gate, lifted only through a fallen output gate
        circuit.mos("gtest_n", "nfet_01v8", "gtest", "T", "VSS", "VSS", *LOGIC_NFET)
        for output in ("gp", "gn"):
            circuit.mos(f"gtest_{output}_a", "pfet_01v8", f"gtest_{output}", output, "VDD", "VDD", *LOGIC_PFET)
            circuit.mos(f"gtest_{output}_b", "pfet_01v8", "gtest", "T", f"gtest_{output}", "VDD", *LOGIC_PFET)

        # output gates, each lifted only through the other or through the test switch's gate
        for output, data, other in (("gp", "D", "gn"), ("gn", "db", "gp")):
            circuit.mos(f"{output}_test_a", "pfet_01v8", f"{output}_hold", "gt", "VDD", "VDD", *LOGIC_PFET)
            circuit.mos(f"{output}_test_b", "pfet_01v8", output, "gtest", f"{output}_hold", "VDD", *LOGIC_PFET)
            circuit.mos(f"{output}_lift_a", "pfet_01v8", f"{output}_lift", data, "VDD", "VDD", *LOGIC_PFET)
            circuit.mos(f"{output}_lift_b", "pfet_01v8", output, other, f"{output}_lift", "VDD", *LOGIC_PFET)
            circuit.mos(f"{output}_pull_a", "nfet_01v8", output, data, f"{output}_stack", "VSS", *LOGIC_NFET)
            circuit.mos(f"{output}_pull_b", "nfet_01v8", f"{output}_stack", "gt", "VSS", "VSS", *LOGIC_NFET)
        return circuit

    def rows(self):
        width = self.switch_width
        return {
            "nfets_test": Row("nfet", *LOGIC_NFET, ["gtest", "VSS"], ["T"], ["top"], SPREAD_SHORT),
            "nfets_inverters": Row("nfet", *LOGIC_NFET, ["gt", "VSS", "db"], ["T", "D"], ["top"] * 2, SPREAD_SHORT),
            "nfets_gates": Row("nfet", *LOGIC_NFET, ["gp", "gp_stack", "VSS", "gn_stack", "gn"], ["D", "gt", "gt", "db"],
                               ["top"] * 4, SPREAD_SHORT),
            "pfets_inverters": Row("pfet", *LOGIC_PFET, ["db", "VDD", "gtest_gp", "gtest", "gtest_gn", "VDD", "gt"],
                                   ["D", "gp", "T", "T", "gn", "T"], ["bottom"] * 6, SPREAD_LONG),
            "pfets_gates": Row("pfet", *LOGIC_PFET, ["gn", "gn_lift", "VDD", "gp_lift", "gp", "gp_hold", "VDD", "gn_hold", "gn"],
                               ["gp", "db", "D", "gn", "gtest", "gt", "gt", "gtest"], ["bottom"] * 8, SPREAD_LONG),
            "switches": Row("pfet", width, SWITCH_LENGTH, ["OUTP", "BUS", "OUTN"], ["gp", "gn"], ["bottom"] * 2),
            "test": Row("pfet", width, SWITCH_LENGTH, ["BUS", "TBUS"], ["gtest"], ["bottom"]),
        }

    def draw(self, book):
        layout = book.layout
        drawing = Drawing(layout, self.name)
        rows = self.rows()
        made = {name: row.draw(layout, f"{self.name}_{name}") for name, row in rows.items()}

        # nfets left and low, pfets right and high, so that no two drops share an x
        placed, nfet_right = place_in_line(drawing, made, NFETS, 0, 0)
        nfet_top = max(box.top for name in NFETS for box in placed[name].values())
        first_track = nfet_top + tech.rule("m1.2") + wire.WIDTH // 2
        track_y = {net: first_track + index * wire.PITCH for index, net in enumerate(TRACKS)}
        lowest_pad = min(box.bottom for name in PFETS for key, box in made[name].terminals.items() if key.startswith("g"))
        pfet_y = track_y[TRACKS[-1]] + wire.WIDTH // 2 + tech.rule("m1.2") - lowest_pad
        placed.update(place_in_line(drawing, made, PFETS, nfet_right + REGION_GAP, pfet_y)[0])

        # drops from terminals to the channel tracks, one for each gate pad
        spans = {net: [] for net in TRACKS}
        for name, row in rows.items():
            terminals, dropped = placed[name], []
            for index, net in enumerate(row.gates):
                pad = terminals[f"g{index}"]
                if net in spans and pad not in dropped:
                    x = gate_centre(terminals, index)
                    wire.drop(drawing, x, pad.center().y, track_y[net], along="x")
                    spans[net].append(x)
                    dropped.append(pad)
            for index, net in enumerate(row.diffusions):
                if net in spans:
                    column = terminals[f"d{index}"]
                    wire.drop(drawing, column.center().x, column.center().y, track_y[net])
                    spans[net].append(column.center().x)
        tracks = {net: wire.track(drawing, track_y[net], min(xs), max(xs)) for net, xs in spans.items()}

        # element bus between the two switch rows, on met3 so that the outputs can leave on met2
        switches, test = placed["switches"], placed["test"]
        bus_y = pfet_y + max(self.switch_width - 200, self.switch_width // 2)
        for x in (switches["d1"].center().x, test["d0"].center().x):
            wire.via(drawing, x, bus_y)
            wire.via2(drawing, x, bus_y)
        wire.track3(drawing, bus_y, switches["d1"].center().x, test["d0"].center().x)

        # supply taps and their columns
        top = max(placed[name]["diffusion"].top for name in PFETS)
        left, right = placed[PFETS[0]]["diffusion"].left, test["diffusion"].right
        ntap = drawing.place(tap_strip(layout, f"{self.name}_ntap", "n", right - left), left, top + TAP_GAP)
        ptap = drawing.place(tap_strip(layout, f"{self.name}_ptap", "p", nfet_right), 0, -TAP_GAP - TAP_HEIGHT)
        for name, row in rows.items():
            for index, net in enumerate(row.diffusions):
                column = placed[name][f"d{index}"]
                if net == "VDD":
                    drawing.box("met1", column.left, column.top - 10, column.right, ntap["tap"].bottom + 10)
                elif net == "VSS":
                    drawing.box("met1", column.left, ptap["tap"].top - 10, column.right, column.bottom + 10)

        # implants and well
        pfet_rows = [placed[name]["diffusion"] for name in PFETS]
        drawing.cover("psdm", pfet_rows, tech.IMPLANT_ENCLOSURE)
        drawing.cover("nsdm", [placed[name]["diffusion"] for name in NFETS], tech.IMPLANT_ENCLOSURE)
        drawing.terminals["well"] = drawing.cover("nwell", pfet_rows + [ntap["diffusion"]], WELL_ENCLOSURE)

        # ports
        ports = {"VDD": ntap["tap"], "VSS": ptap["tap"], "D": tracks["D"], "T": tracks["T"],
                 "OUTP": switches["d0"], "BUS": switches["d1"], "OUTN": switches["d2"], "TBUS": test["d1"]}
        for port, box in ports.items():
            drawing.label("met1", port, box)
        drawing.terminals.update(ports)
        drawing.terminals["BUS_via"] = kdb.Box(switches["d1"].center().x, bus_y, switches["d1"].center().x, bus_y)
        return drawing

