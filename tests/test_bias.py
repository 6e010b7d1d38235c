import math
import re
from pathlib import Path

import pytest

import spice_run
from clinch.cells import bias
from clinch.cells.bias import Bias
from clinch.netlist import um
from test_benches import sizes

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"


@pytest.fixture(scope="module")
def circuit():
    return Bias().circuit()


def device(circuit, name):
    return next(device for device in circuit.devices if device.name == name)


# The cell's netlist

def test_logic_pfets_are_long(circuit):
    """Design review B2 and L1: the power-down logic's pfets are at least 0.35 um long."""
    assert [device(circuit, name).l for name in ("pd_inverter_p", "vbc_pullup")] == [350, 350]


def test_master_is_made_of_the_array_unit(circuit):
    masters = [instance for instance in circuit.instances if instance.name.startswith("master")]
    assert len(masters) == bias.MASTER_UNITS
    assert {instance.circuit.name for instance in masters} == {"unit_source"}
    assert all(instance.nets["DRAIN"] == "VBP" == instance.nets["VBP"] for instance in masters)


def test_mirror_feeds_the_master_one_microampere_a_unit():
    """IREF's 4 uA go into one mirror unit, so each output unit carries 4 uA."""
    diode, feed, vbc = bias.MIRROR_RATIO
    assert diode == 1
    assert feed * 4 == bias.MASTER_UNITS
    assert vbc * 4 == 40


def test_replica_is_made_of_the_unit_devices(circuit):
    unit = Bias().unit
    sources = [device(circuit, f"replica_source{index}") for index in range(1, bias.REPLICA_SOURCES + 1)]
    assert {(source.w, source.l) for source in sources} == {unit.source}
    assert (device(circuit, "replica_cascode").w, device(circuit, "replica_cascode").l) == unit.cascode
    assert [source.source for source in sources] == ["VDD"] + [source.drain for source in sources[:-1]]


def test_spice_has_no_multiplier():
    assert " m=" not in Bias().circuit().spice()


# The study deck follows the cell

def test_choice_deck_follows_the_cell():
    text = (BENCHES / "bias_choice.sp").read_text()
    defaults = dict(re.findall(r"(\w+)=(\S+)", re.search(r"(?m)^\.param nmaster=.*$", text)[0]))
    assert defaults["nmaster"] == str(bias.MASTER_UNITS)
    assert defaults["mirror_w"] == um(bias.MIRROR_UNIT[0])
    assert defaults["mirror_l"] == um(bias.MIRROR_UNIT[1])
    assert defaults["vbc_w"] == um(bias.VBC_DIODE[0])
    assert defaults["pass_w"] == um(bias.GATE_PASS[0])
    assert sizes(text, "Xdiode") == ("{mirror_w}", "{mirror_l}")
    assert sizes(text, "Xvbc_diode") == ("{vbc_w}", um(bias.VBC_DIODE[1]))
    assert sizes(text, "Xgate_pass") == ("{pass_w}", um(bias.GATE_PASS[1]))
    assert sizes(text, "Xinverter_p") == (um(bias.LOGIC_PFET[0]), um(bias.LOGIC_PFET[1]))
    assert sizes(text, "Xvbc_pullup") == (um(bias.LOGIC_PFET[0]), um(bias.LOGIC_PFET[1]))
    keep_alive = re.search(r"(?m)^Xkeep_alive .* l=(\S+)$", text)[1]
    assert keep_alive == um(bias.KEEP_ALIVE_SEGMENTS * bias.KEEP_ALIVE_LENGTH)


def test_wake_deck_replica_is_the_unit():
    unit = Bias().unit
    text = (BENCHES / "bias_wake.sp").read_text()
    assert sizes(text, "Xreplica_source") == (um(unit.source[0]), um(unit.source[1]))
    assert sizes(text, "Xreplica_cascode") == (um(unit.cascode[0]), um(unit.cascode[1]))


def test_wake_deck_loads_vbp_with_680_units():
    text = (BENCHES / "bias_wake.sp").read_text()
    body = {name: block for name, block in re.findall(r"(?ms)^\.subckt (\w+)[^\n]*\n(.*?)^\.ends", text)}
    tens = len(re.findall(r"(?m)^X\S+ .* unit_source$", body["units_10"]))
    hundreds = len(re.findall(r"(?m)^X\S+ .* units_10$", body["units_100"])) * tens
    top = text.split(".ends units_100")[1]
    count = (len(re.findall(r"(?m)^X\S+ .* units_100$", top)) * hundreds
             + len(re.findall(r"(?m)^X\S+ .* units_10$", top)) * tens)
    assert count == 680


