"""Compliance, settling, wake and power-down decks of the element array on stand-ins, and the runner of these decks."""

import dataclasses
import math
import sys

import pytest

import spice_run
from spice_run import ROOT
from test_matching import passes, printed

sys.path.insert(0, str(ROOT / "benches"))
import array_deck  # noqa: E402
import memory_slots  # noqa: E402

STAGES = (1, 2, 3, 4)
BITS = [f"D{stage}_{index}" for stage in STAGES for index in range(8)]
SELECTS = [f"T{stage}_{index}" for stage in STAGES for index in range(8)]
PORTS = ["VDD", "VSS", "IREF", "PD", "OUTP", "OUTN", "TBUS", "REF", *BITS, *SELECTS]
GUESSED = ["vbp", "vbc", *(f"bus{stage}_{index}" for stage in STAGES for index in range(8))]

FULL_SCALE = 680e-6
TBUS = 2e-6
TERMINATION = 1.1e3
LOAD = 1e-12


def array(*lines):
    """A stand-in dac_array of the given lines, with the nets that the decks' first guesses name.

    The node code is the share of the current steered to OUTP, which follows
    bit D1_0 since every deck drives the bits alike.
    """
    return "\n".join([
        f".subckt dac_array {' '.join(PORTS)}",
        *(f"Rguess_{net} {net} VSS 1meg" for net in GUESSED),
        "Rref IREF VSS 225k",
        "Bcode code VSS V = min(max(v(D1_0, VSS) / 1.8, 0), 1)",
        *lines,
        ".ends dac_array",
    ])


def lag(name, source, time):
    """An RC of 1 pF and a time constant in ns from source to the node name."""
    return [f"Rlag_{name} {source} {name} {time * 1e3!r}", f"Clag_{name} {name} VSS 1p"]


# Settling

@dataclasses.dataclass(frozen=True)
class Settling:
    """A stand-in whose current steps with the bits and settles on each output with its own time constant in ns.

    A share tail of the current follows the bits through slow ns instead.
    """

    outp: float = 11.0
    outn: float = 11.0
    tail: float = 0.0
    slow: float = 300.0

    def cell(self):
        share = f"({1 - self.tail!r} * v(code) + {self.tail!r} * v(late))"
        return array(
            *lag("late", "code", self.slow),
            f"Bp VDD OUTP I = {FULL_SCALE!r} * {share}",
            f"Bn VDD OUTN I = {FULL_SCALE!r} * (1 - {share})",
            # The deck's 1 pF on each output makes up the rest.
            f"Cp OUTP VSS {self.outp * 1e-9 / TERMINATION - LOAD!r}",
            f"Cn OUTN VSS {self.outn * 1e-9 / TERMINATION - LOAD!r}",
        )

    def hand(self):
        """tau ln(step / band) of the slower output.

        The step is the full scale across the 1.1 kOhm termination, and the band is 0.05 % of it.
        """
        step = FULL_SCALE * TERMINATION
        band = 5e-4 * FULL_SCALE * TERMINATION
        return max(self.outp, self.outn) * math.log(step / band)


def settling(folder, standin):
    return spice_run.run(folder, "settling", standin.cell(), models=True)


def test_settling_of_one_time_constant(tmp_path):
    """11 ns on both outputs settles in 11 ns ln(2000), about 83.6 ns, on both edges."""
    standin = Settling()
    text = settling(tmp_path, standin)

    assert not spice_run.errors(text)
    for edge in ("rise", "fall"):
        for output in ("p", "n"):
            assert spice_run.figure(text, f"t_{edge}_{output}_ns") == pytest.approx(standin.hand(), rel=0.01)
    assert spice_run.figure(text, "t_settle_ns") == pytest.approx(standin.hand(), rel=0.01)


def test_settling_with_a_slow_tail(tmp_path):
    """0.2 % of the current arriving through 300 ns is still outside the band 150 ns after the rising edge."""
    text = settling(tmp_path, Settling(tail=0.002))

    assert not spice_run.errors(text)
    assert "outside its band" in text
    assert math.isnan(spice_run.figure(text, "t_settle_ns"))


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_settling_limit(tmp_path, inside):
    """Time constants that settle 1.5 % inside or outside 100 ns, where the deck's 2 ns steps read to about 1 %."""
    time = 100 * (0.985 if inside else 1.015) / math.log(2000)
    standin = Settling(time, time)
    found = spice_run.figure(settling(tmp_path, standin), "t_settle_ns")

    assert found == pytest.approx(standin.hand(), rel=0.01)
    assert passes("settling.t_settle_ns", found) == inside


