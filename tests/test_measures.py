import dataclasses
import math
import tomllib

import numpy as np
import pytest

import spice_run
from spice_run import ROOT

ROWS = {row["figure"]: row for row in tomllib.loads((ROOT / "signoff/dac.toml").read_text())["spec"]}


def passes(figure, value):
    """Whether a value meets the limits of the row that judges figure."""
    row = ROWS[figure]
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def void(text, figure):
    """Whether a run reports an error and prints no passing value of figure."""
    value = spice_run.figure(text, figure.split(".")[1])
    return bool(spice_run.errors(text)) and (math.isnan(value) or not passes(figure, value))


# Switch pair

@dataclasses.dataclass(frozen=True)
class Stage:
    """A stand-in switch pair: bus levels in mV above OUTP and gate crossings in V."""

    high: float
    low: float
    peak: float
    rise: float
    fall: float

    @property
    def drop(self):
        return max(self.high, self.low)

    @property
    def cross(self):
        return max(self.rise, self.fall)

    @property
    def glitch(self):
        return self.peak - max(self.high, self.low)

    def swapped(self):
        return Stage(self.low, self.high, self.peak, self.fall, self.rise)

    def cell(self, number):
        # The gates slew at 1.8 V/ns through their crossing, at 6 ns on the
        # rising bit and 26 ns on the falling bit.
        gp = [(0, 1.8), *ramp(6e-9, self.rise, falls=True), *ramp(26e-9, self.fall, falls=False)]
        gn = [(0, 0.0), *ramp(6e-9, self.rise, falls=False), *ramp(26e-9, self.fall, falls=True)]
        bus = [(0, self.low), (6e-9, self.low), (6.5e-9, self.peak), (7e-9, self.high), (26e-9, self.high), (27e-9, self.low)]
        return "\n".join([
            f".subckt switch_pair_s{number} VDD VSS BUS D T OUTP OUTN TBUS",
            f"Vgp gp VSS {pwl(gp)}",
            f"Vgn gn VSS {pwl(gn)}",
            f"Vbus BUS OUTP {pwl([(time, level / 1e3) for time, level in bus])}",
            ".ends",
        ])


def ramp(time, level, falls):
    """Corners of a gate that passes level at time, slewing 1.8 V/ns between the rails."""
    if falls:
        return [(time - (1.8 - level) / 1.8e9, 1.8), (time + level / 1.8e9, 0.0)]
    return [(time - level / 1.8e9, 0.0), (time + (1.8 - level) / 1.8e9, 1.8)]


def pwl(points):
    return "pwl(" + " ".join(f"{time!r} {level!r}" for time, level in points) + ")"


def switch_pair(folder, stages):
    return spice_run.run(folder, "switch_pair", "\n".join(stage.cell(number) for number, stage in enumerate(stages, 1)))


STAGES = [
    Stage(high=40, low=55, peak=80, rise=0.2, fall=0.1),
    Stage(high=55, low=40, peak=60, rise=0.1, fall=0.25),
    Stage(high=12, low=30, peak=45, rise=0.05, fall=0.28),
    Stage(high=22, low=9, peak=31, rise=0.27, fall=0.02),
]


