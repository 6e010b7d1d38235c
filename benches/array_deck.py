"""One of the element array's decks, run in a memory slot.

The sign-off runs the compliance, settling, wake and powerdown decks of
dac_array through this command, once a corner, so that each extracted run
waits for a memory slot as the matching bench does (benches/memory_slots.py).
The deck is written with the sign-off's header and netlist in front of it,
and the figures it prints are printed again. An ngspice error, other than a
failed measure, fails the run; each deck marks the measures that may fail.

    signoff sim signoff/dac.toml settling --corner tt
"""

import os
import re
import sys
from pathlib import Path

from memory_slots import run_ngspice
from wiring_drops import SPICEINIT

DECKS = ("compliance", "settling", "wake", "powerdown")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FAILED_MEASURE = re.compile(r"^\s*(?:Error: measure|meas\w*\s.*failed!)", re.IGNORECASE)
ERROR = re.compile(r"^\s*(?:error|fatal)\b|no such vector|is not available|simulation interrupted", re.IGNORECASE)


def run_deck(name, header, netlist):
    """The deck of benches/ with the header and netlist included after its title line."""
    title, body = (Path(__file__).parent / f"{name}.sp").read_text().split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def figures(output):
    """The figures of an ngspice output, failing on an error that is not a failed measure."""
    errors = [line for line in output.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    if errors:
        raise RuntimeError(f"ngspice: {errors[0].strip()}")
    return [(found[1], float(found[2])) for found in map(FIGURE.match, output.splitlines()) if found]


def main(name):
    if name not in DECKS:
        raise ValueError(f"no deck {name}; {', '.join(DECKS)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(run_deck(name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    (folder / ".spiceinit").write_text(SPICEINIT)
    returncode, output = run_ngspice(path)
    if returncode != 0:
        raise RuntimeError(f"ngspice ended with {returncode} on {path}, see {name}.log")
    found = figures(output)
    if not found:
        raise RuntimeError(f"{path} printed no figure, see {name}.log")
    for figure, value in found:
        print(f"{figure} = {value:.7g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else "")
    except (ValueError, RuntimeError, KeyError) as error:
        print(f"array_deck: {error}", file=sys.stderr)
        sys.exit(1)
