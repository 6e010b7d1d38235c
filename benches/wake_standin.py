"""Wake stand-in runs of the unit sizing study, which size the bias master by the wake time."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from run_log import RunFailed as WakeFailed  # noqa: E402
from run_log import by_corner, figures, simulate  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MASTERS = [180, 240, 300, 360, 420, 480]
LIMIT_NS = 2000
MARGIN_MV = 100
FIGURES = ["vbp_pd_mv", "kick_mv", "peak_ua", "t_wake_ns", "gm_master_us", "array_ua", "vbc_v", "margin_mv"]


def command(corners, ws, ls, nmaster, out, cores):
    return ["signoff", "sim", "signoff/dac.toml", "wake_standin", "--schematic", "--corner", ",".join(corners),
            "--at", f"ws={ws:g}", "--at", f"ls={ls:g}", "--at", f"nmaster={nmaster:g}", "-j", str(cores),
            "--out", str(out)]


def read(log):
    """The figures of one run's log."""
    found = figures(log, FIGURES)

    # servo must have settled
    if abs(found["margin_mv"] - MARGIN_MV) > 1:
        raise WakeFailed(f"{log}: the source margin is {found['margin_mv']:.2f} mV, not {MARGIN_MV} mV")
    return found


def sweep(corners, ws, ls, nmaster, out, cores):
    """{corner: figures} of one size and master at the given corners, from one signoff call."""
    logs = by_corner(simulate(command(corners, ws, ls, nmaster, out, cores), ROOT), corners)
    return {corner: read(log) for corner, log in logs.items()}


def smallest_master(results, limit_ns):
    """The smallest master whose wake meets the limit at every corner given, from {(corner, nmaster): figures}."""
    corners = sorted({corner for corner, _ in results})
    masters = sorted({nmaster for _, nmaster in results})
    for nmaster in masters:
        for corner in corners:
            if (corner, nmaster) not in results:
                raise WakeFailed(f"no run of a {nmaster}-unit master at {corner}")
            if "t_wake_ns" not in results[corner, nmaster]:
                raise WakeFailed(f"no wake time of a {nmaster}-unit master at {corner}")

    fitting = [nmaster for nmaster in masters if all(results[corner, nmaster]["t_wake_ns"] <= limit_ns for corner in corners)]
    if not fitting:
        raise WakeFailed(f"no master of {', '.join(map(str, masters))} units wakes within {limit_ns:g} ns at every corner")
    return fitting[0]


def table(results):
    lines = [f"{'Master':>6}  {'Corner':<8}{'VBC (V)':>8}{'gm (uS)':>9}{'Held (mV)':>11}{'Kick (mV)':>11}{'Peak (uA)':>11}{'Wake (ns)':>11}"]
    for nmaster in sorted({nmaster for _, nmaster in results}):
        for corner in CORNERS:
            if (corner, nmaster) in results:
                one = results[corner, nmaster]
                lines.append(f"{nmaster:>6}  {corner:<8}{one['vbc_v']:>8.3f}{one['gm_master_us']:>9.0f}{one['vbp_pd_mv']:>11.2f}"
                             f"{one['kick_mv']:>11.1f}{one['peak_ua']:>11.0f}{one['t_wake_ns']:>11.0f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Wake of the array stand-in over master sizes at the five corners.")
    parser.add_argument("ws", type=float, help="unit source width in um")
    parser.add_argument("ls", type=float, help="unit source length in um")
    parser.add_argument("--masters", default=",".join(map(str, MASTERS)), help="master sizes in units, with commas")
    parser.add_argument("--limit-ns", type=float, default=LIMIT_NS, help="wake limit in ns")
    parser.add_argument("--out", default="build/wake_standin", help="folder for the runs")
    options = parser.parse_args(arguments)
    masters = [int(word) for word in options.masters.split(",")]

    subprocess.run([sys.executable, "-m", "clinch.build"], cwd=ROOT, check=True, capture_output=True)
    results = {}
    for nmaster in masters:
        out = Path(options.out) / f"ws{options.ws:g}_ls{options.ls:g}_n{nmaster}"
        for corner, found in sweep(CORNERS, options.ws, options.ls, nmaster, out, os.cpu_count()).items():
            results[corner, nmaster] = found

    print(f"Unit source {options.ws:g} x {options.ls:g} um, 680 units, wake to 0.1 %")
    print(table(results))
    chosen = smallest_master(results, options.limit_ns)
    print(f"smallest master within {options.limit_ns:g} ns at every corner: {chosen} units")


if __name__ == "__main__":
    try:
        main()
    except (WakeFailed, subprocess.CalledProcessError) as error:
        sys.exit(f"wake_standin: {error}")