@pytest.mark.parametrize("swap", [False, True], ids=["as_listed", "swapped"])
def test_switch_pair_figures(tmp_path, swap):
    """Each stage's figures come from its own pair, as the greater of its two levels and crossings."""
    stages = [stage.swapped() if swap else stage for stage in STAGES]
    text = switch_pair(tmp_path, stages)

    assert not spice_run.errors(text)
    for number, stage in enumerate(stages, 1):
        assert spice_run.figure(text, f"drop_s{number}_mv") == pytest.approx(stage.drop, abs=1e-6)
        assert spice_run.figure(text, f"cross_s{number}_v") == pytest.approx(stage.cross, abs=1e-6)
        assert spice_run.figure(text, f"glitch_s{number}_mv") == pytest.approx(stage.glitch, abs=1e-6)


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_switch_pair_limits(tmp_path, inside):
    """Every figure 0.1 % of its limit inside or outside it, on the high level and rise in odd stages."""
    step = -0.001 if inside else 0.001
    drop, cross, glitch = 70 * (1 + step), 0.3 * (1 + step), 50 * (1 + step)
    edge = Stage(high=drop, low=30, peak=drop + glitch, rise=cross, fall=0.1)
    stages = [edge, edge.swapped(), edge, edge.swapped()]
    text = switch_pair(tmp_path, stages)

    for number in range(1, 5):
        for name, value in (("drop", drop), ("cross", cross), ("glitch", glitch)):
            unit = "v" if name == "cross" else "mv"
            found = spice_run.figure(text, f"{name}_s{number}_{unit}")
            assert found == pytest.approx(value, abs=1e-6)
            assert passes(f"switch_pair.{name}_s{number}_{unit}", found) == inside


class Apart:
    """Gates that stay 0.4 V apart and never cross."""

    def cell(self, number):
        return "\n".join([
            f".subckt switch_pair_s{number} VDD VSS BUS D T OUTP OUTN TBUS",
            "Vgp gp VSS pwl(0 1.8 6n 1.8 7n 1.2 26n 1.2 27n 1.8)",
            "Vgn gn VSS pwl(0 0 6n 0 7n 0.8 26n 0.8 27n 0)",
            "Vbus BUS OUTP 0.04",
            ".ends",
        ])


class RisingOnly:
    """Gates that cross on the rising bit and not on the falling one."""

    def cell(self, number):
        return "\n".join([
            f".subckt switch_pair_s{number} VDD VSS BUS D T OUTP OUTN TBUS",
            "Vgp gp VSS pwl(0 1.8 5n 1.8 6n 0 26n 0 27n 0.5)",
            "Vgn gn VSS pwl(0 0 5n 0 6n 1.8 26n 1.8 27n 1)",
            "Vbus BUS OUTP 0.04",
            ".ends",
        ])


@pytest.mark.parametrize("faulty", [Apart, RisingOnly], ids=["apart", "rising_only"])
def test_switch_pair_gates_that_do_not_cross(tmp_path, faulty):
    """A missing crossing fails its measure and leaves no crossing figure for the stage."""
    stages = list(STAGES)
    stages[2] = faulty()
    text = switch_pair(tmp_path, stages)

    assert "fall_3" in spice_run.failed_measures(text)
    assert void(text, "switch_pair.cross_s3_v")
    assert spice_run.figure(text, "cross_s2_v") == pytest.approx(STAGES[1].cross, abs=1e-6)


# Element slice

OUTPUT_SWEEP = np.linspace(0.5, 1.3, 81)


@dataclasses.dataclass(frozen=True)
class Curve:
    """a + b (v - 0.9) + c (v - 0.9)^2 of a node voltage v, in A or V."""

    a: float
    b: float = 0.0
    c: float = 0.0

    def at(self, volts):
        return self.a + self.b * (volts - 0.9) + self.c * (volts - 0.9) ** 2

    def of(self, node):
        offset = f"(v({node})-0.9)"
        return f"({self.a!r} + {self.b!r}*{offset} + {self.c!r}*{offset}*{offset})"

    def change_pct(self):
        """Largest minus smallest over the 10 mV output sweep, as a share of the value at 0.9 V."""
        levels = self.at(OUTPUT_SWEEP)
        return (levels.max() - levels.min()) / self.at(0.9) * 100


