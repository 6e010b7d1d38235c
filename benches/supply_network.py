"""Size and shape of each supply's resistor network in an extracted netlist.

The sign-off writes one node for each device terminal and folds the rest,
so a net's resistors, its largest node degree and the spread of its values
tell whether ngspice sees a sparse chain or a dense block. Nodes belong to
the net named before their double underscore.

    python3 benches/supply_network.py build/extracted/dac_array.spice [NET ...]
"""

import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = ["VDD", "VSS"]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def net_of(node):
    return node.split("__", 1)[0]


def value(word, line):
    """A SPICE number such as 12, 4.5e3 or 1m."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)(?:ohms?)?", word.lower())
    if not match:
        raise ValueError(f"cannot read the value of '{line.strip()[:80]}'")
    return float(match[1]) * SCALE[match[2]]


def read(path):
    """Resistors as (a, b, ohms), and the counts of capacitors and devices."""
    resistors, capacitors, devices = [], 0, 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise ValueError(f"a resistor needs two nodes and a value: '{line.strip()[:80]}'")
            resistors.append((words[1], words[2], value(words[3], line)))
        elif kind == "C":
            capacitors += 1
        elif kind == "X":
            devices += 1
        else:
            raise ValueError(f"not an element of an extracted netlist: '{line.strip()[:80]}'")
    if not resistors:
        raise ValueError(f"{path} holds no resistor")
    return resistors, capacitors, devices


def network(resistors, net):
    """Resistor count, node count, largest degree and the value range of one net."""
    own = [(a, b, ohms) for a, b, ohms in resistors if net_of(a) == net and net_of(b) == net]
    if not own:
        raise ValueError(f"no resistor lies on the net {net}")
    degree = Counter()
    for a, b, _ in own:
        degree[a] += 1
        degree[b] += 1
    values = [ohms for *_, ohms in own]
    return {"resistors": len(own), "nodes": len(degree), "largest_degree": max(degree.values()),
            "least_ohms": min(values), "most_ohms": max(values)}


def report(path, nets=SUPPLIES):
    resistors, capacitors, devices = read(path)
    lines = [f"{path}: {devices} devices, {len(resistors)} resistors, {capacitors} capacitors", "",
             "| net | resistors | nodes | largest degree | least ohms | most ohms |",
             "|---|---|---|---|---|---|"]
    for net in nets:
        found = network(resistors, net)
        lines.append(f"| {net} | {found['resistors']} | {found['nodes']} | {found['largest_degree']} | "
                     f"{found['least_ohms']:.3g} | {found['most_ohms']:.3g} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    print(report(sys.argv[1], sys.argv[2:] or SUPPLIES))
