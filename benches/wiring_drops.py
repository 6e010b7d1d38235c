"""Wiring drops of the extracted element array with every element on OUTP.

The sign-off runs it as a command bench, once a corner, with its header and
the extracted netlist of dac_array. The array is held at one operating
point with OUTP at 1.3 V and OUTN, TBUS and REF at 0.9 V, and every node
voltage is read back. Each unit is told apart by its cascode's drain: a
bus or REF for the array, VBP for the bias cell's master, VDD for a dummy.
A second run of the schematic at the same corner gives the cascodes'
vdsat, which the extracted devices do not.

    signoff sim signoff/dac.toml wiring_drops --corner ss_hot
"""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

VIEW = Path(__file__).parents[1] / "views" / "dac_array.spice"

OUTP = 1.3
OTHERS = 0.9
UNIT = (9.0, 12.0)
CASCODE = (4.0, 0.5)
MIRROR = (0.5, 2.0)
ELEMENT = re.compile(r"bus(\d)_(\d)$")

# First guesses of each stage's bus above its output, as in benches/array_currents.sp.
BUS_ABOVE = {1: 0.17, 2: 0.16, 3: 0.13, 4: 0.07}

DECK = """Wiring drops of dac_array, every element on OUTP
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 4u
Voutp outp 0 {outp}
Voutn outn 0 {others}
Vtbus tbus 0 {others}
Vref ref 0 {others}
{bits}
Xdut vdd vss iref pd outp outn tbus ref {pins} dac_array
* first guesses as in benches/array_currents.sp, the buses above OUTP
.nodeset v(xdut.vbp)=0.55 v(xdut.vbc)=0.45 v(iref)=0.9
{guesses}
* the header's KLU, at the reltol that meets a tighter solution within 1 ppm
.option reltol=1e-4
{saves}
.control
op
set filetype=ascii
write {raw}
quit
.endc
.end
"""


# One thread a run, and the kit's models read as HSPICE would.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def net_of(node):
    """The net a piece of an extracted net belongs to, in lower case."""
    return node.split("__", 1)[0].lower()


def size(words):
    """W and L of a device line, in um."""
    found = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        return float(found["w"]), float(found["l"])
    except (KeyError, ValueError):
        raise ValueError(f"no W and L in '{' '.join(words)[:80]}'") from None


def read_netlist(path):
    """Ports of dac_array, its pfets and nfets as (drain, gate, source, W, L), and its VSS wires."""
    ports, pfets, nfets, ground_wires, inside = None, [], [], [], False
    lines = Path(path).read_text().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "dac_array":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Rr" and len(words) > 2 and net_of(words[1]) == net_of(words[2]) == "vss":
            ground_wires.append((words[1].lower(), words[2].lower()))
        elif inside and words[0][0] in "Xx":
            model = next((word for word in words[1:] if word.endswith(("pfet_01v8", "nfet_01v8"))), None)
            if model is None:
                continue
            if words.index(model) != 5:
                raise ValueError(f"a MOS device needs four terminals: '{line[:80]}'")
            kind = pfets if model.endswith("pfet_01v8") else nfets
            kind.append((words[1].lower(), words[2].lower(), words[3].lower(), *size(words[6:])))
    if ports is None:
        raise ValueError(f"{path} holds no dac_array")
    if not pfets:
        raise ValueError(f"{path} holds no pfet in dac_array")
    return ports, pfets, nfets, ground_wires