@dataclasses.dataclass(frozen=True)
class Slice:
    """A stand-in element slice.

    With T low the element current goes to OUTP (D high) or OUTN (D low) as
    outp or outn of that output's voltage. With T high, unit_p (D high) or
    unit_n (D low) goes to TBUS less a leak to the selected output. With VBC
    at VDD the element is dead and only dead flows, from OUTP into TBUS.
    """

    outp: Curve = Curve(1e-6)
    outn: Curve = Curve(1e-6)
    bus: Curve = Curve(1.0)
    unit_p: float = 1e-6
    unit_n: float = 1e-6
    leak_p: Curve = Curve(0.0)
    leak_n: Curve = Curve(0.0)
    dead: Curve = Curve(0.0)

    def cell(self):
        alive, tested, high = "v(VDD,VBC) > 0.9", "v(T) > 0.9", "v(D) > 0.9"
        tbus_p, tbus_n = f"{self.unit_p!r} - {self.leak_p.of('OUTP')}", f"{self.unit_n!r} - {self.leak_n.of('OUTN')}"
        return "\n".join([
            ".subckt element_slice VDD VSS VBP VBC D T OUTP OUTN TBUS",
            f"Boutp VDD OUTP I = {alive} ? ({tested} ? ({high} ? {self.leak_p.of('OUTP')} : 0) : ({high} ? {self.outp.of('OUTP')} : 0)) : 0",
            f"Boutn VDD OUTN I = {alive} ? ({tested} ? ({high} ? 0 : {self.leak_n.of('OUTN')}) : ({high} ? 0 : {self.outn.of('OUTN')})) : 0",
            f"Btbus VDD TBUS I = {alive} ? ({tested} ? ({high} ? {tbus_p} : {tbus_n}) : 0) : 0",
            f"Bdead OUTP TBUS I = {alive} ? 0 : {self.dead.of('OUTP')}",
            f"Bbus bus VSS V = {self.bus.of('OUTP')}",
            ".ends",
        ])

    def share(self):
        """Smallest share on TBUS over both bits and the outputs at 0.5 and 1.3 V."""
        ends = np.array([0.5, 1.3])
        return min(1 - self.leak_p.at(ends).max() / self.unit_p, 1 - self.leak_n.at(ends).max() / self.unit_n)

    def dead_na(self):
        return max(abs(self.dead.at(1.25)), abs(self.dead.at(1.3))) * 1e9


def slice_bench(folder, bench, element):
    return spice_run.run(folder, bench, element.cell(), models=True)


COMPLIANCE = {
    "p_rising_n_falling": Slice(outp=Curve(1e-6, 1e-9), outn=Curve(1.01e-6, -2e-9), bus=Curve(1.0, 0.5)),
    "p_falling_n_rising": Slice(outp=Curve(0.98e-6, -1.5e-9), outn=Curve(1e-6, 0.5e-9), bus=Curve(1.0, -0.25)),
    "p_bowl_n_hump": Slice(outp=Curve(1e-6, 0.0, 5e-9), outn=Curve(1e-6, 0.2e-9, -4e-9), bus=Curve(1.1, 0.1, 0.5)),
}


@pytest.mark.parametrize("element", COMPLIANCE.values(), ids=COMPLIANCE.keys())
def test_compliance_figures(tmp_path, element):
    """Current at 0.9 V and largest minus smallest over each sweep, whichever way the sweep runs."""
    text = slice_bench(tmp_path, "slice_compliance", element)
    bus = element.bus.at(OUTPUT_SWEEP)

    assert not spice_run.errors(text)
    assert spice_run.figure(text, "slice_ua") == pytest.approx(element.outp.a * 1e6, abs=1e-9)
    assert spice_run.figure(text, "slice_n_ua") == pytest.approx(element.outn.a * 1e6, abs=1e-9)
    # The deck divides by the current at 0.9 V passed through a string,
    # which keeps six digits.
    assert spice_run.figure(text, "fs_change_pct") == pytest.approx(element.outp.change_pct(), rel=1e-6)
    assert spice_run.figure(text, "fs_change_n_pct") == pytest.approx(element.outn.change_pct(), rel=1e-6)
    assert spice_run.figure(text, "bus_swing_mv") == pytest.approx((bus.max() - bus.min()) * 1e3, abs=1e-6)


