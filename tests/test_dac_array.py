"""The element array block: its netlist, its switch row and its bench."""

import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from clinch import route
from clinch.blocks.dac_array import (ARRAY_CURRENT, BIAS_CURRENT, COLUMNS, GROUND_GAP, GROUND_STRAP, ROWS, SWITCH_LEFT,
                                   SWITCH_PITCH, DacArray, port_names)
from clinch.cells import Book, write
from clinch.placement import STAGE_UNITS, elements, row_ordered, stage_of
from clinch.tech import LAYER

BENCH = Path(__file__).parent.parent / "benches" / "array_currents.sp"


@pytest.fixture(scope="module")
def block():
    return DacArray()


@pytest.fixture(scope="module")
def written(block, tmp_path_factory):
    folder = tmp_path_factory.mktemp("dac_array")
    write(block, folder)
    layout = kdb.Layout()
    layout.read(str(folder / "gds" / "dac_array.gds"))
    return layout


def drains(circuit):
    """Units of the array's netlist by the net of their drain."""
    array = next(instance.circuit for instance in circuit.instances if instance.name == "units")
    found = Counter()
    for instance in array.instances:
        if instance.circuit.name == "unit_source":
            found[instance.nets["DRAIN"]] += 1
        else:
            found["dummy"] += 1
    return found


def test_units_by_element(block):
    found = drains(block.circuit())
    for element in elements():
        assert found[element] == STAGE_UNITS[stage_of(element)], element
    assert found["REF"] == 1


def test_dummies_fill_the_grid(block):
    found = drains(block.circuit())
    assert sum(found.values()) == (COLUMNS + 4) * (ROWS + 4)
    assert found["dummy"] == (COLUMNS + 4) * (ROWS + 4) - 681


def test_one_switch_pair_an_element(block):
    pairs = {instance.name: instance for instance in block.circuit().instances if instance.name.startswith("switch")}
    assert len(pairs) == 32
    for element in elements():
        pair = pairs[f"switch{element[1:]}"]
        assert pair.circuit.name == f"switch_pair_s{stage_of(element)}"
        assert pair.nets["BUS"] == f"bus{element[1:]}"
        assert pair.nets["D"] == f"D{element[1:]}" and pair.nets["T"] == f"T{element[1:]}"


def test_array_buses_reach_the_switch_pairs(block):
    circuit = block.circuit()
    array = next(instance for instance in circuit.instances if instance.name == "units")
    for element in elements():
        assert array.nets[element] == f"bus{element[1:]}"


def test_ports(block):
    assert block.ports == port_names()
    assert len(block.ports) == 8 + 64
    assert len(set(block.ports)) == len(block.ports)


def test_no_spine_near_a_drop(block):
    array = Book().get(block.array)
    drops = block.drops().values()
    for xs in array.spines.values():
        for x in xs:
            assert min(abs(x - drop) for drop in drops) >= route.DROP_CLEARANCE


def test_switch_pairs_aligned_at_the_top(written):
    top = written.top_cell()
    tops = [instance.bbox().top for instance in top.each_inst() if instance.cell.name.startswith("switch_pair")]
    assert len(tops) == 32
    assert len(set(tops)) == 1


def test_row_ordered_copy_has_the_same_units():
    ordered = DacArray("dac_array_rows", row_ordered(COLUMNS, ROWS))
    assert drains(ordered.circuit()) == drains(DacArray().circuit())


def test_bench_instance_follows_the_ports():
    text = BENCH.read_text()
    card = re.search(r"(?ms)^Xdut (.*?)^\+ dac_array", text)[1]
    nets = card.replace("\n+", " ").split()
    assert len(nets) == len(port_names())
    assert nets[:8] == ["vdd", "vss", "iref", "pd", "outp", "outn", "tbus", "ref"]
    assert nets[8:40] == [f"d{element[1:]}" for element in elements()]
    assert nets[40:] == [f"t{element[1:]}" for element in elements()]


def test_bench_reads_each_element_once():
    """Point p steers element 2p to TBUS and 2p + 1 to OUTN, and restores the pair before."""
    text = BENCH.read_text()
    order = elements()
    for point in range(16):
        test, out = order[2 * point][1:], order[2 * point + 1][1:]
        block = re.search(rf"(?ms)^\* point {point}\n(.*?)^print ", text)
        assert block, point
        steps = block[1].splitlines()
        restore = [] if point == 0 else [f"alter vt{order[2 * point - 2][1:]} dc = 0",
                                         f"alter vd{order[2 * point - 1][1:]} dc = high"]
        assert steps[:len(restore) + 3] == restore + [f"alter vt{test} dc = high", f"alter vd{out} dc = 0", "op"]
        assert f"let s{test}_ua = i(vtbus) * 1e6" in steps
        assert f"let s{out}_ua = i(voutn) * 1e6" in steps
    assert len(re.findall(r"^op$", text, re.M)) == 16
    assert "B" not in {line[0] for line in text.splitlines() if line}


def test_bench_sets_every_bus():
    text = BENCH.read_text()
    guesses = " ".join(line for line in text.splitlines() if line.startswith(".nodeset"))
    for element in elements():
        assert re.search(rf"v\(xdut\.bus{element[1:]}\)=\d", guesses), element


def labels(layout, layer):
    """Label texts of the top cell on one metal, with their places."""
    shapes = layout.top_cell().shapes(layout.layer(*LAYER[layer + "_label"]))
    return {shape.text.string: shape.text.trans.disp for shape in shapes.each() if shape.is_text()}


def test_output_pins_at_the_stage_1_end(written):
    found = labels(written, "met3")
    first_pair = SWITCH_LEFT + SWITCH_PITCH
    for port in ("OUTP", "OUTN", "TBUS"):
        assert found[port].x < first_pair, port


def test_supply_pin_between_the_trunks(block, written):
    book = Book()
    array_trunk = book.get(block.array).supply.center().x
    bias_trunk = book.get(block.bias).terminals["VDD"].center().x
    pin = labels(written, "met5")["VDD"]
    share = BIAS_CURRENT / (ARRAY_CURRENT + BIAS_CURRENT)
    top = written.top_cell()
    bias_x = next(instance.trans.disp.x for instance in top.each_inst() if instance.cell.name == "bias")
    expected = array_trunk + share * (bias_x + bias_trunk - array_trunk)
    assert abs(pin.x - expected) <= 10
    assert array_trunk < pin.x < bias_x + bias_trunk


def test_ground_pin_beside_the_bias_cell(written):
    """The VSS pin sits on the bias cell's own strap at the right edge, below the bias cell."""
    top = written.top_cell()
    bias = next(instance for instance in top.each_inst() if instance.cell.name == "bias")
    bias_box = bias.bbox()
    pin = labels(written, "met1")["VSS"]
    assert bias_box.center().x < pin.x < top.bbox().right
    assert top.bbox().right - pin.x < GROUND_STRAP
    assert bias_box.bottom - GROUND_GAP - GROUND_STRAP < pin.y < bias_box.bottom
