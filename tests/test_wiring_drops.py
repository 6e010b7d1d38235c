"""The wiring-drop bench's reading of an extracted netlist and an operating point."""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "wiring_drops"
SPEC = importlib.util.spec_from_file_location("wiring_drops", Path(__file__).parents[1] / "benches" / "wiring_drops.py")
drops = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drops)


@pytest.fixture
def netlist():
    return drops.read_netlist(CASES / "dac_array.spice")


# An ascii raw file of one operating point as ngspice writes it, cut to three variables.
RAW = """Title: Wiring drops of dac_array, every element on OUTP
Date: Wed Dec 23 01:12:00  2026
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xdut.bus1_0__a_4022_n9415t56)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t1.800000000000000e+00
\t1.346490000000000e+00
\t-1.070000000000000e-03
"""


@pytest.fixture
def voltages():
    lines = (CASES / "voltages.csv").read_text().splitlines()[1:]
    return {node: float(volts) for node, volts in (line.split(",") for line in lines)}


@pytest.fixture
def raw(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    return path


def test_raw_file_read(raw):
    assert drops.read_raw(raw) == {"vdd": 1.8, "bus1_0__a_4022_n9415t56": 1.34649}


def test_units_told_apart(netlist):
    owners = [owner for owner, *_ in drops.units(netlist[1])]
    assert owners.count("array") == 32
    assert owners.count("master") == 1
    assert owners.count("dummy") == 1


def test_figures_of_the_small_case(netlist, voltages):
    # Every array unit sits 0.1 mV below the pin but s1_3 at 0.5 mV, so the
    # mean is 3.6 / 32 mV. The master sits 0.3 mV below. s1_5's cascode
    # drain is 4 mV above its switch, every other one 3 mV. Stage 1's
    # switches are 2 mV above the pin, the others 1 mV.
    found = drops.figures(netlist[1], voltages)
    assert found["vdd_drop_array_mv"] == pytest.approx(3.6 / 32)
    assert found["vdd_drop_array_max_mv"] == pytest.approx(0.5)
    assert found["vdd_drop_master_mv"] == pytest.approx(0.3)
    assert found["master_below_array_mv"] == pytest.approx(0.3 - 3.6 / 32)
    assert found["bus_drop_s1_mv"] == pytest.approx(4)
    assert [found[f"bus_drop_s{stage}_mv"] for stage in (2, 3, 4)] == pytest.approx([3, 3, 3])
    assert found["strap_drop_s1_mv"] == pytest.approx(2)
    assert found["strap_drop_s4_mv"] == pytest.approx(1)
    assert found["stack_s1_v"] == pytest.approx(1.7999 - 1.306)
    assert found["stack_s2_v"] == pytest.approx(1.7999 - 1.305)
    # Every middle node sits at 1.47 V but s2_3's at 1.40 V.
    assert found["cascode_s1_v"] == pytest.approx(1.47 - 1.306)
    assert found["cascode_s2_v"] == pytest.approx(1.40 - 1.305)


@pytest.mark.parametrize("element", ["1_0", "1_7"])
def test_largest_bus_drop_found_at_either_end(netlist, voltages, element):
    voltages = dict(voltages, **{"bus1_5__d": 1.305, f"bus{element}__d": 1.3075})
    assert drops.figures(netlist[1], voltages)["bus_drop_s1_mv"] == pytest.approx(5.5)


@pytest.mark.parametrize("element", ["1_0", "4_7"])
def test_least_stack_found_at_either_end(netlist, voltages, element):
    voltages = dict(voltages, **{f"vdd__p{element}": 1.79})
    stage = element[0]
    assert drops.figures(netlist[1], voltages)[f"stack_s{stage}_v"] == pytest.approx(1.79 - 1.305)


def test_missing_node_fails(netlist, voltages):
    del voltages["bus2_3__s"]
    with pytest.raises(ValueError, match="bus2_3__s"):
        drops.figures(netlist[1], voltages)


def test_missing_switch_fails(netlist, voltages):
    pfets = [device for device in netlist[1] if device[0] != "outp__p3_2"]
    with pytest.raises(ValueError, match="s3_2"):
        drops.figures(pfets, voltages)


def test_unknown_cascode_drain_fails(netlist):
    pfets = [("tbus__x", *device[1:]) if device[0] == "bus2_2__d" else device for device in netlist[1]]
    with pytest.raises(ValueError, match="tbus"):
        drops.units(pfets)


def test_netlist_without_the_array_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\nR0 A B 1\n.ends\n")
    with pytest.raises(ValueError, match="no dac_array"):
        drops.read_netlist(path)


def test_device_without_size_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt dac_array VDD\nX0 a b c VDD sky130_fd_pr__pfet_01v8 w=9\n.ends\n")
    with pytest.raises(ValueError, match="no W and L"):
        drops.read_netlist(path)


@pytest.mark.parametrize("cut", ["values", "header"])
def test_garbled_raw_fails(raw, cut):
    text = RAW.rsplit("\n", 2)[0] + "\n" if cut == "values" else RAW.replace("Variables:\n", "")
    raw.write_text(text)
    with pytest.raises(ValueError):
        drops.read_raw(raw)


def test_deck_holds_every_pin(netlist):
    text = drops.deck("header.spice", "netlist.spice", netlist[0], "1.8", "out.raw")
    assert ".include header.spice" in text and ".include netlist.spice" in text
    assert "Vd4_7 d4_7 0 1.8" in text and "Vt1_0 t1_0 0 0" in text
    assert f"Voutp outp 0 {drops.OUTP}" in text
    assert "write out.raw" in text


def test_netlist_reads_the_nfets(netlist):
    assert [device[2] for device in netlist[2]] == ["vss__m1", "vss__m2", "vss__l"]


def test_mirror_ground_of_the_small_case(netlist, voltages):
    # The two mirror units sit 0.4 and 0.6 mV above the pin; the logic nfet
    # at 2 mV is no unit of the mirror.
    found = drops.ground(netlist[2], netlist[3], voltages)
    assert found["mirror_ground_mv"] == pytest.approx(0.6)
    assert found["mirror_ground_mean_mv"] == pytest.approx(0.5)
    # Each source reaches the rail through its contact; the rail stands at
    # 0.1 mV under the first unit and 0.2 mV under the second.
    assert found["mirror_rail_mv"] == pytest.approx(0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_mirror_ground_largest_in_either_order(netlist, voltages, order):
    assert drops.ground(netlist[2][::order], netlist[3], voltages)["mirror_ground_mv"] == pytest.approx(0.6)


def test_mirror_ground_against_the_pin(netlist, voltages):
    voltages = dict(voltages, vss=0.0001)
    assert drops.ground(netlist[2], netlist[3], voltages)["mirror_ground_mv"] == pytest.approx(0.5)


def test_mirror_ground_fails_without_mirror_or_pin(netlist, voltages):
    with pytest.raises(ValueError, match="no source of the bias mirror"):
        drops.ground(netlist[2][2:], netlist[3], voltages)
    del voltages["vss"]
    with pytest.raises(ValueError, match="node vss"):
        drops.ground(netlist[2], netlist[3], voltages)


def test_schematic_gives_each_element_its_cascodes():
    cascodes = drops.schematic_cascodes(drops.VIEW.read_text())
    assert [len(cascodes[f"s{stage}_0"]) for stage in (1, 2, 3, 4)] == [64, 16, 4, 1]
    assert all(name.startswith("@m.xdut.xunits.xunit_c") and name.endswith(".xcascode.msky130_fd_pr__pfet_01v8[vdsat]")
               for names in cascodes.values() for name in names)


def test_schematic_short_of_an_element_fails():
    text = drops.VIEW.read_text()
    line = next(line for line in text.splitlines() if line.endswith(" s4_7 unit_source"))
    with pytest.raises(ValueError, match="every element"):
        drops.schematic_cascodes(text.replace(line, ""))


def small_cascodes():
    return {f"s{stage}_{index}": [f"c{stage}_{index}"] for stage in (1, 2, 3, 4) for index in range(8)}


@pytest.mark.parametrize("order", [1, -1])
def test_margin_takes_the_largest_vdsat_in_either_order(order):
    cascodes = small_cascodes()
    saturation = {name: 0.08 for names in cascodes.values() for name in names}
    saturation["c1_0" if order == 1 else "c1_7"] = 0.09
    result = {f"cascode_s{stage}_v": 0.15 for stage in (1, 2, 3, 4)}
    found = drops.margins(cascodes, saturation, result)
    assert found["vdsat_s1_v"] == pytest.approx(0.09)
    assert found["cascode_margin_s1_mv"] == pytest.approx(60)
    assert found["cascode_margin_s2_mv"] == pytest.approx(70)


def test_margin_reads_a_negative_vdsat_by_size():
    cascodes = small_cascodes()
    saturation = {name: -0.08 for names in cascodes.values() for name in names}
    result = {f"cascode_s{stage}_v": 0.13 for stage in (1, 2, 3, 4)}
    assert drops.margins(cascodes, saturation, result)["cascode_margin_s4_mv"] == pytest.approx(50)


def test_margin_without_a_vdsat_fails():
    cascodes = small_cascodes()
    saturation = {name: 0.08 for names in cascodes.values() for name in names if name != "c3_2"}
    with pytest.raises(ValueError, match="c3_2"):
        drops.margins(cascodes, saturation, {f"cascode_s{stage}_v": 0.15 for stage in (1, 2, 3, 4)})


def test_mirror_rail_without_a_neighbour_voltage_fails(netlist, voltages):
    del voltages["vss__r2"]
    with pytest.raises(ValueError, match="vss__r2"):
        drops.ground(netlist[2], netlist[3], voltages)
