"""The matching bench: ammeters on the switches, the raw file, and the figures of its three benches."""

import ast
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from spice_run import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import matching  # noqa: E402
import memory_slots  # noqa: E402

# Rows of our configuration and of the locked limits that it includes.
ROWS = {row["figure"]: row for name in ("dac.toml", "dac.limits.toml")
        for row in tomllib.loads((ROOT / "signoff" / name).read_text())["spec"] if "samples" not in row}


def passes(figure, value):
    row = ROWS[figure]
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


STAGES = (1, 2, 3, 4)
PORTS = "VDD VSS IREF PD OUTP OUTN TBUS REF D1_0 T1_0"


def netlist(skip=None, continued=False):
    """A dac_array of three switches on every element bus, a unit on each, and a driver pfet.

    skip leaves out one element's OUTN switch. continued puts one switch's
    sizes on a continuation line.
    """
    lines = [f".subckt dac_array {PORTS}"]
    number = 0
    for stage in STAGES:
        for index in range(8):
            bus = f"bus{stage}_{index}__a_{stage}_{index}"
            lines.append(f"X{number} {bus} vbc__a_1 mid_{number} VDD__l sky130_fd_pr__pfet_01v8 w=4 l=0.5")
            for output in ("OUTP__a_1", "OUTN__a_2", "TBUS"):
                number += 1
                if skip == (stage, index) and output == "OUTN__a_2":
                    continue
                sizes = "\n+ w=10 l=0.15" if continued and number == 2 else " w=10 l=0.15"
                lines.append(f"X{number} {output} gp_{number} {bus} VDD__l sky130_fd_pr__pfet_01v8{sizes}")
            number += 1
    lines.append("X999 gp_1 D1_0 VDD__l VDD__l sky130_fd_pr__pfet_01v8 w=0.42 l=0.35")
    lines.append(".ends dac_array")
    return "\n".join(lines) + "\n"


def test_ammeters_on_every_switch():
    text, ports, names = matching.with_ammeters(netlist(continued=True))

    assert ports == PORTS.split()
    assert len(names) == 32 and all(len(sources) == 3 for sources in names.values())
    sources = [line for line in text.splitlines() if line.startswith("Vammeter")]
    assert len(sources) == 96
    assert sources[0] == "Vammeter0 bus1_0__a_1_0 ammeter0 0"
    assert "X1 OUTP__a_1 gp_1 ammeter0 VDD__l sky130_fd_pr__pfet_01v8 w=10 l=0.15" in text
    assert "X0 bus1_0__a_1_0 vbc__a_1 mid_0 VDD__l" in text
    assert text.index("Vammeter95") < text.index(".ends dac_array")


def test_ammeters_name_their_element():
    _, _, names = matching.with_ammeters(netlist())

    assert names[(1, 0)] == ["vammeter0", "vammeter1", "vammeter2"]
    assert names[(4, 7)] == ["vammeter93", "vammeter94", "vammeter95"]


def test_a_missing_switch_fails():
    with pytest.raises(ValueError, match="s3_5"):
        matching.with_ammeters(netlist(skip=(3, 5)))


@pytest.mark.parametrize("garbled", ["l=0.1x5", "w=10"], ids=["length", "no_length"])
def test_a_garbled_switch_fails(garbled):
    with pytest.raises(ValueError, match="no L"):
        matching.with_ammeters(netlist().replace("w=10 l=0.15", garbled, 1))


def test_no_array_fails():
    with pytest.raises(ValueError, match="no dac_array"):
        matching.with_ammeters(netlist().replace("dac_array", "dac_array_rows"))


def pair_netlist(switches=False):
    """A schematic dac_array of one switch pair instance on every element bus, with one switch device if asked."""
    buses = " ".join(f"bus{stage}_{index}" for stage in STAGES for index in range(8))
    lines = [f".subckt dac_array {PORTS}", f"Xunits VDD vbp vbc REF {buses} dac_array_units"]
    lines += [f"Xswitch{stage}_{index} VDD VSS bus{stage}_{index} D{stage}_{index} T{stage}_{index} OUTP OUTN TBUS "
              f"switch_pair_s{stage}" for stage in STAGES for index in range(8)]
    if switches:
        lines.append("X1 OUTP gp_1 bus1_0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15")
    lines.append(".ends dac_array")
    return "\n".join(lines) + "\n"


