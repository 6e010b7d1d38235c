import re
from pathlib import Path

from clinch.cells.unit_source import UnitSource
from clinch.netlist import um

BENCHES = Path(__file__).parent.parent / "benches"


def sizes(text, name):
    """w and l of the instance name in a deck, as written."""
    card = re.search(rf"(?im)^{name}\s.*$", text)
    assert card, f"no instance {name}"
    return re.search(r"\bw=(\S+)", card[0])[1], re.search(r"\bl=(\S+)", card[0])[1]


def test_replica_matches_the_unit():
    """The bench replica is drawn from kit devices and must follow the cell's sizes."""
    unit = UnitSource()
    text = (BENCHES / "replica_bias.sp").read_text()
    assert sizes(text, "Xreplica_source") == (um(unit.source[0]), um(unit.source[1]))
    assert sizes(text, "Xreplica_cascode") == (um(unit.cascode[0]), um(unit.cascode[1]))


def test_sizes_reads_one_instance():
    text = "Xa n1 n2 n3 n4 model w=4 l=3\nXab n1 n2 n3 n4 model w=1 l=2\n"
    assert sizes(text, "Xa") == ("4", "3")
    assert sizes(text, "Xab") == ("1", "2")
