"""Figures of the study benches' run logs, read as signoff prints them."""

import math
import re
import subprocess
from pathlib import Path

# A name at the start of a line, perhaps behind an earlier plot's name (op9.name).
PRINTED = re.compile(r"(?m)^[ \t]*(?:[a-z]+\d+\.)?(\w+)[ \t]*=[ \t]*(\S*)")


class RunFailed(Exception):
    pass


def figures(log, wanted):
    """The wanted figures of one run's log, each printed once and finite."""
    found = {}
    for name, word in PRINTED.findall(Path(log).read_text()):
        name = name.lower()
        if name not in wanted:
            continue
        try:
            number = float(word)
        except ValueError:
            raise RunFailed(f"{log}: {name} = {word} is not a number") from None
        if name in found or not math.isfinite(number):
            raise RunFailed(f"{log}: {name} is printed twice or is not finite")
        found[name] = number
    if missing := [name for name in wanted if name not in found]:
        raise RunFailed(f"{log}: no value for {', '.join(missing)}")
    return found


def by_corner(logs, corners):
    """Run logs keyed by corner alone, from {run folder name: log}; signoff names a run CORNER_PARAMETER_VALUE..."""
    keyed = {}
    for name, log in logs.items():
        corner = next((corner for corner in corners if name == corner or name.startswith(f"{corner}_")), None)
        if corner is None or corner in keyed:
            raise RunFailed(f"{log}: run {name} names no corner or repeats one")
        keyed[corner] = log
    if missing := [corner for corner in corners if corner not in keyed]:
        raise RunFailed(f"no run at {', '.join(missing)}")
    return keyed


def simulate(words, root):
    """Run one signoff sim from the project's root and return its run logs by run folder name."""
    done = subprocess.run(words, cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunFailed(f"{' '.join(words)} exited with {done.returncode}\n{done.stdout}{done.stderr}")
    bench = words[3]
    out = Path(root, words[words.index("--out") + 1])
    return {log.parent.name: log for log in sorted((out / "spec" / bench).glob("*/run.log"))}
