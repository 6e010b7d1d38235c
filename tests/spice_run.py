"""ngspice runs of the project's decks with stand-in cells, read as signoff reads them."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent

# The lines of signoff's .spiceinit for sky130. The project's root on the
# source path lets a deck's .include of benches/ resolve from the run's folder.
START_UP = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
    f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|no such vector|is not available")


def kit_models(section="tt"):
    """The kit's continuous device models of one section of sky130.lib.spice.

    The section also reads the legacy discrete models under corners/ and
    rescap/, which take ngspice several seconds to read and hold no device
    that the benches place, so they are left out.
    """
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    body = re.search(rf"(?ms)^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text())[1]
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if line.startswith(".param"):
            lines.append(line)
        elif line.startswith(".include") and words[1].startswith("continuous/"):
            lines.append(f".include {library.parent / words[1]}")
    return lines


def run(folder, bench, cells, models=False, changes=()):
    """Run benches/BENCH.sp with the given cells and return ngspice's output, stderr included.

    changes are (old, new) pairs of deck text, each of which must occur.
    """
    title, rest = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    for old, new in changes:
        if old not in rest:
            raise ValueError(f"benches/{bench}.sp holds no {old!r}")
        rest = rest.replace(old, new)
    header = (kit_models() if models else []) + [".param vdd=1.8", ".temp 27"]
    deck = Path(folder, f"{bench}.sp")
    deck.write_text("\n".join([title, *header, cells, rest]))
    (Path(folder) / ".spiceinit").write_text("\n".join(START_UP) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return done.stdout


def failed_measures(text):
    names = [(found[1] or found[2]).lower() for found in map(FAILED.match, text.split("\n")) if found]
    return list(dict.fromkeys(names))


def errors(text):
    """Lines that report an ngspice error, other than a failed measure."""
    return [line.strip() for line in text.split("\n") if ERROR.search(line) and not FAILED.match(line)]


def values(text):
    """{name: [values]} of the printed lines 'name = number', nan for a failed measure or a non-number."""
    found = {name: [math.nan] for name in failed_measures(text)}
    for line in text.split("\n"):
        printed = PRINTED.match(line)
        if printed and printed[3].strip() != "bytes.":
            number = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", printed[2])
            found.setdefault(printed[1].lower(), []).append(float(number[1]) if number else math.nan)
    return found


def figure(text, name):
    """The one value printed under name, or nan where it is absent, failed or printed twice."""
    found = values(text).get(name, [math.nan])
    return found[0] if len(found) == 1 else math.nan
