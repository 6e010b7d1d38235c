import klayout.db as kdb
import pytest

from clinch import tech
from clinch.device import Row

SIZES = [(420, 150, 1), (1000, 500, 2), (3000, 3000, 1), (840, 350, 3), (4000, 150, 4)]


def finger_row(kind, width, length, fingers):
    """A row of parallel fingers with alternating source and drain."""
    diffusions = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    return Row(kind, width, length, diffusions, ["G"] * fingers)


def read_gates(path):
    """Gate rectangles of the GDS's top cell: poly AND diff, merged."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYER["poly"])))
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYER["diff"])))
    return (poly & diff).merged()


@pytest.mark.parametrize("kind", ["pfet", "nfet"])
@pytest.mark.parametrize("width, length, fingers", SIZES)
def test_drawn_gates_match_parameters(tmp_path, kind, width, length, fingers):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    finger_row(kind, width, length, fingers).draw(layout, "row")
    path = tmp_path / "row.gds"
    layout.write(str(path))

    gates = read_gates(path)
    assert gates.count() == fingers
    for gate in gates.each():
        assert gate.is_box()
        box = gate.bbox()
        assert (box.height(), box.width()) == (width, length)


@pytest.mark.parametrize("kind", ["pfet", "nfet"])
def test_narrow_device_is_refused(kind):
    minimum = tech.MIN_WIDTH[f"{kind}_01v8"]
    with pytest.raises(ValueError, match=f"minimum of {minimum} nm"):
        finger_row(kind, minimum - 5, tech.MIN_LENGTH[f"{kind}_01v8"], 1)


@pytest.mark.parametrize("kind", ["pfet", "nfet"])
def test_short_device_is_refused(kind):
    minimum = tech.MIN_LENGTH[f"{kind}_01v8"]
    with pytest.raises(ValueError, match=f"minimum of {minimum} nm"):
        finger_row(kind, tech.MIN_WIDTH[f"{kind}_01v8"], minimum - 5, 1)


@pytest.mark.parametrize("width, length", [(423, 150), (420, 152)])
def test_off_grid_size_is_refused(width, length):
    with pytest.raises(ValueError, match="grid"):
        finger_row("nfet", width, length, 1)



def contact_columns(drawing):
    """x centres of the licon cuts in a drawn row's diffusion."""
    licon = drawing.layout.layer(*tech.LAYER["licon"])
    return sorted({shape.bbox().center().x for shape in drawing.cell.shapes(licon).each() if shape.bbox().top <= 1000})


def test_bare_column_has_no_contact():
    """A bare column keeps its diffusion and loses its contacts, li, met1 and terminal, and only it does."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    row = Row("pfet", 1000, 500, ["S", "M", "D"], ["A", "B"], bare=(1,))
    drawing = row.draw(layout, "bare")
    centres = row.column_centres()
    assert contact_columns(drawing) == [centres[0], centres[2]]
    assert "d1" not in drawing.terminals and {"d0", "d2"} <= set(drawing.terminals)


def test_unit_source_middle_has_no_metal():
    """The unit's middle node is the diffusion shared by its two gates, with no cut between them."""
    from clinch.cells import Book
    from clinch.cells.unit_source import UnitSource

    book = Book()
    unit = book.get(UnitSource())
    layout = book.layout
    top = unit.cell
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYER["poly"])))
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYER["diff"])))
    licon = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYER["licon"])))
    gates = sorted((poly & diff).merged().each(), key=lambda gate: gate.bbox().left)
    assert [gate.bbox().height() for gate in gates] == [9000, 4000]
    between = kdb.Region(kdb.Box(gates[0].bbox().right, 0, gates[1].bbox().left, 9000))
    assert (diff.merged() & between).merged().count() == 1
    assert (licon & between).is_empty()