def test_ammeters_on_every_switch_pair():
    text, _, names = matching.with_ammeters(pair_netlist())

    assert all(names[(stage, index)] == [f"vammeter{(stage - 1) * 8 + index}"] for stage in STAGES for index in range(8))
    assert "Xswitch2_5 VDD VSS ammeter13 D2_5 T2_5 OUTP OUTN TBUS switch_pair_s2" in text
    assert "Vammeter13 bus2_5 ammeter13 0" in text
    assert "Xunits VDD vbp vbc REF bus1_0 bus1_1" in text


def test_switch_pairs_and_switch_devices_together_fail():
    with pytest.raises(ValueError, match="both switch pairs and switch devices"):
        matching.with_ammeters(pair_netlist(switches=True))


def test_a_missing_switch_pair_fails():
    with pytest.raises(ValueError, match="not 1 switches"):
        matching.with_ammeters(pair_netlist().replace("Xswitch4_6", "* Xswitch4_6"))


def raw(currents, values=None, kind="current"):
    variables = ["\t0\tv(outp)\tvoltage"] + [f"\t{number}\t{name}\t{kind}" for number, name in enumerate(currents, 1)]
    values = values or ["0.9"] + [repr(value) for value in currents.values()]
    return "\n".join(["Title: test", f"No. Variables: {len(variables)}", "No. Points: 1", "Variables:", *variables,
                      "Values:", " 0\t" + values[0], *[f"\t{value}" for value in values[1:]]]) + "\n"


def test_raw_currents(tmp_path):
    path = tmp_path / "matching.raw"
    path.write_text(raw({"i(v.xdut.vammeter3)": 2.5e-7, "voutp#branch": 6e-4}))

    assert matching.read_currents(path) == {"vammeter3": 2.5e-7, "voutp": 6e-4}


def test_a_short_raw_file_fails(tmp_path):
    path = tmp_path / "matching.raw"
    path.write_text(raw({"i(voutp)": 6e-4, "i(voutn)": 0.0}, values=["0.9", "6e-4"]))

    with pytest.raises(ValueError, match="values for 3 variables"):
        matching.read_currents(path)


def test_a_text_file_fails(tmp_path):
    path = tmp_path / "matching.raw"
    path.write_text("ngspice stopped\n")

    with pytest.raises(ValueError, match="not an ascii raw file"):
        matching.read_currents(path)


def test_bus_voltages(tmp_path):
    nodes = {f"v(xdut.bus{stage}_{index})": 0.9 + stage / 100 + index / 1000 for stage in STAGES for index in range(8)}
    path = tmp_path / "matching.raw"
    path.write_text(raw(nodes, kind="voltage"))

    assert matching.bus_voltages(path) == pytest.approx({stage: 0.9035 + stage / 100 for stage in STAGES}, rel=1e-12)


def test_a_missing_bus_voltage_fails(tmp_path):
    nodes = {f"v(xdut.bus{stage}_{index})": 1.0 for stage in STAGES for index in range(8) if (stage, index) != (3, 2)}
    path = tmp_path / "matching.raw"
    path.write_text(raw(nodes, kind="voltage"))

    with pytest.raises(ValueError, match="bus3_2"):
        matching.bus_voltages(path)


def array(errors=None, unit=1e-6):
    """Source currents of an array with the given relative error of some elements, every element on OUTP."""
    errors = errors or {}
    _, _, names = matching.with_ammeters(netlist())
    currents, total = {}, 0.0
    for (stage, index), sources in names.items():
        current = matching.UNITS[stage] * unit * (1 + errors.get((stage, index), 0.0))
        currents.update({sources[0]: current, sources[1]: 1e-15, sources[2]: -1e-15})
        total += current
    currents.update({"voutp": total, "voutn": 0.0, "vtbus": 0.0})
    return currents, names


