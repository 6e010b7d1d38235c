import klayout.db as kdb
import pytest

from clinch import tech
from clinch.cells import write
from clinch.cells.poly_resistor import PolyResistor


def cards(cell):
    """Resistor cards of the cell's own subcircuit, split into words."""
    return [line.split() for line in cell.circuit().spice().splitlines() if line.startswith("X")]


def bodies(cell, folder):
    """Resistor marker boxes of the written GDS, one per body."""
    write(cell, folder)
    layout = kdb.Layout()
    layout.read(str(folder / "gds" / f"{cell.name}.gds"))
    top = layout.top_cell()
    marker = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYER["polyres"]))).merged()
    return [polygon.bbox() for polygon in marker.each()]


@pytest.mark.parametrize("segments", [1, 2, 5])
def test_one_card_and_one_body_per_segment(tmp_path, segments):
    cell = PolyResistor("resistor", segments, 5000)
    assert len(cards(cell)) == segments
    assert len(bodies(cell, tmp_path)) == segments


@pytest.mark.parametrize("segments", [1, 4])
def test_cards_chain_a_to_b(segments):
    found = cards(PolyResistor("resistor", segments, 5000))
    chain = [card[1:3] for card in found]
    assert chain[0][0] == "A" and chain[-1][1] == "B"
    assert all(this[1] == after[0] for this, after in zip(chain, chain[1:]))
    assert {tuple(card[3:5]) for card in found} == {("VSS", "sky130_fd_pr__res_xhigh_po_0p35")}


@pytest.mark.parametrize("segments, length", [(3, 5000), (12, 40000)])
def test_netlist_length_equals_drawn_bodies(tmp_path, segments, length):
    cell = PolyResistor("resistor", segments, length)
    written = sum(float(card[-1].removeprefix("l=")) * 1000 for card in cards(cell))
    drawn = bodies(cell, tmp_path)
    assert written == pytest.approx(sum(box.height() for box in drawn))
    assert {box.width() for box in drawn} == {350}


def test_no_card_carries_w_or_m():
    for card in cards(PolyResistor("resistor", 2, 5000)):
        assert not any(word.startswith(("w=", "m=")) for word in card)


@pytest.mark.parametrize("width", [345, 0])
def test_narrow_resistor_is_refused(width):
    with pytest.raises(ValueError, match="minimum of 350 nm"):
        PolyResistor("resistor", 2, 5000, width)


def test_width_the_kit_does_not_model_is_refused():
    with pytest.raises(ValueError, match="400 nm"):
        PolyResistor("resistor", 2, 5000, 400)


@pytest.mark.parametrize("segments", [0, -1])
def test_too_few_segments_is_refused(segments):
    with pytest.raises(ValueError, match="at least one segment"):
        PolyResistor("resistor", segments, 5000)


@pytest.mark.parametrize("length", [0, 5002])
def test_bad_segment_length_is_refused(length):
    with pytest.raises(ValueError, match="grid"):
        PolyResistor("resistor", 2, length)
