import klayout.db as kdb
import pytest

from clinch import build, netlist, tech
from clinch.cells import write

LABEL_LAYERS = ["met1_label", "met2_label", "met3_label", "met4_label", "met5_label"]
MOS_MODELS = set(netlist.MODEL.values())


@pytest.fixture(scope="module", params=build.cells(), ids=lambda cell: cell.name)
def written(request, tmp_path_factory):
    """A cell written once to its own folder, with its GDS read back."""
    cell = request.param
    folder = tmp_path_factory.mktemp(cell.name)
    write(cell, folder)
    layout = kdb.Layout()
    layout.read(str(folder / "gds" / f"{cell.name}.gds"))
    return cell, folder, layout


def mos_count(text, name):
    """MOS devices below subcircuit name, each instance of a child counted in full."""
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = bodies.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].upper().startswith("X"):
            current.append(words)

    def count(subckt):
        total = 0
        for card in bodies[subckt]:
            model = next(word for word in reversed(card) if "=" not in word)
            if model in MOS_MODELS:
                total += 1
            elif not model.startswith("sky130_fd_pr__"):
                total += count(model)
        return total

    return count(name)


def test_files_are_written(written):
    cell, folder, _ = written
    assert (folder / "gds" / f"{cell.name}.gds").is_file()
    assert (folder / "spice" / f"{cell.name}.spice").is_file()


def test_top_cell_has_the_cell_name(written):
    cell, _, layout = written
    assert [top.name for top in layout.top_cells()] == [cell.name]


def test_every_port_is_labelled_on_metal(written):
    cell, _, layout = written
    top = layout.top_cell()
    labels = set()
    for name in LABEL_LAYERS:
        index = layout.find_layer(*tech.LAYER[name])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert set(cell.ports) <= labels, f"unlabelled ports: {sorted(set(cell.ports) - labels)}"


def test_gate_count_equals_device_count(written):
    cell, folder, layout = written
    top = layout.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYER["poly"])))
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYER["diff"])))
    text = (folder / "spice" / f"{cell.name}.spice").read_text()
    assert (poly & diff).merged().count() == mos_count(text, cell.name)


@pytest.mark.parametrize("stage", [1, 2, 3, 4])
def test_logic_pfets_are_long(stage):
    """Design review B2 and L1: every driver pfet is at least 0.35 um long, the switches aside."""
    from clinch.cells.switch_pair import SwitchPair

    circuit = SwitchPair(stage).circuit()
    logic = [device for device in circuit.devices if device.kind == "pfet_01v8" and not device.name.startswith("switch_")]
    assert len(logic) == 14
    assert min(device.l for device in logic) >= 350
