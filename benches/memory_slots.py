"""Memory slots for ngspice runs of the extracted element array.

The sign-off starts a run for every core, and each run of the extracted
array holds about 3.0 GB, so that eight at once ran the machine out of its
23 GB. Each run waits for a free slot, one for every 3.5 GB of memory less
one, five on this machine. A slot is a file lock, which the system frees when a run is killed.
The slots sit in the system's temporary folder, so that runs of two clones
on one machine share them.
"""

import fcntl
import os
import subprocess
import tempfile
import time
from pathlib import Path

RUN_MEMORY_GB = 3.5
SLOTS = Path(tempfile.gettempdir()) / "clinch_array_slots"


def slot_count():
    for line in Path("/proc/meminfo").read_text().splitlines():
        if line.startswith("MemTotal:"):
            return max(1, int(int(line.split()[1]) // (RUN_MEMORY_GB * 1024 * 1024)) - 1)
    raise RuntimeError("/proc/meminfo gives no MemTotal")


def take_slot():
    """An open slot file under an exclusive lock, closed once ngspice has ended."""
    SLOTS.mkdir(parents=True, exist_ok=True)
    count = slot_count()
    while True:
        for number in range(count):
            handle = open(SLOTS / f"slot{number}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(1)


def run_ngspice(path):
    """ngspice in batch on a deck in its run folder, once a slot is free.

    The log is written beside the deck, and the run's exit code and output are returned.
    """
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(path.parent))
    slot = take_slot()
    run = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment,
                         capture_output=True, text=True)
    slot.close()
    output = run.stdout + run.stderr
    path.with_suffix(".log").write_text(output)
    return run.returncode, output