@pytest.mark.parametrize("outp, outn", [(13.0, 9.0), (9.0, 13.0)], ids=["outp_slower", "outn_slower"])
def test_settling_takes_the_slower_output(tmp_path, outp, outn):
    standin = Settling(outp, outn)
    text = settling(tmp_path, standin)

    assert spice_run.figure(text, "t_rise_p_ns") == pytest.approx(Settling(outp, outp).hand(), rel=0.01)
    assert spice_run.figure(text, "t_rise_n_ns") == pytest.approx(Settling(outn, outn).hand(), rel=0.01)
    assert spice_run.figure(text, "t_settle_ns") == pytest.approx(standin.hand(), rel=0.01)


# Wake

@dataclasses.dataclass(frozen=True)
class Wake:
    """A stand-in whose current turns on after PD falls with its own time constant in ns on each output.

    A share tail of the current turns on through slow ns instead. A share
    boost more is charged in power-down and held through the run, though it
    is absent from the operating point with PD low.
    """

    outp: float = 200.0
    outn: float = 200.0
    tail: float = 0.0
    slow: float = 2000.0
    boost: float = 0.0

    def cell(self):
        def share(on):
            return f"({1 - self.tail!r} * v({on}) + {self.tail!r} * v(late) + {self.boost!r} * v(held))"

        return array(
            "Bawake awake VSS V = 1 - min(max(v(PD, VSS) / 1.8, 0), 1)",
            *lag("on_p", "awake", self.outp),
            *lag("on_n", "awake", self.outn),
            *lag("late", "awake", self.slow),
            # held charges through 1 mS in power-down and decays through 1 GOhm and 1 nF, a time constant of 1 s.
            "Bhold VSS held I = v(PD, VSS) / 1.8 * (1 - v(held)) * 1m",
            "Rheld held VSS 1g",
            "Cheld held VSS 1n",
            f"Bp VDD OUTP I = {FULL_SCALE!r} * v(code) * {share('on_p')}",
            f"Bn VDD OUTN I = {FULL_SCALE!r} * (1 - v(code)) * {share('on_n')}",
        )

    def hand(self):
        """tau ln(step / band) of the slower output, the band being 0.1 % of the step."""
        return max(self.outp, self.outn) * math.log(1 / 1e-3)


def wake(folder, standin):
    return spice_run.run(folder, "wake", standin.cell())


def test_wake_of_one_time_constant(tmp_path):
    """200 ns on both outputs wakes in 200 ns ln(1000), about 1382 ns."""
    standin = Wake()
    text = wake(tmp_path, standin)

    assert not spice_run.errors(text)
    assert spice_run.figure(text, "t_wake_p_ns") == pytest.approx(standin.hand(), rel=0.01)
    assert spice_run.figure(text, "t_wake_n_ns") == pytest.approx(standin.hand(), rel=0.01)
    assert spice_run.figure(text, "t_wake_ns") == pytest.approx(standin.hand(), rel=0.01)
    assert passes("wake.t_wake_ns", spice_run.figure(text, "t_wake_ns"))


@pytest.mark.parametrize("standin", [Wake(tail=0.01), Wake(boost=0.005)], ids=["slow_tail", "persistent_boost"])
def test_wake_ending_outside_the_band(tmp_path, standin):
    """1 % through 2 us is 0.2 % short 3 us after PD falls, and a held 0.5 % boost is off the operating point."""
    text = wake(tmp_path, standin)

    assert not spice_run.errors(text)
    assert "outside its band" in text
    assert math.isnan(spice_run.figure(text, "t_wake_ns"))


@pytest.mark.parametrize("outp, outn", [(250.0, 150.0), (150.0, 250.0)], ids=["outp_slower", "outn_slower"])
def test_wake_takes_the_slower_output(tmp_path, outp, outn):
    standin = Wake(outp, outn)
    text = wake(tmp_path, standin)

    assert spice_run.figure(text, "t_wake_p_ns") == pytest.approx(Wake(outp, outp).hand(), rel=0.01)
    assert spice_run.figure(text, "t_wake_n_ns") == pytest.approx(Wake(outn, outn).hand(), rel=0.01)
    assert spice_run.figure(text, "t_wake_ns") == pytest.approx(standin.hand(), rel=0.01)


# Compliance