def raw_values(path):
    """(name, kind, value) of every variable of an ascii raw file of one operating point."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path} is not an ascii raw file") from None
    variables = [line.split() for line in lines[names_at:names_at + count]]
    words = " ".join(lines[values_at:]).split()
    if len(words) != count + 1 or any(len(variable) != 3 for variable in variables):
        raise ValueError(f"{path} holds {len(words) - 1} values for {count} variables")
    return [(name, kind, float(word)) for (_, name, kind), word in zip(variables, words[1:])]


def read_raw(path):
    """Node voltages of an ascii raw file of one operating point, by node name."""
    voltages = {}
    for name, kind, value in raw_values(path):
        if kind == "voltage":
            name = re.sub(r"^v\((.+)\)$", r"\1", name)
            voltages[name.removeprefix("xdut.")] = value
    return voltages


def close(device, wanted):
    return abs(device[3] - wanted[0]) < 1e-6 and abs(device[4] - wanted[1]) < 1e-6


def units(pfets):
    """Each unit source with its cascode: (owner, element, source node, cascode drain node, cascode source node).

    The middle node of a unit may come in pieces, so the source and its
    cascode are joined by net and not by node.
    """
    cascodes = defaultdict(list)
    for device in pfets:
        if close(device, CASCODE):
            cascodes[net_of(device[2])].append(device)
            cascodes[net_of(device[0])].append(device)
    found = []
    for device in pfets:
        if not close(device, UNIT):
            continue
        ends = [device[0], device[2]]
        supplied = [node for node in ends if net_of(node) == "vdd"]
        if not supplied:
            continue
        source = supplied[0]
        middle = net_of(ends[1] if source == ends[0] else ends[0])
        for cascode in cascodes.get(middle, []):
            far, near = (cascode[0], cascode[2]) if net_of(cascode[2]) == middle else (cascode[2], cascode[0])
            net = net_of(far)
            match = ELEMENT.match(net)
            if match:
                found.append(("array", f"s{match[1]}_{match[2]}", source, far, near))
            elif net == "ref":
                found.append(("array", "ref", source, far, near))
            elif net == "vbp":
                found.append(("master", None, source, far, near))
            elif net == "vdd":
                found.append(("dummy", None, source, far, near))
            else:
                raise ValueError(f"a unit's cascode ends on {net}, which is no bus, REF, VBP or VDD")
    return found


def switches(pfets):
    """The OUTP switch of each element: its bus node and its OUTP node."""
    found = {}
    for drain, _, source, *_ in pfets:
        for bus, out in ((drain, source), (source, drain)):
            match = ELEMENT.match(net_of(bus))
            if match and net_of(out) == "outp":
                found[f"s{match[1]}_{match[2]}"] = (bus, out)
    return found


def figures(pfets, voltages):
    """The printed figures: supply drops and stack in mV and V, from the node voltages."""
    def volt(node):
        if node not in voltages:
            raise ValueError(f"no voltage for node {node}")
        return voltages[node]

    pin, outp = volt("vdd"), volt("outp")
    found = units(pfets)
    drops = defaultdict(list)
    for owner, _, source, *_ in found:
        drops[owner].append((pin - volt(source)) * 1e3)
    for owner in ("array", "master"):
        if not drops[owner]:
            raise ValueError(f"no unit of the {owner} was found")
    result = {
        "vdd_drop_array_mv": sum(drops["array"]) / len(drops["array"]),
        "vdd_drop_array_max_mv": max(drops["array"]),
        "vdd_drop_master_mv": sum(drops["master"]) / len(drops["master"]),
    }
    result["master_below_array_mv"] = result["vdd_drop_master_mv"] - result["vdd_drop_array_mv"]

    pairs = switches(pfets)
    for stage in (1, 2, 3, 4):
        bus, strap, stack, cascode = [], [], [], []
        for index in range(8):
            element = f"s{stage}_{index}"
            if element not in pairs:
                raise ValueError(f"no OUTP switch of {element} was found")
            bus_node, out_node = pairs[element]
            drains = [(source, drain, near) for _, name, source, drain, near in found if name == element]
            if not drains:
                raise ValueError(f"no unit of {element} was found")
            bus.append(max(volt(drain) for _, drain, _ in drains) - volt(bus_node))
            strap.append(volt(out_node) - outp)
            stack.extend(volt(source) - volt(drain) for source, drain, _ in drains)
            cascode.extend(volt(near) - volt(drain) for _, drain, near in drains)
        result[f"bus_drop_s{stage}_mv"] = max(bus) * 1e3
        result[f"strap_drop_s{stage}_mv"] = max(strap) * 1e3
        result[f"stack_s{stage}_v"] = min(stack)
        result[f"cascode_s{stage}_v"] = min(cascode)
    return result


def ground(nfets, wires, voltages):
    """Rise of the bias mirror's sources and of its rail above the VSS pin, in mV.

    A source's rail is the lowest of the VSS nodes that one wire joins to it,
    which leaves out the unit's own contacts.
    """
    sources = [end for device in nfets if close(device, MIRROR) for end in (device[0], device[2])
               if net_of(end) == "vss"]
    if not sources:
        raise ValueError("no source of the bias mirror was found on VSS")
    missing = [node for node in ["vss"] + sources if node not in voltages]
    if missing:
        raise ValueError(f"no voltage for node {missing[0]}")
    pin = voltages["vss"]
    rises = [(voltages[node] - pin) * 1e3 for node in sources]
    joined = defaultdict(list)
    for one, other in wires:
        joined[one].append(other)
        joined[other].append(one)
    missing = [node for source in sources for node in joined[source] if node not in voltages]
    if missing:
        raise ValueError(f"no voltage for node {missing[0]}")
    rails = [(min(voltages[node] for node in joined[source] + [source]) - pin) * 1e3 for source in sources]
    return {"mirror_ground_mv": max(rises), "mirror_ground_mean_mv": sum(rises) / len(rises),
            "mirror_rail_mv": max(rails)}


def deck(header, netlist, ports, vdd, raw, saves=()):
    pins = [port.lower() for port in ports[8:]]
    bits = [f"V{pin} {pin} 0 {vdd if pin.startswith('d') else 0}" for pin in pins]
    guesses = [".nodeset " + " ".join(f"v(xdut.bus{stage}_{index})={OUTP + above:.2f}" for index in range(8))
               for stage, above in BUS_ABOVE.items()]
    return DECK.format(header=header, netlist=netlist, vdd=vdd, outp=OUTP, others=OTHERS, bits="\n".join(bits),
                       pins=" ".join(pins), raw=raw, guesses="\n".join(guesses),
                       saves="\n".join(f".save {save}" for save in saves))


def schematic_cascodes(text):
    """The cascode of each element's units in the schematic, as ngspice names its vdsat, by element."""
    found = defaultdict(list)
    for unit, element in re.findall(r"(?m)^X(unit_c\d+_r\d+) VDD VBP VBC (s\d_\d) unit_source$", text):
        found[element].append(f"@m.xdut.xunits.x{unit}.xcascode.msky130_fd_pr__pfet_01v8[vdsat]")
    if sorted(found) != sorted(f"s{stage}_{index}" for stage in (1, 2, 3, 4) for index in range(8)):
        raise ValueError("the schematic does not give every element its units")
    return found