def test_replica_margin(tmp_path):
    """The servo of replica_bias.sp settles the replica 100 mV above saturation within 0.1 mV at tt."""
    text = slice_bench(tmp_path, "slice_compliance", Slice())

    assert spice_run.figure(text, "margin_mv") == pytest.approx(100, abs=0.1)


def edge_slice(current_ua, change_pct):
    """An element of the given current at 0.9 V whose current changes by change_pct over each sweep."""
    slope = change_pct / 100 * current_ua * 1e-6 / 0.8
    return Slice(outp=Curve(current_ua * 1e-6, slope), outn=Curve(current_ua * 1e-6, -slope))


@pytest.mark.parametrize("current_ua, change_pct, inside", [
    (0.95 * 1.001, 0.2 * 0.999, True),
    (0.95 * 0.999, 0.2 * 1.001, False),
    (1.05 * 0.999, 0.2 * 0.999, True),
    (1.05 * 1.001, 0.2 * 1.001, False),
], ids=["low_inside", "low_outside", "high_inside", "high_outside"])
def test_compliance_limits(tmp_path, current_ua, change_pct, inside):
    """Current and change 0.1 % of their limits inside or outside them."""
    text = slice_bench(tmp_path, "slice_compliance", edge_slice(current_ua, change_pct))

    for name, value in (("slice_ua", current_ua), ("fs_change_pct", change_pct), ("fs_change_n_pct", change_pct)):
        found = spice_run.figure(text, name)
        assert found == pytest.approx(value, rel=1e-6)
        assert passes(f"slice_compliance.{name}", found) == inside


def test_compliance_without_current(tmp_path):
    """An element that gives no current has no change to report, not a change of zero."""
    text = slice_bench(tmp_path, "slice_compliance", Slice(outp=Curve(0.0), outn=Curve(0.0)))

    assert spice_run.figure(text, "slice_ua") == 0
    assert void(text, "slice_compliance.slice_ua")
    assert void(text, "slice_compliance.fs_change_pct")
    assert void(text, "slice_compliance.fs_change_n_pct")


def test_compliance_without_bus(tmp_path):
    """A slice without a node bus leaves no bus swing."""
    cell = "\n".join(line for line in Slice().cell().split("\n") if not line.startswith("Bbus"))
    text = spice_run.run(tmp_path, "slice_compliance", cell, models=True)

    assert spice_run.errors(text)
    assert math.isnan(spice_run.figure(text, "bus_swing_mv"))


RELEASE = {
    "p_least_at_1v3_dead_rising": Slice(leak_p=Curve(1e-9, 1e-9), leak_n=Curve(0.5e-9, -1e-9), dead=Curve(-3.2e-9, 20e-9)),
    "n_least_at_1v3_dead_falling": Slice(leak_p=Curve(1e-9, -1e-9), leak_n=Curve(2e-9, 2e-9), dead=Curve(8e-9, -10e-9)),
    "p_least_at_0v5_dead_reversed": Slice(leak_p=Curve(2e-9, -3e-9), leak_n=Curve(1e-9, 1e-9), dead=Curve(-2e-9, -10e-9)),
    "n_least_at_0v5": Slice(unit_n=1.02e-6, leak_p=Curve(1e-9), leak_n=Curve(1.5e-9, -2e-9), dead=Curve(1e-9)),
}


@pytest.mark.parametrize("element", RELEASE.values(), ids=RELEASE.keys())
def test_release_figures(tmp_path, element):
    """Least share over both sweeps and greatest dead current of either sign."""
    text = slice_bench(tmp_path, "test_release", element)

    assert not spice_run.errors(text)
    assert spice_run.figure(text, "tbus_share") == pytest.approx(element.share(), abs=1e-12)
    assert spice_run.figure(text, "tbus_dead_na") == pytest.approx(element.dead_na(), abs=1e-9)