# The wake deck's measures, on stand-ins of known answer

STANDIN = """
.subckt bias VDD VSS IREF PD VBP VBC
* VBP held off its operating value while PD is high, relaxing through an RC once PD falls
Vbase base VSS 0.6
Evbp held base PD VSS {gain}
Rvbp held VBP {resistance}
Cvbp VBP VSS 100p
* VBC and the gate through resistors, since the bench sets first guesses on them
Vvbc vbc_source VSS dc 0.5 pwl(0 1.8 199.5n 1.8 200.5n 0.5)
Rvbc vbc_source VBC 1k
Vgate gate_source VSS dc 0.8 pwl(0 0 199.5n 0 250n 0.8)
Rgate gate_source ng 1k
Rsupply VDD VSS {supply}
Riref IREF VSS 200k
.ends bias
.subckt unit_source VDD VBP VBC DRAIN
* 1 uA at VBP = 0.6 V, 10 % a 10 mV
Iunit VDD DRAIN 1u
Gunit VDD DRAIN reference VBP 10u
Vreference reference 0 0.6
.ends unit_source
"""


def run(tmp_path, held=0.05, tau=150e-9, supply="9meg", changes=()):
    """The wake deck on the stand-ins, VBP held by held volts and relaxing with tau seconds."""
    cells = (STANDIN.replace("{gain}", str(held / 1.8)).replace("{resistance}", str(tau / 100e-12))
             .replace("{supply}", supply))
    for old, new in changes:
        cells = cells.replace(old, new)
    return spice_run.run(tmp_path, "bias_wake", cells, models=True)


def test_wake_time_of_a_known_decay(tmp_path):
    """The current starts 50 % low and decays with 150 ns, so it is within 0.1 % after 150 ns times ln(500)."""
    text = run(tmp_path)
    assert spice_run.errors(text) == []
    assert spice_run.figure(text, "t_wake_ns") == pytest.approx(150 * math.log(500), rel=0.01)
    assert spice_run.figure(text, "tau_ns") == pytest.approx(150, rel=0.02)
    assert spice_run.figure(text, "t_gate_ns") == pytest.approx(49.5, abs=1)


def test_held_vbp_and_supply_in_power_down(tmp_path):
    text = run(tmp_path, held=0.02)
    assert spice_run.figure(text, "vbp_pd_mv") == pytest.approx(20, abs=0.01)
    assert spice_run.figure(text, "pd_ua") == pytest.approx(0.2, rel=1e-3)


def test_held_below_reads_negative(tmp_path):
    text = run(tmp_path, held=-0.02)
    assert spice_run.figure(text, "vbp_pd_mv") == pytest.approx(-20, abs=0.01)
    assert spice_run.figure(text, "kick_mv") == pytest.approx(20, abs=0.1)


def test_no_wake_time_just_past_the_end(tmp_path):
    """With 600 ns the current needs 3.73 us to settle, past the 3.5 us that the run allows."""
    text = run(tmp_path, tau=600e-9)
    assert math.isnan(spice_run.figure(text, "t_wake_ns"))
    assert "has not settled" in text


def test_missing_bias_cell_fails(tmp_path):
    cells = STANDIN.split(".subckt unit_source")[0].replace("bias VDD", "other VDD").replace(".ends bias", ".ends other")
    text = spice_run.run(tmp_path, "bias_wake", cells + STANDIN[STANDIN.index(".subckt unit_source"):], models=True)
    assert spice_run.errors(text)


def test_no_wake_time_when_the_transient_starts_elsewhere(tmp_path):
    """A VBP whose transient starts 20 mV off the power-down operating point voids the wake time."""
    text = run(tmp_path, held=0.0, changes=[("Vbase base VSS 0.6", "Vbase base VSS dc 0.6 pwl(0 0.62 100n 0.6)")])
    assert spice_run.figure(text, "start_mv") == pytest.approx(20, abs=0.5)
    assert math.isnan(spice_run.figure(text, "t_wake_ns"))
