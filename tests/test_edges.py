"""T-edge figures of the switch-pair and element-slice benches, on stand-ins and on the driver."""

import dataclasses
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

import spice_run
from spice_run import ROOT
from test_measures import passes, void

RISING = [45, 85, 125, 185]
FALLING = [65, 105, 145, 205]
END = 225


def levels(output, test, bumps):
    """Corners of a node in V that sits at output with T low and at test with T high.

    bumps maps an edge in ns to a rise in V above the higher of the node's
    levels either side of the edge, 0.5 ns after it.
    """
    points, level = [(0.0, output), (44.0, output)], output
    for edge in sorted(RISING + FALLING):
        after = test if edge in RISING else output
        points += [(edge, level), (edge + 0.5, max(level, after) + bumps.get(edge, 0.0)), (edge + 1.0, after)]
        level = after
    points.append((END, level))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time!r}n {level!r}" for time, level in points) + ")"


def lowest(points, edges):
    """Least value of a piecewise-linear node from 1 ns before each edge to 19 ns after it."""
    times, values = zip(*points)
    return min(np.interp(np.concatenate([[edge - 1, edge + 19], [t for t in times if edge - 1 <= t <= edge + 19]]),
                         times, values).min() for edge in edges)


# Switch pair

@dataclasses.dataclass(frozen=True)
class Pair:
    """A stand-in switch pair whose bus, 40 mV above OUTP, has bumps in mV at T edges."""

    bumps: dict

    def excursion(self, edges):
        return max([self.bumps.get(edge, 0.0) for edge in edges])

    def cell(self, number):
        bus = levels(0.04, -0.36, {edge: bump / 1e3 for edge, bump in self.bumps.items()})
        return "\n".join([
            f".subckt switch_pair_s{number} VDD VSS BUS D T OUTP OUTN TBUS",
            "Vgp gp VSS pwl(0 1.8 5n 1.8 6n 0 26n 0 27n 1.8)",
            "Vgn gn VSS pwl(0 0 5n 0 6n 1.8 26n 1.8 27n 0)",
            f"Vbus BUS OUTP {pwl(bus)}",
            ".ends",
        ])


def switch_pair(folder, pairs, changes=()):
    return spice_run.run(folder, "switch_pair", "\n".join(pair.cell(number) for number, pair in enumerate(pairs, 1)),
                         changes=changes)


PAIRS = [
    Pair({45: 12.0, 65: 30.0, 205: 7.0}),
    Pair({185: 44.0, 105: 20.0}),
    Pair({85: 3.0, 125: 9.0, 145: 27.5}),
    Pair({}),
]


@pytest.mark.parametrize("order", ["as_listed", "reversed"])
def test_t_edge_figures(tmp_path, order):
    """The greatest bump over the rising and over the falling T edges, each stage on its own."""
    pairs = PAIRS if order == "as_listed" else PAIRS[::-1]
    text = switch_pair(tmp_path, pairs)

    assert not spice_run.errors(text)
    for number, pair in enumerate(pairs, 1):
        rise, fall = pair.excursion(RISING), pair.excursion(FALLING)
        assert spice_run.figure(text, f"t_rise_s{number}_mv") == pytest.approx(rise, abs=1e-6)
        assert spice_run.figure(text, f"t_fall_s{number}_mv") == pytest.approx(fall, abs=1e-6)
        assert spice_run.figure(text, f"t_glitch_s{number}_mv") == pytest.approx(max(rise, fall), abs=1e-6)


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_t_edge_limits(tmp_path, inside):
    """A bump 0.1 % inside or outside 50 mV, on the last rising edge in odd stages and the last falling one in even."""
    bump = 50 * (0.999 if inside else 1.001)
    pairs = [Pair({185: bump, 45: 10.0}), Pair({205: bump, 65: 10.0})] * 2
    text = switch_pair(tmp_path, pairs)

    for number in range(1, 5):
        found = spice_run.figure(text, f"t_glitch_s{number}_mv")
        assert found == pytest.approx(bump, abs=1e-6)
        assert passes(f"switch_pair.t_glitch_s{number}_mv", found) == inside