def margins(cascodes, saturation, result):
    """Each stage's least cascode source-drain voltage over the largest vdsat of its cascodes, in mV."""
    found = {}
    for stage in (1, 2, 3, 4):
        names = [name for index in range(8) for name in cascodes[f"s{stage}_{index}"]]
        missing = [name for name in names if name not in saturation]
        if missing:
            raise ValueError(f"no vdsat for {missing[0]}")
        vdsat = max(abs(saturation[name]) for name in names)
        found[f"vdsat_s{stage}_v"] = vdsat
        found[f"cascode_margin_s{stage}_mv"] = (result[f"cascode_s{stage}_v"] - vdsat) * 1e3
    return found


def run(folder, name, text):
    """One ngspice run of a deck in the folder, its raw file read back."""
    path, raw = folder / f"{name}.sp", folder / f"{name}.raw"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not raw.exists():
        raise RuntimeError(f"ngspice failed on {path}, see {name}.log")
    return read_raw(raw)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"]
    ports, pfets, nfets, wires = read_netlist(netlist)
    if [port.upper() for port in ports[:8]] != ["VDD", "VSS", "IREF", "PD", "OUTP", "OUTN", "TBUS", "REF"]:
        raise ValueError(f"dac_array's ports begin {ports[:8]}")
    (folder / ".spiceinit").write_text(SPICEINIT)
    voltages = run(folder, "wiring_drops", deck(header, netlist, ports, vdd, folder / "wiring_drops.raw"))
    result = {**figures(pfets, voltages), **ground(nfets, wires, voltages)}

    # vdsat of the cascodes from the schematic at the same corner, which the extracted devices do not give
    cascodes = schematic_cascodes(VIEW.read_text())
    saves = [name for names in cascodes.values() for name in names]
    saturation = run(folder, "schematic", deck(header, VIEW, ports, vdd, folder / "schematic.raw", saves))
    result.update(margins(cascodes, saturation, result))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, KeyError) as error:
        print(f"wiring_drops: {error}", file=sys.stderr)
        sys.exit(1)
