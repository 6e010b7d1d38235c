"""Element currents and weights of the extracted element array from one operating point.

The sign-off runs it as a command bench, once a corner and sample, with its
header and the extracted netlist of dac_array, as two benches: mismatch and
weights. Every element is on OUTP and OUTP, OUTN, TBUS and REF are held at
0.9 V. A copy of the netlist puts a zero-volt source in series with the bus
terminal of each of the 96 switches, so that one operating point gives all
32 element currents. Steering elements to OUTN and TBUS took five operating
points a sample for stage 1 and sixteen for all 32, and each operating
point after the first costs the extracted array about 11 s more in ngspice.

    signoff sim signoff/dac.toml mismatch --corner tt --samples 2
"""

import os
import re
import sys
from pathlib import Path

from memory_slots import run_ngspice
from wiring_drops import BUS_ABOVE, SPICEINIT, net_of, raw_values, read_raw

OUTPUTS = float(os.environ.get("SIGNOFF_OUTPUTS", "0.9"))
UNITS = {1: 64, 2: 16, 3: 4, 4: 1}
FULL_SCALE_UNITS = 8 * sum(UNITS.values())
SWITCH_LENGTH = 0.15
ELEMENT = re.compile(r"bus(\d)_(\d)$")
PAIR = re.compile(r"switch_pair_s\d$", re.IGNORECASE)

# Sum of the element currents against the current of the three outputs.
# The difference is junction leakage and the solver's tolerance.
BALANCE = 1e-5


DECK = """Element currents of dac_array, every element on OUTP
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 4u
Voutp outp 0 {outputs}
Voutn outn 0 {outputs}
Vtbus tbus 0 {outputs}
Vref ref 0 {outputs}
{bits}
Xdut vdd vss iref pd outp outn tbus ref {pins} dac_array
* first guesses as in benches/array_currents.sp
.nodeset v(xdut.vbp)=0.55 v(xdut.vbc)=0.45 v(iref)=0.9
{guesses}
* the header's KLU, at the reltol that meets a tighter solution within 1 ppm
.option reltol=1e-4
.control
op
set filetype=ascii
write {raw}
quit
.endc
.end
"""

def length(words):
    found = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        return float(found["l"])
    except (KeyError, ValueError):
        raise ValueError(f"no L in '{' '.join(words)[:80]}'") from None


def with_ammeters(text):
    """The netlist with a zero-volt source at each switch's bus terminal, and each element's sources.

    The extracted netlist is flat and each element bus meets three switch
    devices. The schematic keeps each element's switch pair as one instance.

    Returns the new text, the ports of dac_array and {(stage, index): [source names]}.
    """
    lines = text.replace("\n+", " ").splitlines()
    out, ports, meters, kinds, inside = [], None, [], set(), False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "dac_array":
            ports, inside = words[2:], True
        elif words and words[0].lower() == ".ends" and inside:
            inside = False
            out += [f"Vammeter{number} {node} ammeter{number} 0" for number, (_, node) in enumerate(meters)]
        elif inside and words and words[0][0] in "Xx" and len(words) > 5 and words[5].endswith("pfet_01v8"):
            if abs(length(words[6:]) - SWITCH_LENGTH) < 1e-6:
                kinds.add("switch")
                for position in (1, 3):
                    found = ELEMENT.match(net_of(words[position]))
                    if found:
                        meters.append(((int(found[1]), int(found[2])), words[position]))
                        words[position] = f"ammeter{len(meters) - 1}"
                line = " ".join(words)
        elif inside and words and words[0][0] in "Xx" and PAIR.match(words[-1]):
            kinds.add("pair")
            found = ELEMENT.match(net_of(words[3]))
            if found:
                meters.append(((int(found[1]), int(found[2])), words[3]))
                words[3] = f"ammeter{len(meters) - 1}"
            line = " ".join(words)
        out.append(line)
    if ports is None:
        raise ValueError("the netlist holds no dac_array")
    names = {}
    for number, (element, _) in enumerate(meters):
        names.setdefault(element, []).append(f"vammeter{number}")

    # three switches an element when extracted, one switch pair in the schematic
    if len(kinds) > 1:
        raise ValueError("the netlist holds both switch pairs and switch devices")
    switches = 1 if kinds == {"pair"} else 3
    expected = {(stage, index) for stage in UNITS for index in range(8)}
    if set(names) != expected or any(len(sources) != switches for sources in names.values()):
        counts = {f"s{stage}_{index}": len(sources) for (stage, index), sources in sorted(names.items())}
        raise ValueError(f"not {switches} switches on every element bus: {counts}")
    return "\n".join(out) + "\n", ports, names


