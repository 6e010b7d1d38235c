import klayout.db as kdb
import pytest

from clinch import tech
from clinch.cells import Book
from clinch.cells.current_mirror import CurrentMirror

RATIOS = [(1, 100, 10), (2, 4), (3, 8), (8, 3), (2, 6), (4, 4)]


def mirror(ratio, kind="nfet"):
    return CurrentMirror("mirror", kind, 1000, 1500, ratio)


@pytest.mark.parametrize("ratio", RATIOS)
def test_pattern_is_a_palindrome(ratio):
    gates = mirror(ratio).gates
    assert gates == gates[::-1]


@pytest.mark.parametrize("ratio", RATIOS)
def test_every_centroid_is_the_row_centre(ratio):
    cell = mirror(ratio)
    row = cell.row()
    lefts = row.gate_lefts()
    right = lefts[-1] + row.length + row.end()
    for branch, count in enumerate(ratio):
        centres = [2 * lefts[index] + row.length for index, label in enumerate(cell.gates) if label == branch]
        assert len(centres) == count
        assert sum(centres) == count * right


def test_lone_unit_sits_at_the_centre():
    gates = mirror((3, 8)).gates
    middle = len(gates) // 2
    assert gates[middle - 1:middle + 2] == [None, 0, None]


def test_two_gates_of_one_drain_are_of_one_branch():
    cell = mirror((1, 100, 10))
    for index, branch in enumerate(cell.diffusions[1:-1], start=1):
        if branch is not None:
            assert {cell.gates[index - 1], cell.gates[index]} <= {branch, None}


def test_no_branch_sits_in_one_clump():
    gates = mirror((1, 100, 10)).gates
    half = gates[:len(gates) // 2]
    positions = [index for index, label in enumerate(half) if label == 2]
    assert positions[0] < len(half) // 3 and positions[-1] > 2 * len(half) // 3


@pytest.mark.parametrize("length", [150, 330])
def test_short_gates_keep_poly_spacing(length):
    book = Book()
    drawing = book.get(CurrentMirror("mirror", "pfet", 420, length, (3, 8)))
    poly = kdb.Region(drawing.cell.begin_shapes_rec(book.layout.layer(*tech.LAYER["poly"]))).merged()
    assert poly.space_check(tech.rule("poly.2")).count() == 0


@pytest.mark.parametrize("kind, rail", [("nfet", "VSS"), ("pfet", "VDD")])
@pytest.mark.parametrize("ratio", [(1, 100, 10), (2, 4)])
def test_branch_device_counts(kind, rail, ratio):
    cell = mirror(ratio, kind)
    circuit = cell.circuit()
    assert circuit.ports == [rail, "IN"] + [f"OUT{branch}" for branch in range(1, len(ratio))]
    for branch, count in enumerate(ratio):
        net = cell.branches[branch]
        units = [device for device in circuit.devices if device.gate == "IN" and device.drain == net]
        assert len(units) == count
        assert all((device.source, device.body, device.w, device.l) == (rail, rail, 1000, 1500) for device in units)
    dummies = [device for device in circuit.devices if device.gate == rail]
    assert len(dummies) == cell.gates.count(None)
    assert len(circuit.devices) == sum(ratio) + len(dummies)


@pytest.mark.parametrize("kind, width, length, ratio, message", [
    ("nmos", 1000, 1500, (1, 2), "kind"),
    ("nfet", 1000, 1500, (4,), "output branch"),
    ("nfet", 1000, 1500, (), "output branch"),
    ("nfet", 1000, 1500, (1, 0), "at least one"),
    ("nfet", 1000, 1500, (2, -2), "at least one"),
    ("nfet", 1000, 1500, (2, 1.5), "whole number"),
    ("nfet", 415, 1500, (1, 2), "minimum of 420 nm"),
    ("pfet", 1000, 145, (1, 2), "minimum of 150 nm"),
    ("nfet", 1003, 1500, (1, 2), "grid"),
    ("nfet", 1000, 1500, (1, 2, 3), "odd counts"),
])
def test_bad_input_is_refused(kind, width, length, ratio, message):
    with pytest.raises(ValueError, match=message):
        CurrentMirror("mirror", kind, width, length, ratio)


# A mirror whose diode is closed outside the cell

def test_open_diode_has_its_gate_as_a_port():
    cell = CurrentMirror("mirror", "nfet", 500, 2000, (1, 100, 10), diode=False)
    assert cell.ports == ["VSS", "GATE", "IN", "OUT1", "OUT2"]
    devices = cell.circuit().devices
    units = [device for device in devices if not device.name.startswith("dummy")]
    assert {device.gate for device in units} == {"GATE"}
    assert [device.drain for device in devices if device.name.startswith("in_")] == ["IN"]


def test_open_diode_refuses_a_gate_too_short_for_its_drop():
    with pytest.raises(ValueError, match="no room"):
        Book().get(CurrentMirror("mirror", "nfet", 420, 150, (1, 4), diode=False))
