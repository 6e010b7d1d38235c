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

from ..netlist import Circuit
from . import Cell

# Switch width and finger count for each stage, chosen for under 70 mV across the on switch.
SWITCH = {1: (4000, 2), 2: (2000, 1), 3: (500, 1), 4: (420, 1)}
SWITCH_LENGTH = 150

# Driver sizes: logic pfets at least 0.35 um long for power-down leakage (design review B2, L1).
LOGIC_PFET = (420, 350)
INVERTER_PFET = (840, 350)
LOGIC_NFET = (840, 150)
INVERTER_NFET = (420, 150)


class SwitchPair(Cell):
    ports = ["VDD", "VSS", "BUS", "D", "T", "OUTP", "OUTN", "TBUS"]

    def __init__(self, stage):
        self.stage = stage
        self.name = f"switch_pair_s{stage}"
        self.switch_width, self.fingers = SWITCH[stage]

    def circuit(self):
        circuit = Circuit(self.name, self.ports)

        # switches, one instance a finger
        for output, gate in (("OUTP", "gp"), ("OUTN", "gn"), ("TBUS", "gt")):
            for finger in range(self.fingers):
                circuit.mos(f"switch_{output.lower()}_{finger}", "pfet_01v8", output, gate, "BUS", "VDD",
                            self.switch_width, SWITCH_LENGTH)

        # test select inverter
        circuit.mos("select_p", "pfet_01v8", "gt", "T", "VDD", "VDD", *INVERTER_PFET)
        circuit.mos("select_n", "nfet_01v8", "gt", "T", "VSS", "VSS", *INVERTER_NFET)

        # two gated NAND stages
        for output, first in (("gp", "D"), ("gn", "gp")):
            circuit.mos(f"{output}_pa", "pfet_01v8", output, first, "VDD", "VDD", *LOGIC_PFET)
            circuit.mos(f"{output}_pb", "pfet_01v8", output, "gt", "VDD", "VDD", *LOGIC_PFET)
            circuit.mos(f"{output}_na", "nfet_01v8", output, first, f"{output}_stack", "VSS", *LOGIC_NFET)
            circuit.mos(f"{output}_nb", "nfet_01v8", f"{output}_stack", "gt", "VSS", "VSS", *LOGIC_NFET)
        return circuit