def read_currents(path):
    """Branch currents of an ascii raw file of one operating point, by source name in lower case."""
    currents = {}
    for name, kind, value in raw_values(path):
        if kind == "current":
            name = re.sub(r"^i\((.+)\)$", r"\1", name.lower()).removesuffix("#branch")
            currents[name.split(".")[-1]] = value
    return currents


def element_currents(currents, names):
    """Each element's current in A, the sum over its three switches, and the full scale from the outputs."""
    missing = [name for meters in names.values() for name in meters if name not in currents]
    missing += [name for name in ("voutp", "voutn", "vtbus") if name not in currents]
    if missing:
        raise ValueError(f"no current for {missing[0]}")
    elements = {element: sum(currents[name] for name in meters) for element, meters in names.items()}
    full_scale = currents["voutp"] + currents["voutn"] + currents["vtbus"]
    if full_scale <= 0:
        raise ValueError(f"the outputs carry {full_scale:.4g} A")
    if abs(sum(elements.values()) - full_scale) > BALANCE * full_scale:
        raise ValueError(f"the elements carry {sum(elements.values()):.7g} A and the outputs {full_scale:.7g} A")
    return elements, full_scale


def bus_voltages(path):
    """Mean voltage of each stage's eight element buses, at the node that carries the bus's name."""
    voltages = read_raw(path)
    names = [f"bus{stage}_{index}" for stage in UNITS for index in range(8)]
    missing = [name for name in names if name not in voltages]
    if missing:
        raise ValueError(f"no voltage for {missing[0]}")
    return {stage: sum(voltages[f"bus{stage}_{index}"] for index in range(8)) / 8 for stage in UNITS}


def figures(kind, elements, full_scale):
    """The printed figures of one bench: mismatch or weights."""
    unit = full_scale / FULL_SCALE_UNITS
    stage_mean = {stage: sum(elements[(stage, index)] for index in range(8)) / 8 for stage in UNITS}
    ratios = {f"ratio_{stage}{stage + 1}": stage_mean[stage] / stage_mean[stage + 1] for stage in (1, 2, 3)}
    found = {}
    if kind == "mismatch":
        found.update({f"s{stage}_e{index}_ua": elements[(stage, index)] / unit for stage in UNITS for index in range(8)})
        found.update({f"s1_e{index}_abs_ua": elements[(1, index)] * 1e6 for index in range(8)})
        found.update(ratios)
    elif kind == "weights":
        found.update(ratios)
        deviations = [abs(elements[(1, index)] / stage_mean[1] - 1) for index in range(8)]
        found["s1_dev_pct"] = max(deviations) * 100
        found["s1_e0_abs_ua"] = elements[(1, 0)] * 1e6
    else:
        raise ValueError(f"no bench {kind}; mismatch or weights")
    found["fs_ua"] = full_scale * 1e6
    return found


def deck(header, netlist, ports, vdd, raw):
    pins = [port.lower() for port in ports[8:]]
    bits = [f"V{pin} {pin} 0 {vdd if pin.startswith('d') else 0}" for pin in pins]
    guesses = [".nodeset " + " ".join(f"v(xdut.bus{stage}_{index})={OUTPUTS + above:.2f}" for index in range(8))
               for stage, above in BUS_ABOVE.items()]
    return DECK.format(header=header, netlist=netlist, vdd=vdd, outputs=OUTPUTS, bits="\n".join(bits),
                       pins=" ".join(pins), raw=raw, guesses="\n".join(guesses))


def main(kind):
    if kind not in ("mismatch", "weights"):
        raise ValueError(f"no bench {kind}; mismatch or weights")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_VDD"]
    text, ports, names = with_ammeters(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if [port.upper() for port in ports[:8]] != ["VDD", "VSS", "IREF", "PD", "OUTP", "OUTN", "TBUS", "REF"]:
        raise ValueError(f"dac_array's ports begin {ports[:8]}")
    netlist, raw, path = folder / "metered.spice", folder / "matching.raw", folder / "matching.sp"
    netlist.write_text(text)
    path.write_text(deck(header, netlist, ports, vdd, raw))
    (folder / ".spiceinit").write_text(SPICEINIT)
    returncode, _ = run_ngspice(path)
    if returncode != 0 or not raw.exists():
        raise RuntimeError(f"ngspice failed on {path}, see matching.log")
    elements, full_scale = element_currents(read_currents(raw), names)
    found = figures(kind, elements, full_scale)
    if kind == "weights":
        found.update({f"bus{stage}_v": voltage for stage, voltage in bus_voltages(raw).items()})
    for name, value in found.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else "")
    except (ValueError, RuntimeError, KeyError) as error:
        print(f"matching: {error}", file=sys.stderr)
        sys.exit(1)