@dataclasses.dataclass(frozen=True)
class Compliance:
    """A stand-in whose output currents fall with their voltage about 0.9 V by a conductance in uS, and 2 uA on TBUS."""

    outp: float
    outn: float

    def cell(self):
        return array(
            f"Bp VDD OUTP I = v(code) * ({FULL_SCALE!r} - {self.outp * 1e-6!r} * (v(OUTP, VSS) - 0.9))",
            f"Bn VDD OUTN I = (1 - v(code)) * ({FULL_SCALE!r} - {self.outn * 1e-6!r} * (v(OUTN, VSS) - 0.9))",
            f"Itbus VDD TBUS {TBUS!r}",
        )

    def hand(self):
        """Change of the worse output over its 0.8 V sweep, in % of the three outputs' sum at 0.9 V."""
        return max(self.outp, self.outn) * 1e-6 * 0.8 / (FULL_SCALE + TBUS) * 100


def conductance(change):
    """The output conductance in uS that changes the full scale by change % over the sweep."""
    return change / 100 * (FULL_SCALE + TBUS) / 0.8 * 1e6


def compliance(folder, standin):
    return spice_run.run(folder, "compliance", standin.cell())


def test_compliance_of_one_conductance(tmp_path):
    """The full scale at 0.9 V takes in TBUS, and the change is 1.2 uS times 0.8 V over 682 uA."""
    standin = Compliance(1.2, 1.2)
    text = compliance(tmp_path, standin)

    assert not spice_run.errors(text)
    assert spice_run.figure(text, "fs_p_ua") == pytest.approx(682, rel=1e-4)
    assert spice_run.figure(text, "fs_n_ua") == pytest.approx(682, rel=1e-4)
    assert spice_run.figure(text, "fs_change_pct") == pytest.approx(standin.hand(), rel=1e-4)


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_compliance_limit(tmp_path, inside):
    """Conductances that change the full scale by 0.5 % inside or outside 0.2 %."""
    change = 0.2 * (0.995 if inside else 1.005)
    found = spice_run.figure(compliance(tmp_path, Compliance(conductance(change), 0.5)), "fs_change_pct")

    assert found == pytest.approx(change, rel=1e-4)
    assert passes("compliance.fs_change_pct", found) == inside


@pytest.mark.parametrize("outp, outn", [(1.5, 0.6), (0.6, 1.5)], ids=["outp_worse", "outn_worse"])
def test_compliance_takes_the_worse_output(tmp_path, outp, outn):
    standin = Compliance(outp, outn)
    text = compliance(tmp_path, standin)

    assert spice_run.figure(text, "change_p_pct") == pytest.approx(Compliance(outp, outp).hand(), rel=1e-4)
    assert spice_run.figure(text, "change_n_pct") == pytest.approx(Compliance(outn, outn).hand(), rel=1e-4)
    assert spice_run.figure(text, "fs_change_pct") == pytest.approx(standin.hand(), rel=1e-4)


# Power-down

@dataclasses.dataclass(frozen=True)
class PowerDown:
    """A stand-in drawing a supply current in uA in each state.

    It also draws currents in uA from PD, from the bits when high and from the selects when high.
    """

    low: float
    high: float
    test: float
    pd: float = 0.0
    bits: float = 0.0
    selects: float = 0.0

    def cell(self):
        supply = f"{self.low!r} + {self.high - self.low!r} * v(code) + {self.test - self.low!r} * v(select)"
        return array(
            "Bselect select VSS V = min(max(v(T1_0, VSS) / 1.8, 0), 1)",
            f"Bsupply VDD VSS I = 1e-6 * ({supply})",
            f"Bpd PD VSS I = {self.pd * 1e-6!r} * v(PD, VSS) / 1.8",
            f"Bbits D1_0 VSS I = {self.bits * 1e-6!r} * v(code)",
            f"Bselects T1_0 VSS I = {self.selects * 1e-6!r} * v(select)",
        )

    def states(self):
        return {"i_low_ua": self.pd + self.low,
                "i_high_ua": self.pd + self.high + self.bits,
                "i_test_ua": self.pd + self.test + self.selects}

    def hand(self):
        return max(self.states().values())


def powerdown(folder, standin):
    return spice_run.run(folder, "powerdown", standin.cell())


@pytest.mark.parametrize("currents", [(0.6, 0.2, 0.4), (0.2, 0.6, 0.4), (0.4, 0.2, 0.6)],
                         ids=["bits_low", "bits_high", "selects_high"])
def test_powerdown_takes_the_largest_state(tmp_path, currents):
    standin = PowerDown(*currents)
    text = powerdown(tmp_path, standin)

    assert not spice_run.errors(text)
    for name, value in standin.states().items():
        assert spice_run.figure(text, name) == pytest.approx(value, abs=1e-6)
    assert spice_run.figure(text, "i_pd_ua") == pytest.approx(standin.hand(), abs=1e-6)


