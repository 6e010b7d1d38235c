"""Run time of the extracted array's operating points, as benches/array_currents.sp takes them.

The sign-off runs it as a command bench, once a corner and sample, with its
header and the extracted netlist of dac_array. It runs the first points of
the array_currents deck in one ngspice run on one thread, with ngspice's
own timer after the read and after every op, and prints the read, each
point's analysis time and Newton iterations, and the wall time of the
whole run.

    signoff sim signoff/dac.toml op_time --corner ff_cold --samples 2
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

DECK = Path(__file__).parent / "array_currents.sp"

# Points of one Monte Carlo sample, as the matching benches take them.
POINTS = 6

# One thread a run, and the kit's models read as HSPICE would.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
ITERATIONS = re.compile(r"^Total iterations = (\S+)", re.M)


def timed_deck(text, header, netlist, points):
    """The bench deck cut to its first points, with a timer after the read and after each op."""
    title, body = text.split("\n", 1)
    if ".control\n" not in body:
        raise ValueError("the bench deck has no control section")
    circuit, control = body.split(".control\n", 1)
    blocks = re.split(r"(?m)^(?=\* point \d+$)", control)
    if len(blocks) < points + 1:
        raise ValueError(f"the bench deck holds {len(blocks) - 1} points, not {points}")
    kept = [block.replace("\nop\n", "\nop\nrusage totiter time\n") for block in blocks[1:points + 1]]
    if any("rusage totiter" not in block for block in kept):
        raise ValueError("a point of the bench deck runs no op")
    return (f"{title}\n.include {header}\n.include {netlist}\n{circuit}.control\nrusage\n{blocks[0]}"
            + "".join(kept) + ".endc\n.end\n")


def read_log(log, points):
    """Read time, and each point's analysis seconds and Newton iterations, from ngspice's timers."""
    elapsed = [float(word) for word in ELAPSED.findall(log)]
    analysis = [float(word) for word in ANALYSIS.findall(log)]
    iterations = [int(word) for word in ITERATIONS.findall(log)]
    if len(elapsed) != 1 or len(iterations) != points or len(analysis) != points + 1 or analysis[0] != 0:
        raise ValueError(f"the log holds {len(elapsed)} read times and {len(iterations)} timed ops of {points}")
    seconds = [later - earlier for earlier, later in zip(analysis, analysis[1:])]
    counts = [later - earlier for earlier, later in zip([0] + iterations, iterations)]
    if any(value < 0 for value in seconds + counts):
        raise ValueError("ngspice's timers ran backwards")
    return elapsed[0], seconds, counts


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "op_time.sp"
    deck.write_text(timed_deck(DECK.read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], POINTS))
    (folder / ".spiceinit").write_text(SPICEINIT)
    start = time.monotonic()
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - start
    log = run.stdout + run.stderr
    (folder / "op_time.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}, see op_time.log")
    read, seconds, counts = read_log(log, POINTS)
    print(f"read_s = {read:.4g}")
    for point, (second, count) in enumerate(zip(seconds, counts)):
        print(f"point{point}_op_s = {second:.4g}")
        print(f"point{point}_iterations = {count}")
    print(f"sample_s = {wall:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, KeyError) as error:
        print(f"op_time: {error}", file=sys.stderr)
        sys.exit(1)