def test_t_edges_cut_short(tmp_path):
    """A run that ends before the last settled level leaves no T-edge figure."""
    text = switch_pair(tmp_path, PAIRS, changes=[("tran 10p 225n", "tran 10p 215n")])

    assert "level_after" in spice_run.failed_measures(text)
    for number in range(1, 5):
        assert math.isnan(spice_run.figure(text, f"t_glitch_s{number}_mv"))
    assert spice_run.figure(text, "glitch_s1_mv") == pytest.approx(0, abs=1e-6)


# Element slice

@dataclasses.dataclass(frozen=True)
class Edges:
    """A stand-in slice: its bus 20 mV above OUTP or TBUS with bumps, and the cascode's source with dips, in mV."""

    bumps: dict = dataclasses.field(default_factory=dict)
    dips: dict = dataclasses.field(default_factory=dict)
    source: float = 1.55
    unit: bool = True

    def bus(self):
        return levels(1.32, 0.92, {edge: bump / 1e3 for edge, bump in self.bumps.items()})

    def mid(self):
        return levels(self.source, self.source, {edge: -dip / 1e3 for edge, dip in self.dips.items()})

    def cell(self):
        unit = [".subckt edges_unit VSS", f"Vmid mid VSS {pwl(self.mid())}", ".ends"] if self.unit else []
        return "\n".join(unit + [
            ".subckt element_slice VDD VSS VBP VBC D T OUTP OUTN TBUS",
            f"Vbus bus VSS {pwl(self.bus())}",
            *(["Xunit VSS edges_unit"] if self.unit else []),
            ".ends",
        ])

    def glitch(self):
        return max([self.bumps.get(edge, 0.0) for edge in RISING + FALLING])

    def least(self):
        """Least source-to-bus voltage over the T edges, in V."""
        bus, mid = self.bus(), self.mid()
        times = sorted({time for time, _ in bus} | {time for time, _ in mid})
        difference = [(time, np.interp(time, *zip(*mid)) - np.interp(time, *zip(*bus))) for time in times]
        return lowest(difference, RISING + FALLING)


def slice_edges(folder, element):
    return spice_run.run(folder, "slice_edges", element.cell(), models=True)


def vdsat(text):
    """The replica cascode's saturation voltage that the deck used, from its settled margin."""
    return 1.55 - 1.32 - spice_run.figure(text, "slice_margin_mv") / 1e3


SLICES = {
    "bump_rising_dip_falling": Edges(bumps={45: 15.0, 145: 6.0}, dips={105: 80.0, 65: 30.0}),
    "bump_falling_dip_rising": Edges(bumps={65: 15.0, 125: 6.0}, dips={85: 80.0, 205: 30.0}),
    "bump_and_dip_together": Edges(bumps={185: 25.0}, dips={185: 60.0, 45: 70.0}),
}


@pytest.mark.parametrize("element", SLICES.values(), ids=SLICES.keys())
def test_slice_edge_figures(tmp_path, element):
    """Greatest bus bump and least cascode margin over the T edges, whichever edge holds them."""
    text = slice_edges(tmp_path, element)

    assert not spice_run.errors(text)
    assert spice_run.figure(text, "slice_t_glitch_mv") == pytest.approx(element.glitch(), abs=1e-6)
    margin = (element.least() - vdsat(text)) * 1e3
    assert spice_run.figure(text, "slice_t_margin_mv") == pytest.approx(margin, abs=1e-6)