def test_element_currents_sum_their_switches():
    currents, names = array({(2, 3): 0.01})
    elements, full_scale = matching.element_currents(currents, names)

    assert elements[(2, 3)] == pytest.approx(16.16e-6, rel=1e-12)
    assert full_scale == pytest.approx(680.16e-6, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1], ids=["outputs_high", "outputs_low"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_balance_of_elements_and_outputs(sign, inside):
    currents, names = array()
    currents["voutp"] *= 1 + sign * matching.BALANCE * (0.9 if inside else 1.1)

    if inside:
        matching.element_currents(currents, names)
    else:
        with pytest.raises(ValueError, match="the elements carry"):
            matching.element_currents(currents, names)


def test_a_missing_ammeter_current_fails():
    currents, names = array()
    del currents["vammeter40"]

    with pytest.raises(ValueError, match="vammeter40"):
        matching.element_currents(currents, names)


def figures(kind, errors=None):
    currents, names = array(errors)
    return matching.figures(kind, *matching.element_currents(currents, names))


def test_mismatch_figures():
    found = figures("mismatch", {(1, 2): 0.002, (2, 0): -0.004})
    unit = (680 + 64 * 0.002 - 16 * 0.004) * 1e-6 / 680

    assert found["s1_e2_ua"] == pytest.approx(64.128e-6 / unit, rel=1e-9)
    assert found["s1_e0_ua"] == pytest.approx(64e-6 / unit, rel=1e-9)
    assert found["s1_e2_abs_ua"] == pytest.approx(64.128, rel=1e-9)
    assert found["ratio_12"] == pytest.approx((8 * 64 + 0.128) / (8 * 16 - 0.064), rel=1e-9)
    assert found["ratio_23"] == pytest.approx((8 * 16 - 0.064) / 32, rel=1e-9)
    assert found["ratio_34"] == pytest.approx(4, rel=1e-9)
    assert found["fs_ua"] == pytest.approx(680.064, rel=1e-9)


def test_mismatch_figures_of_every_stage():
    found = figures("mismatch", {(4, 6): 0.03})

    assert len([name for name in found if re.fullmatch(r"s\d_e\d_ua", name)]) == 32
    assert found["s4_e6_ua"] == pytest.approx(1.03 * 680 / 680.03, rel=1e-9)
    assert found["s3_e1_ua"] == pytest.approx(4 * 680 / 680.03, rel=1e-9)


@pytest.mark.parametrize("errors, worst", [
    ({(1, 1): 0.003, (1, 6): -0.002}, 1),
    ({(1, 1): 0.002, (1, 6): -0.003}, 6),
], ids=["high_worse", "low_worse"])
def test_deviation_picks_the_worst_element(errors, worst):
    found = figures("weights", errors)
    mean = 64 * (1 + sum(errors.values()) / 8)
    expected = abs(64 * (1 + errors[(1, worst)]) / mean - 1) * 100

    assert found["s1_dev_pct"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_deviation_limit(inside):
    # One element high by e and the rest equal: it stands 7e/8 / (1 + e/8) above the mean.
    target = 0.0025 * (0.999 if inside else 1.001)
    error = target / (7 / 8 - target / 8)
    found = figures("weights", {(1, 4): error})

    assert found["s1_dev_pct"] == pytest.approx(target * 100, rel=1e-9)
    assert passes("weights.s1_dev_pct", found["s1_dev_pct"]) == inside


@pytest.mark.parametrize("bound", [3.96, 4.04])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_ratio_limits(bound, inside):
    # Stage 1 scaled alone moves ratio_12 and nothing else.
    step = 1e-4 if (bound > 4) != inside else -1e-4
    scale = bound / 4 * (1 + step) - 1
    found = figures("weights", {(1, index): scale for index in range(8)})

    assert found["ratio_12"] == pytest.approx(bound * (1 + step), rel=1e-9)
    assert passes("weights.ratio_12", found["ratio_12"]) == inside
    assert passes("weights.ratio_23", found["ratio_23"])


def test_unknown_bench_fails():
    with pytest.raises(ValueError, match="no bench"):
        figures("weight")
    with pytest.raises(ValueError, match="no bench"):
        matching.main("weight")


def test_slots_are_taken_one_each(tmp_path, monkeypatch):
    monkeypatch.setattr(memory_slots, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(memory_slots, "slot_count", lambda: 2)
    first, second = memory_slots.take_slot(), memory_slots.take_slot()

    assert {Path(first.name).name, Path(second.name).name} == {"slot0", "slot1"}
    first.close()
    assert Path(memory_slots.take_slot().name).name == "slot0"


def test_slot_count_from_memory():
    assert memory_slots.slot_count() >= 1


# Hand checks of the tt Monte Carlo of the extracted array against the unit sizing study

SIGMA_UNIT_TT = 0.00566  # sigma_u of the 9/12 um unit at tt, doc/unit_sizing.md (tt_w9_l12)
CASE = ROOT / "tests/cases/matching/mismatch_tt.txt"


def samples():
    found = {}
    for line in CASE.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, value = (word.strip() for word in line.split("="))
        found.setdefault(name, []).append(float(value))
    if any(len(values) != 30 for values in found.values()):
        raise ValueError(f"{CASE} does not hold 30 samples of every figure")
    return found


def relative_sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean


def test_stage_one_sigma_against_the_unit():
    """A 64-unit element spreads by sigma_u / 8, less about 5 % for its own share of the full scale it is referred to."""
    found = samples()
    sigma = sum(relative_sigma(found[f"s1_e{index}_ua"]) for index in range(8)) / 8
    expected = SIGMA_UNIT_TT / 8 * math.sqrt(1 - 64 / 680)

    assert sigma == pytest.approx(expected, rel=0.3)


@pytest.mark.parametrize("ratio, units", [("ratio_12", (512, 128)), ("ratio_23", (128, 32)), ("ratio_34", (32, 8))])
def test_ratio_spread_against_the_unit(ratio, units):
    """A ratio of two stages of n and m units spreads by sigma_u sqrt(1/n + 1/m): 0.10, 0.20 and 0.40 sigma_u."""
    expected = SIGMA_UNIT_TT * math.sqrt(1 / units[0] + 1 / units[1])

    assert relative_sigma(samples()[ratio]) == pytest.approx(expected, rel=0.3)


# Hand checks of the weights at tt: the schematic run here, the extracted array from a sign-off run

EXTRACTED = ROOT / "tests/cases/matching/extracted_tt.txt"
MASTER_UNITS = 400
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def printed(text):
    """Figures of lines 'name = number', failing on any other line but comments."""
    found = {}
    for line in text.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ValueError(f"unparsed line '{line}'")
        found[name.strip()] = float(value)
    return found


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The weights bench on views/dac_array.spice at tt, with OUTP, OUTN, TBUS and REF at 0.9 and at 1.0 V."""
    found = {}
    for outputs in (0.9, 1.0):
        folder = tmp_path_factory.mktemp(f"weights_{outputs}")
        header = folder / "header.spice"
        header.write_text(f".lib {LIBRARY} tt\n.option klu\n.temp 27\n.param vdd=1.8\n")
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_VDD="1.8",
                           SIGNOFF_NETLIST=str(ROOT / "views/dac_array.spice"), SIGNOFF_OUTPUTS=str(outputs))
        done = subprocess.run([sys.executable, "benches/matching.py", "weights"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        found[outputs] = printed(done.stdout)
    return found


def test_printed_figures_fail_on_a_garbled_line():
    with pytest.raises(ValueError, match="unparsed"):
        printed("ratio_12 = 3.99\nratio_23: 3.99\n")


@pytest.mark.parametrize("ratio", ["ratio_12", "ratio_23", "ratio_34"])
def test_extracted_ratio_against_the_schematic(schematic, ratio):
    """The wiring moves no ratio by more than 0.01 %."""
    assert printed(EXTRACTED.read_text())[ratio] == pytest.approx(schematic[0.9][ratio], rel=1e-4)


@pytest.mark.parametrize("upper", [1, 2, 3])
def test_schematic_ratio_against_the_bus_voltages(schematic, upper):
    """A ratio falls below 4 by the units' relative output conductance times the rise of the upper stage's bus.

    The conductance comes from the stage-1 element's current and bus at the two output voltages.
    """
    low, high = schematic[0.9], schematic[1.0]
    conductance = -(high["s1_e0_abs_ua"] / low["s1_e0_abs_ua"] - 1) / (high["bus1_v"] - low["bus1_v"])
    expected = 4 * (1 - conductance * (low[f"bus{upper}_v"] - low[f"bus{upper + 1}_v"]))

    assert 4 - low[f"ratio_{upper}{upper + 1}"] == pytest.approx(4 - expected, rel=0.3)


def test_element_against_the_master(schematic):
    """A stage-1 element carries 64 units' share of the master's current, less the wiring's few tenths of a percent."""
    extracted = printed(EXTRACTED.read_text())
    share = 64 * extracted["on_master_ua"] / MASTER_UNITS

    assert schematic[0.9]["s1_e0_abs_ua"] == pytest.approx(share, rel=0.002)
    assert extracted["s1_e0_abs_ua"] == pytest.approx(share, rel=0.02)


# A stage-1 unit swapped with a stage-2 unit in the placement

SWAP = ROOT / "tests/cases/matching/unit_swap.patch"
SWAPPED = ROOT / "tests/cases/matching/unit_swap_tt.txt"


def test_unit_swap_patch_trades_two_units(tmp_path):
    """The planted placement differs from the drawn one in one unit of s1_0 and one of s2_0, which trade places."""
    copy = tmp_path / "library"
    shutil.copytree(ROOT / "clinch", copy / "clinch", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(SWAP)], cwd=copy, check=True)
    code = ("from clinch.placement import common_centroid\n"
            "from clinch.blocks.dac_array import COLUMNS, ROWS\n"
            "print(sorted(common_centroid(COLUMNS, ROWS).units.items()))\n")
    units = [dict(ast.literal_eval(subprocess.run([sys.executable, "-c", code], cwd=folder, capture_output=True, text=True,
                                      check=True).stdout)) for folder in (ROOT, copy)]

    changed = {position: (units[0][position], units[1][position]) for position in units[0]
               if units[0][position] != units[1][position]}
    assert sorted(changed.values()) == [("s1_0", "s2_0"), ("s2_0", "s1_0")]


def swap_runs():
    runs, current = {}, None
    for line in SWAPPED.read_text().splitlines():
        if line in ("# drawn", "# swapped"):
            current = runs.setdefault(line[2:], [])
        elif current is not None:
            current.append(line)
    if set(runs) != {"drawn", "swapped"}:
        raise ValueError(f"{SWAPPED} holds no drawn and swapped runs")
    return {name: printed("\n".join(lines)) for name, lines in runs.items()}


def test_swap_runs_without_a_run_fail(tmp_path, monkeypatch):
    case = tmp_path / "unit_swap_tt.txt"
    case.write_text("# drawn\nratio_12 = 3.999972\n")
    monkeypatch.setattr(sys.modules[__name__], "SWAPPED", case)

    with pytest.raises(ValueError, match="no drawn and swapped runs"):
        swap_runs()


def test_unit_swap_moves_the_figures_past_their_resolution():
    """The swap moves ratio_12 and s1_e0 by more than ten steps of their seven printed digits, yet far inside the rows."""
    runs = swap_runs()
    drawn, swapped = runs["drawn"], runs["swapped"]

    assert abs(swapped["ratio_12"] - drawn["ratio_12"]) > 10 * 1e-6
    assert abs(swapped["s1_e0_ua"] - drawn["s1_e0_ua"]) > 10 * 1e-5
    assert swapped["s2_e0_ua"] - drawn["s2_e0_ua"] == pytest.approx(drawn["s1_e0_ua"] - swapped["s1_e0_ua"], rel=0.2)
    assert passes("weights.ratio_12", swapped["ratio_12"]) and passes("weights.s1_dev_pct", swapped["s1_dev_pct"])