def test_powerdown_counts_the_inputs_held_high(tmp_path):
    """Currents drawn from PD, from the bits' source and from the selects' source add to the supply's."""
    standin = PowerDown(0.2, 0.3, 0.3, pd=0.1, bits=0.4, selects=0.5)
    text = powerdown(tmp_path, standin)

    assert standin.states() == pytest.approx({"i_low_ua": 0.3, "i_high_ua": 0.8, "i_test_ua": 0.9})
    for name, value in standin.states().items():
        assert spice_run.figure(text, name) == pytest.approx(value, abs=1e-6)
    assert spice_run.figure(text, "i_pd_ua") == pytest.approx(standin.hand(), abs=1e-6)


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_powerdown_limit(tmp_path, inside):
    """A selects-high state 1 nA inside or outside 1 uA."""
    current = 1 + (-0.001 if inside else 0.001)
    found = spice_run.figure(powerdown(tmp_path, PowerDown(0.2, 0.3, current)), "i_pd_ua")

    assert found == pytest.approx(current, abs=1e-6)
    assert passes("powerdown.i_pd_ua", found) == inside


# Runner

def test_figures_keep_names_and_numbers():
    output = "\n".join([
        "No. of Data Rows : 675",
        "edge_rise           =  2.001577e-08",
        "op2.low_p = 1.248",
        "vbp_lowest          =  5.267300e-01 at=  3.176674e-07",
        "t_settle_ns = 8.3697230000e+01",
        "  fs_low_ua = 680  ",
        "ratio = abc",
        "outp                                     1.248",
        "an output is outside its band at the end of its window, or never crossed it",
    ])

    assert array_deck.figures(output) == [("edge_rise", 2.001577e-08), ("t_settle_ns", 83.69723), ("fs_low_ua", 680.0)]


@pytest.mark.parametrize("line", [
    "Error: no such vector away_p",
    "Error: unknown subckt: xdut vdd vss iref pd outp outn tbus ref dac_array",
    "ERROR: fatal error in ngspice, exit(1)",
    "    Simulation interrupted due to error!",
])
def test_figures_fail_on_an_error(line):
    with pytest.raises(RuntimeError, match="ngspice"):
        array_deck.figures(f"t_settle_ns = 83.7\n{line}\n")


def test_figures_pass_a_failed_measure():
    """The lines ngspice 45 printed for a measure that found no crossing."""
    output = "\n".join([
        "Error: measure  last_rise_p  when(WHEN) : out of interval",
        " meas tran last_rise_p when away_rise_p=0 cross=last from=2.001580e-08 to=1.690000e-07 failed!",
        "fs_high_ua = 6.8000000000e+02",
    ])

    assert array_deck.figures(output) == [("fs_high_ua", 680.0)]


def test_run_deck_includes_after_the_title():
    deck = array_deck.run_deck("settling", "/corner/header.spice", "/extract/dac_array.spice")
    title, body = (ROOT / "benches/settling.sp").read_text().split("\n", 1)

    assert deck.split("\n")[:3] == [title, ".include /corner/header.spice", ".include /extract/dac_array.spice"]
    assert deck.split("\n", 3)[3] == body


def signoff_run(folder, monkeypatch, netlist):
    """The environment of a sign-off run at tt, with slots of our own and no netlist file where netlist is None."""
    header = folder / "header.spice"
    header.write_text("\n".join([*spice_run.kit_models(), ".param vdd=1.8", ".temp 27"]) + "\n")
    if netlist is not None:
        (folder / "dac_array.spice").write_text(netlist + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "dac_array.spice"))
    monkeypatch.setattr(memory_slots, "SLOTS", folder / "slots")


STANDINS = {
    "compliance": (Compliance(1.2, 1.2), "fs_change_pct"),
    "settling": (Settling(), "t_settle_ns"),
    "wake": (Wake(), "t_wake_ns"),
    "powerdown": (PowerDown(0.6, 0.2, 0.4), "i_pd_ua"),
}


@pytest.mark.parametrize("name", array_deck.DECKS)
def test_main_prints_the_figure(tmp_path, monkeypatch, capsys, name):
    """Each deck, run with the sign-off's start-up lines and a header of the kit's models, prints its row's figure."""
    standin, figure = STANDINS[name]
    signoff_run(tmp_path, monkeypatch, standin.cell())
    array_deck.main(name)
    printed = dict(array_deck.figures(capsys.readouterr().out))

    assert printed[figure] == pytest.approx(standin.hand(), rel=0.01)
    assert (tmp_path / f"{name}.log").exists()