@pytest.mark.parametrize("bit", ["p", "n"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_release_limits(tmp_path, bit, inside):
    """Share 4e-8 from its limit, which six digits would round onto it, and dead current 0.1 % from its limit."""
    share = 0.999 + (4e-8 if inside else -4e-8)
    dead_na = 10 * (0.999 if inside else 1.001)
    leaks = {"leak_p": Curve(1e-10), "leak_n": Curve(1e-10)} | {f"leak_{bit}": Curve((1 - share) * 1e-6)}
    text = slice_bench(tmp_path, "test_release", Slice(**leaks, dead=Curve(dead_na * 1e-9)))

    found = spice_run.figure(text, "tbus_share")
    assert found == pytest.approx(share, abs=1e-12)
    assert passes("test_release.tbus_share", found) == inside
    found = spice_run.figure(text, "tbus_dead_na")
    assert found == pytest.approx(dead_na, abs=1e-9)
    assert passes("test_release.tbus_dead_na", found) == inside


@pytest.mark.parametrize("element", [
    Slice(unit_p=0.0, unit_n=0.0),
    Slice(unit_p=0.0),
    Slice(unit_n=0.0),
], ids=["nothing", "nothing_with_d_high", "nothing_with_d_low"])
def test_release_without_current(tmp_path, element):
    """An element that carries nothing to TBUS on one bit or both has no share to report."""
    text = slice_bench(tmp_path, "test_release", element)

    assert void(text, "test_release.tbus_share")


# Driver leakage

def leaking(number, low_na, high_na):
    """A stand-in switch pair that draws low_na from VDD with D low and high_na with D high."""
    return "\n".join([
        f".subckt switch_pair_s{number} VDD VSS BUS D T OUTP OUTN TBUS",
        f"Bleak VDD VSS i = v(D) > 0.9 ? {high_na}n : {low_na}n",
        "Rbus BUS OUTP 1k",
        ".ends",
    ])


LEAKS = [(0.12, 0.03), (0.03, 0.12), (-0.5, 0.2), (1.5, 2.5)]


@pytest.mark.parametrize("swap", [False, True], ids=["as_listed", "swapped"])
def test_leakage_figures(tmp_path, swap):
    """Each stage's figure is the larger magnitude of its two bit values."""
    leaks = [(high, low) if swap else (low, high) for low, high in LEAKS]
    cells = "\n".join(leaking(number, *leak) for number, leak in enumerate(leaks, 1))
    text = spice_run.run(tmp_path, "driver_leakage", cells)

    assert not spice_run.errors(text)
    for number, leak in enumerate(leaks, 1):
        assert spice_run.figure(text, f"leak_s{number}_na") == pytest.approx(max(map(abs, leak)), rel=1e-6)


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_leakage_limits(tmp_path, inside):
    """3 nA less or more 0.1 %, with the bit low in odd stages and high in even ones."""
    edge = 3 * (0.999 if inside else 1.001)
    leaks = [(edge, 0.1), (0.1, edge), (edge, 0.1), (0.1, edge)]
    cells = "\n".join(leaking(number, *leak) for number, leak in enumerate(leaks, 1))
    text = spice_run.run(tmp_path, "driver_leakage", cells)

    for number in range(1, 5):
        found = spice_run.figure(text, f"leak_s{number}_na")
        assert found == pytest.approx(edge, rel=1e-6)
        assert passes(f"driver_leakage.leak_s{number}_na", found) == inside


def test_leakage_without_a_stage(tmp_path):
    """A missing pair stops the run, so no stage prints a figure."""
    cells = "\n".join(leaking(number, 0.1, 0.1) for number in (1, 2, 4))
    text = spice_run.run(tmp_path, "driver_leakage", cells)

    assert spice_run.errors(text)
    assert all(math.isnan(spice_run.figure(text, f"leak_s{number}_na")) for number in range(1, 5))