def test_slice_margin_against_the_replica(tmp_path):
    """The settled margin takes the replica cascode's vdsat, which for a 4/0.5 pfet at 1 uA lies between 50 and 150 mV."""
    text = slice_edges(tmp_path, Edges())

    # A measure keeps seven digits, and the settled margin is a plain vector.
    assert 0.05 < vdsat(text) < 0.15
    assert spice_run.figure(text, "slice_t_margin_mv") == pytest.approx(spice_run.figure(text, "slice_margin_mv"),
                                                                        abs=1e-3)


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_slice_edge_limits(tmp_path, inside):
    """A bump 0.1 % inside or outside 50 mV, and a dip that leaves the margin 0.05 mV above or below zero."""
    bump = 50 * (0.999 if inside else 1.001)
    (tmp_path / "probe").mkdir()
    probe = slice_edges(tmp_path / "probe", Edges())
    dip = (1.55 - 1.32 - vdsat(probe)) * 1e3 + (-0.05 if inside else 0.05)
    text = slice_edges(tmp_path, Edges(bumps={205: bump}, dips={125: dip}))

    glitch, margin = spice_run.figure(text, "slice_t_glitch_mv"), spice_run.figure(text, "slice_t_margin_mv")
    assert glitch == pytest.approx(bump, abs=1e-6)
    assert margin == pytest.approx(0.05 if inside else -0.05, abs=1e-4)
    assert passes("slice_edges.slice_t_glitch_mv", glitch) == inside
    assert passes("slice_edges.slice_t_margin_mv", margin) == inside


def test_slice_edges_cut_short(tmp_path):
    """A run that ends before the last settled level leaves no T-edge figure."""
    text = spice_run.run(tmp_path, "slice_edges", SLICES["bump_rising_dip_falling"].cell(), models=True,
                         changes=[("tran 10p 225n", "tran 10p 215n")])

    assert "level_after" in spice_run.failed_measures(text)
    assert math.isnan(spice_run.figure(text, "slice_t_glitch_mv"))
    assert math.isnan(spice_run.figure(text, "slice_t_margin_mv"))


def test_slice_without_unit(tmp_path):
    """A slice without the cascode's source node leaves no margin."""
    text = slice_edges(tmp_path, Edges(unit=False))

    assert void(text, "slice_edges.slice_t_margin_mv")


# The driver itself

PLANTED = ROOT / "tests/cases/switch_pair/test_switch_first.patch"


def driver_cells(folder, patch=None):
    """Netlists of the four switch pairs and the element slice from a copy of the library, patched or not."""
    copy = folder / "library"
    shutil.copytree(ROOT / "clinch", copy / "clinch", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)
    code = ("from clinch.cells.switch_pair import SwitchPair\n"
            "from clinch.cells.element_slice import ElementSlice\n"
            "print(''.join(SwitchPair(stage).circuit().spice() for stage in (1, 2, 3, 4)))\n"
            "print(ElementSlice().circuit().spice())\n")
    done = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True, check=True)
    pairs, element = done.stdout.split("* element_slice")
    return pairs, "* element_slice" + element


@pytest.mark.parametrize("planted", [False, True], ids=["repaired", "test_switch_first"])
def test_driver_on_t_edges(tmp_path, planted):
    """A test switch that lets go before an output gate has fallen fails the T-edge rows at tt; the driver holds them."""
    pairs, element = driver_cells(tmp_path, PLANTED if planted else None)
    (tmp_path / "pairs").mkdir()
    (tmp_path / "slice").mkdir()
    pair_text = spice_run.run(tmp_path / "pairs", "switch_pair", pairs, models=True)
    slice_text = spice_run.run(tmp_path / "slice", "slice_edges", element, models=True)

    assert not spice_run.errors(pair_text) and not spice_run.errors(slice_text)
    for number in range(1, 5):
        figure = f"switch_pair.t_glitch_s{number}_mv"
        assert passes(figure, spice_run.figure(pair_text, f"t_glitch_s{number}_mv")) != planted
        assert passes(f"switch_pair.glitch_s{number}_mv", spice_run.figure(pair_text, f"glitch_s{number}_mv"))
    assert passes("slice_edges.slice_t_glitch_mv", spice_run.figure(slice_text, "slice_t_glitch_mv")) != planted
    assert not math.isnan(spice_run.figure(slice_text, "slice_t_margin_mv"))