def test_main_passes_a_figure_left_out(tmp_path, monkeypatch, capsys):
    """A wake that ends outside its band fails its measures but not the run, and the sign-off finds no t_wake_ns."""
    signoff_run(tmp_path, monkeypatch, Wake(tail=0.01).cell())
    array_deck.main("wake")
    printed = dict(array_deck.figures(capsys.readouterr().out))

    assert "failed!" in (tmp_path / "wake.log").read_text()
    assert printed["fs_p_ua"] == pytest.approx(680, rel=1e-6)
    assert "t_wake_ns" not in printed


def test_main_refuses_an_unknown_deck(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, Wake().cell())

    with pytest.raises(ValueError, match="no deck settle"):
        array_deck.main("settle")


def test_main_needs_its_folder(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, Wake().cell())
    monkeypatch.delenv("SIGNOFF_DIR")

    with pytest.raises(KeyError, match="SIGNOFF_DIR"):
        array_deck.main("wake")


CELL = PowerDown(0.6, 0.2, 0.4).cell()
BAD_NETLISTS = {
    "missing": None,
    "garbled": CELL.replace("Rref IREF VSS 225k", "Rref IREF"),
    "no_array": CELL.replace("dac_array", "dac_array_rows"),
}


@pytest.mark.parametrize("netlist", BAD_NETLISTS.values(), ids=BAD_NETLISTS.keys())
def test_main_fails_on_a_bad_netlist(tmp_path, monkeypatch, netlist):
    signoff_run(tmp_path, monkeypatch, netlist)

    with pytest.raises(RuntimeError, match="ngspice ended with 1"):
        array_deck.main("powerdown")


# Hand checks of the extracted array, from runs of the decks as the sign-off runs them

CASES = ROOT / "tests/cases/dynamics"


def recorded(name):
    """Figures of a recorded run."""
    return printed((CASES / name).read_text())


def test_settling_against_the_output_time_constant():
    """Design review R13: 1.1 kOhm times 10.5 pF takes the 85 mV charge-sharing step into the 0.357 mV band in about 63 ns."""
    tau = TERMINATION * 10.5e-12
    hand = tau * math.log(85e-3 / 0.357e-3) * 1e9

    assert recorded("extracted_tt.txt")["t_settle_ns"] == pytest.approx(hand, rel=0.3)


def test_vbc_fall_against_its_branch():
    """VBC falls from VDD to within 10 mV of 0.489 V at the branch's 38.3 uA into 12 pF of cascode gates and 3 pF of wiring."""
    hand = (12e-12 + 3.0e-12) * (1.8 - 0.489 - 0.010) / 38.3e-6 * 1e9

    assert recorded("extracted_tt.txt")["t_vbc_ns"] == pytest.approx(hand, rel=0.3)


def test_wake_against_the_master():
    """After the kick, VBP recovers with its capacitance over the master's gm until the current is within 0.1 %.

    VBP carries 626 pF of unit gates and 14.4 pF of wiring (doc/bias.md and
    design review R12). The master is 400 units at gm/Id 9.2 /V and 0.963 uA
    each, and the kick is referred to current with the same gm/Id.
    """
    found = recorded("extracted_tt.txt")
    tau = (626e-12 + 14.4e-12) / (400 * 9.2 * 0.963e-6)
    hand = found["t_kick_ns"] + tau * math.log(9.2 * found["kick_mv"] * 1e-3 / 1e-3) * 1e9

    assert found["t_wake_ns"] == pytest.approx(hand, rel=0.3)


def test_power_down_against_its_parts():
    """At ff_hot the array draws the bias cell's keep-alive, every driver's leakage and the off units' leakage.

    The bias cell and its 680 units are the bias_wake bench's, and each
    stage's driver is the driver_leakage bench's, counted from the schematic.
    """
    found = recorded("powerdown_ff_hot.txt")
    schematic = (ROOT / "views/dac_array.spice").read_text().splitlines()
    drivers = {stage: sum(line.startswith(f"Xswitch{stage}_") for line in schematic) for stage in STAGES}
    parts = found["pd_ua"] + found["array_pd_na"] * 1e-3
    parts += sum(drivers[stage] * found[f"leak_s{stage}_na"] * 1e-3 for stage in STAGES)

    assert drivers == {stage: 8 for stage in STAGES}
    assert found["i_pd_ua"] == pytest.approx(parts, rel=0.1)
