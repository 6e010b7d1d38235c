"""Monte Carlo sizing study of the unit source, written to doc/unit_sizing.md."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import numpy
from scipy import stats

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from clinch.cells import Book  # noqa: E402
from clinch.cells.unit_source import UnitSource  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import wake_standin  # noqa: E402
from run_log import RunFailed as SweepFailed  # noqa: E402
from run_log import by_corner, figures, simulate  # noqa: E402

# sizes: three W/L ratios, gate area from the first unit upwards
SERIES = [(4, 3), (3, 4), (2.5, 5)]
STEPS = (1, 1.5, 2, 2.5, 2.75, 3, 3.25, 3.5, 4, 4.5)
LONGEST = 20
FIRST = (4, 3)

# runs
MISMATCH_CORNERS = ["tt", "ss_cold", "ff_cold"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SAMPLES = 30
UNITS = 16
OUT = "build/unit_sizing"

# choice
MARGIN = 0.1
STACK_LIMIT = 0.45
ROW_LIMIT = 1.0
RATIO_LIMIT = 0.8
RATIO_CORNER = "ff_cold"
ELEMENTS = 8
STAGE_UNITS = (64, 16, 4, 1)

# checks of the figures
A_VT = 6.0
PELGROM_TOLERANCE = 0.15
GROUP_UNITS = (32, 8)
GROUP_TOLERANCE = 0.20

# bias
GATES = 713
ARRAY_UNITS = 680
MASTERS = (180, 240, 300, 360, 420, 480)
WAKE_LIMIT_NS = 1500
VBC_BRANCH_UA = 40
REFERENCE_UA = 4
DUMMY_RINGS = 2
OXIDE_NM = 4.23
R6_CORNERS = ["tt", "ss_cold", "ff_cold"]
R6_CASES = [((4, 3), 32, (0.93, 1.03)), ((15, 11.25), 180, (2.38, 2.58)), ((15, 11.25), 360, (1.47, 1.62))]
R6_KICK_MV = (80, 110)

DOC = ROOT / "doc" / "unit_sizing.md"
MISMATCH_VALUES = ["gm_id", "vdsat", "margin", "cell_ratio", *(f"unit{n}" for n in range(1, UNITS + 1))]
HEADROOM_VALUES = ["gm_id", "vdsat", "margin", "source_vsd", "cascode_vdsat", "gate_ff", "cell_gate_ff",
                   *(f"drop_s{stage}" for stage in (1, 2, 3, 4))]
GROUP_VALUES = ["ratio_34", "margin"]


def sizes():
    """Every swept (W, L) in um, by series, shortest gate first, within the kit's longest model bin."""
    return [(round(width * step, 3), round(length * step, 3)) for width, length in SERIES for step in STEPS
            if length * step <= LONGEST]


def label(size):
    return f"w{size[0]:g}_l{size[1]:g}"


def spread(sigma_u, stage):
    """Predicted three-sigma spread in % of the ratio of stage over stage + 1, from sigma_u in %."""
    upper, lower = (ELEMENTS * STAGE_UNITS[stage - 1], ELEMENTS * STAGE_UNITS[stage])
    return 3 * sigma_u * math.sqrt(1 / upper + 1 / lower)


def stack(values):
    """Headroom that the unit and the worst switch take at OUTP = 1.3 V, in V."""
    return values["source_vsd"] + values["cascode_vdsat"] + max(values[f"drop_s{stage}"] for stage in (1, 2, 3, 4))


# runs and their logs

def signoff(bench, corner, size=None, samples=None, schematic=True, out=None):
    words = ["signoff", "sim", "signoff/dac.toml", bench]
    words += ["--schematic"] if schematic else []
    words += ["--corner", corner]
    words += ["--samples", str(samples)] if samples else []
    words += ["--at", f"ws={size[0]:g}", "--at", f"ls={size[1]:g}"] if size else []
    words += ["-j", "2", "--out", out]
    return words


def mismatch_command(corner, size):
    return signoff("unit_sizing", corner, size, SAMPLES, out=f"{OUT}/{corner}_{label(size)}")


def headroom_command(size):
    return signoff("unit_sizing", ",".join(CORNERS), size, schematic=False, out=f"{OUT}/corners_{label(size)}")


def group_command():
    return signoff("unit_group", RATIO_CORNER, samples=SAMPLES, out=f"{OUT}/group_{RATIO_CORNER}")


def samples(words, wanted):
    """The figures of every sample of one signoff sim, each run at the margin."""
    logs = simulate(words, ROOT)
    if len(logs) != SAMPLES:
        raise SweepFailed(f"{' '.join(words)} left {len(logs)} run logs, not {SAMPLES}")
    runs = [figures(log, wanted) for log in logs.values()]
    settled(words, runs)
    return runs


def settled(words, runs):
    """Every run's replica source sits at the margin."""
    margins = [run["margin"] for run in runs]
    if max(abs(margin - MARGIN) for margin in margins) > 1e-3:
        raise SweepFailed(f"{' '.join(words)}: the source margin ranges {min(margins):.4f} to {max(margins):.4f} V")


def mismatch(corner, size):
    words = mismatch_command(corner, size)
    runs = samples(words, MISMATCH_VALUES)

    ratios = numpy.array([[run[f"unit{n}"] for n in range(1, UNITS + 1)] for run in runs])
    sigma, low, high = pooled(ratios)
    if not sigma > 0:
        raise SweepFailed(f"{' '.join(words)}: the units do not spread, so mismatch did not act")
    cell = [run["cell_ratio"] for run in runs]
    return {"command": " ".join(words), "label": Path(words[-1]).name, "sigma": 100 * sigma,
            "low": 100 * low, "high": 100 * high, "gm_id": numpy.mean([run["gm_id"] for run in runs]),
            "vdsat": numpy.mean([run["vdsat"] for run in runs]),
            "cell_mean": numpy.mean(cell), "cell_sigma": 100 * numpy.std(cell, ddof=1)}


def headroom(size):
    words = headroom_command(size)
    logs = by_corner(simulate(words, ROOT), CORNERS)
    runs = {corner: figures(logs[corner], HEADROOM_VALUES) for corner in CORNERS}
    settled(words, runs.values())
    for corner, run in runs.items():
        if not run["gate_ff"] > 0 or not run["cell_gate_ff"] > 0:
            raise SweepFailed(f"{' '.join(words)}: a gate probe at {corner} does not read a capacitance")
        run["stack"] = stack(run)
    return {"command": " ".join(words), "label": Path(words[-1]).name, "corners": runs}


def group():
    words = group_command()
    runs = samples(words, GROUP_VALUES)
    ratios = numpy.array([run["ratio_34"] for run in runs])
    return {"command": " ".join(words), "label": Path(words[-1]).name,
            "mean": ratios.mean(), "spread": 300 * ratios.std(ddof=1) / ratios.mean()}


# figures

def pooled(ratios):
    """Spread about each run's mean, pooled over the runs, with its 95 % interval."""
    ratios = numpy.asarray(ratios, dtype=float)
    runs, units = ratios.shape
    freedom = runs * (units - 1)
    sigma = math.sqrt(((ratios - ratios.mean(axis=1, keepdims=True)) ** 2).sum() / freedom)
    low = sigma * math.sqrt(freedom / stats.chi2.ppf(0.975, freedom))
    high = sigma * math.sqrt(freedom / stats.chi2.ppf(0.025, freedom))
    return sigma, low, high


def pelgrom(gm_id, size):
    """sigma_u in % from the threshold coefficient and the measured gm/Id."""
    return gm_id * A_VT * 1e-3 / math.sqrt(size[0] * size[1]) * 100


def agrees(measured, expected, tolerance):
    """Whether measured lies within tolerance (a fraction) of expected."""
    if not (math.isfinite(measured) and math.isfinite(expected) and expected > 0):
        raise SweepFailed(f"cannot compare {measured} with {expected}")
    return abs(measured / expected - 1) <= tolerance


def worst_stack(head):
    """The corner with the largest stack, and the stack."""
    corner = max(head["corners"], key=lambda corner: head["corners"][corner]["stack"])
    return corner, head["corners"][corner]["stack"]


def choose(matching, heads):
    """The smallest gate area whose ratio_34 spread and stack both meet their limits, then the lower spread."""
    fitting = [size for size in heads
               if spread(matching[size, RATIO_CORNER]["sigma"], 3) <= RATIO_LIMIT
               and worst_stack(heads[size])[1] <= STACK_LIMIT]
    if not fitting:
        raise SweepFailed(f"no size holds ratio_34 within {RATIO_LIMIT} % at {RATIO_CORNER} "
                          f"with a stack of {STACK_LIMIT} V or less")
    return min(fitting, key=lambda size: (size[0] * size[1], spread(matching[size, RATIO_CORNER]["sigma"], 3)))


def hand_gate_ff(size):
    """Gate capacitance of a saturated source in fF, two thirds of its oxide capacitance."""
    oxide_ff_um2 = 3.9 * 8.854e-12 / (OXIDE_NM * 1e-9) * 1e3
    return 2 / 3 * oxide_ff_um2 * size[0] * size[1]


def grid(units):
    """Columns and rows of the nearest square grid that holds the units, with the dummy rings."""
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    return columns + 2 * DUMMY_RINGS, rows + 2 * DUMMY_RINGS


def cell_area():
    """Outline of the drawn unit_source in um²."""
    box = Book().get(UnitSource()).bbox()
    return box.width() * box.height() / 1e6


# bias

def bias_study(chosen, cores):
    """Wake stand-in runs: the chosen unit over the master sizes at five corners, and R6's cases."""
    jobs = {}
    with ThreadPoolExecutor(max(1, cores // 2)) as pool:
        for master in MASTERS:
            out = f"{OUT}/wake_{label(chosen)}_n{master}"
            jobs[chosen, master] = (out, pool.submit(wake_standin.sweep, CORNERS, *chosen, master, out, 2))
        for size, master, _ in R6_CASES:
            out = f"{OUT}/wake_{label(size)}_n{master}"
            jobs[size, master] = (out, pool.submit(wake_standin.sweep, R6_CORNERS, *size, master, out, 2))
        found = {key: (Path(out).name, job.result()) for key, (out, job) in jobs.items()}
    results = {(corner, master): figures for master in MASTERS for corner, figures in found[chosen, master][1].items()}
    return {"runs": found, "master": wake_standin.smallest_master(results, WAKE_LIMIT_NS)}


def span(values, form):
    low, high = min(values), max(values)
    return f"{low:{form}}" if f"{low:{form}}" == f"{high:{form}}" else f"{low:{form}} to {high:{form}}"


def bias_section(chosen, heads, study):
    master = study["master"]
    run, wake = study["runs"][chosen, master]
    corners = heads[chosen]["corners"]
    load = {corner: GATES * corners[corner]["cell_gate_ff"] / 1e3 for corner in CORNERS}
    largest = max(CORNERS, key=load.get)
    gates = ARRAY_UNITS + 1 + master
    whole = {corner: gates * corners[corner]["cell_gate_ff"] / 1e3 for corner in CORNERS}
    tau = [whole[corner] / wake[corner]["gm_master_us"] * 1e3 for corner in CORNERS]
    columns, rows = grid(ARRAY_UNITS + 1)
    area = cell_area()
    active = ARRAY_UNITS + master + VBC_BRANCH_UA + REFERENCE_UA
    below = [size for size in MASTERS if size < master]
    constants = [wake[corner]["t_wake_ns"] / value for corner, value in zip(CORNERS, tau)]
    kicks = [wake[corner]["kick_mv"] for corner in CORNERS]
    lines = [
        "## What follows for the bias",
        "",
        "The wake stand-in (benches/wake_standin.sp) lumps the 680 units of the chosen size on the kit's models, "
        "with their drains at 0.9 V, a master diode of N units fed N uA once PD falls, VBC pulled down from VDD at 40 uA "
        "to the value that puts the sources 100 mV above saturation, and a replica of five unit devices in series at 0.2 uA "
        "that holds VBP in power-down. The drawn cell sits on the same bias as the reference unit. "
        "The wake is the time from PD falling to the last moment the array current leaves 0.1 % of its operating point, "
        "taken from an operating point with PD low. "
        f"A master is sought that recovers the kick within {WAKE_LIMIT_NS / 1000:g} us at every corner, "
        "which leaves the rest of the 2 us wake row to the real bias circuit.",
        "",
        "| Figure | Value | Run |",
        "|---|---|---|",
        f"| VBP capacitance of {GATES} gates of the extracted unit | {load['tt']:.0f} pF at tt, "
        f"{load[largest]:.0f} pF at {largest} | {heads[chosen]['label']} |",
        f"| VBP capacitance of the {gates} gates with that master | {whole['tt']:.0f} pF at tt, "
        f"{whole[largest]:.0f} pF at {largest} | {heads[chosen]['label']} |",
        f"| Kick on VBP as the cascodes turn on | {span(kicks, '.0f')} mV | {run} |",
        f"| Peak array current during the wake | {span([wake[corner]['peak_ua'] / 1000 for corner in CORNERS], '.2f')} mA | {run} |",
        f"| Master that wakes within {WAKE_LIMIT_NS / 1000:g} us at every corner | {master} units | "
        f"wake_{label(chosen)}_n{MASTERS[0]} to _n{MASTERS[-1]} |",
        f"| Master gm | {span([wake[corner]['gm_master_us'] / 1000 for corner in CORNERS], '.2f')} mS | {run} |",
        f"| VBP time constant, capacitance over master gm | {span(tau, '.0f')} ns | {heads[chosen]['label']}, {run} |",
        f"| Wake of the stand-in with that master | {span([wake[corner]['t_wake_ns'] / 1000 for corner in CORNERS], '.2f')} us | {run} |",
        f"| VBP held in power-down against its operating value | {span([wake[corner]['vbp_pd_mv'] for corner in CORNERS], '.1f')} mV | {run} |",
        f"| Active current of the array and bias | {active} uA | |",
        f"| Area of the unit grid | {columns * rows * area / 1e6:.3f} mm² | |",
        "",
        f"The active current is the array's {ARRAY_UNITS} uA, the master's {master} uA, "
        f"the VBC branch at its {VBC_BRANCH_UA} uA of wake-up and the {REFERENCE_UA} uA reference. "
        f"The area is {columns} by {rows} unit cells, the {ARRAY_UNITS} units and the reference on the nearest square grid "
        f"inside {DUMMY_RINGS} rings of dummies, at the {area:.1f} um² outline of the drawn cell. "
        f"The master's {master} cells add {master * area / 1e6:.3f} mm². The switch row, the routing channels and the rings are not counted.",
        "",
        ("Smaller masters (" + ", ".join(map(str, below)) + " units) miss the 1.5 us at one corner or more. " if below else "")
        + f"The wake takes {span(constants, '.1f')} time constants of VBP from PD falling, "
        f"where the capacitance holds the gates of the array, the reference unit and the master. "
        "Design review R6 counts about seven for recovering about 90 % of the current. "
        "A buffer that drives VBP during wake-up, or a charge that cancels the kick, may cost less than this master, "
        "and the bias cell is chosen between them by simulation.",
        "",
        "Per corner, with the chosen master:",
        "",
        "| Corner | VBP load with the master (pF) | Kick (mV) | Peak (mA) | Master gm (mS) | Time constant (ns) | Wake (us) | Held VBP (mV) |",
        "|---|---|---|---|---|---|---|---|",
        *(f"| {corner} | {whole[corner]:.0f} | {wake[corner]['kick_mv']:.1f} | {wake[corner]['peak_ua'] / 1000:.2f} | "
          f"{wake[corner]['gm_master_us'] / 1000:.2f} | {value:.0f} | {wake[corner]['t_wake_ns'] / 1000:.3f} | "
          f"{wake[corner]['vbp_pd_mv']:.1f} |" for corner, value in zip(CORNERS, tau)),
        "",
        f"The long-channel estimate of the gate load, two thirds of the oxide capacitance of {OXIDE_NM} nm "
        f"over {area_name(chosen)} um², is {hand_gate_ff(chosen):.0f} fF, against {heads[chosen]['corners']['tt']['gate_ff']:.0f} fF read from a kit unit "
        f"and {heads[chosen]['corners']['tt']['cell_gate_ff']:.0f} fF from the extracted cell at tt. "
        "The cell's wiring adds the difference between the last two.",
        "",
        "### Against design review R6",
        "",
        "The stand-in was run on R6's cases at its corners. R6 gives one range over tt, ss and ff.",
        "",
        "| Unit | Master | Wake at tt, ss_cold, ff_cold (us) | R6 (us) | Kick (mV) | Run |",
        "|---|---|---|---|---|---|",
    ]
    for size, count, quoted in R6_CASES:
        name, figures = study["runs"][size, count]
        lines.append(f"| {size_name(size)} | {count} | "
                     + ", ".join(f"{figures[corner]['t_wake_ns'] / 1000:.2f}" for corner in R6_CORNERS)
                     + f" | {quoted[0]:g} to {quoted[1]:g} | {span([figures[corner]['kick_mv'] for corner in R6_CORNERS], '.0f')} | {name} |")
    lines += ["", r6_sentence(study), ""]
    if max(kicks) > R6_KICK_MV[1]:
        lines += [f"With the chosen unit the kick, {span(kicks, '.0f')} mV, is larger than the {R6_KICK_MV[0]} to "
                  f"{R6_KICK_MV[1]} mV that R6 read on units of gm/Id 11.4 /V and above, "
                  "so the bias cell's bench must carry the stand-in's kick and not R6's.", ""]
    return lines


def outside(value, low, high):
    """How far value lies outside [low, high], as a fraction of the nearer end; 0 inside."""
    if value < low:
        return (low - value) / low
    if value > high:
        return (value - high) / high
    return 0.0


def r6_sentence(study):
    runs = [(quoted, figures) for size, count, quoted in R6_CASES for figures in study["runs"][size, count][1].values()]
    misses = [outside(figures["t_wake_ns"] / 1000, *quoted) for quoted, figures in runs]
    kicks = [figures["kick_mv"] for _, figures in runs]
    inside = sum(1 for miss in misses if miss == 0)
    sentence = f"Of the {len(misses)} wakes, {inside} lie inside R6's ranges"
    if inside < len(misses):
        sentence += f" and the others within {100 * max(misses):.0f} % of them"
    sentence += (f", and the kicks come to {span(kicks, '.0f')} mV against R6's {R6_KICK_MV[0]} to {R6_KICK_MV[1]} mV. "
                 "The two stand-ins share the array, master, VBC current and replica, and R6 does not give its VBC drive in full, "
                 "so the comparison is meant to catch a factor of two or a wrong sense, not to agree exactly.")
    return sentence


# document

def ratio_name(size):
    ratio = Fraction(str(size[0])) / Fraction(str(size[1]))
    return f"{ratio.numerator}/{ratio.denominator}"


def area_name(size):
    return f"{round(size[0] * size[1], 2):g}"


def size_name(size):
    return f"{size[0]:g} x {size[1]:g} um"


def first_within(matching, heads, series):
    """The smallest size of one series whose ratio_34 spread meets the limit, or None."""
    width, length = series
    members = [size for size in heads if math.isclose(size[0] / size[1], width / length)]
    within = [size for size in members if spread(matching[size, RATIO_CORNER]["sigma"], 3) <= RATIO_LIMIT]
    return min(within, key=lambda size: size[0] * size[1], default=None)


def matching_table(matching, heads, chosen):
    lines = [
        "| W (um) | L (um) | W/L | Gate area (um²) | sigma_u at tt (%) | at ss_cold (%) | at ff_cold (%) | "
        "95 % interval at ff_cold (%) | ratio_34 spread (%) | ratio_23 spread (%) | Runs |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for size in heads:
        sigmas = [matching[size, corner]["sigma"] for corner in MISMATCH_CORNERS]
        cold = matching[size, RATIO_CORNER]
        mark = " (chosen)" if size == chosen else ""
        lines.append(f"| {size[0]:g}{mark} | {size[1]:g} | {ratio_name(size)} | {area_name(size)} | "
                     + " | ".join(f"{sigma:.2f}" for sigma in sigmas)
                     + f" | {cold['low']:.2f} to {cold['high']:.2f} | {spread(cold['sigma'], 3):.2f} | "
                     f"{spread(cold['sigma'], 2):.2f} | CORNER_{label(size)} |")
    return lines


def headroom_table(matching, heads, chosen):
    lines = [
        "| W (um) | L (um) | gm/Id at tt (/V) | at ff_cold (/V) | vdsat at tt (V) | largest vdsat (V) | "
        "Gate load at tt (fF) | Stack (V) | at | Run |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for size in heads:
        corners = heads[size]["corners"]
        high = max(CORNERS, key=lambda corner: corners[corner]["vdsat"])
        corner, worst = worst_stack(heads[size])
        mark = " (chosen)" if size == chosen else ""
        lines.append(f"| {size[0]:g}{mark} | {size[1]:g} | {matching[size, 'tt']['gm_id']:.1f} | "
                     f"{matching[size, RATIO_CORNER]['gm_id']:.1f} | {corners['tt']['vdsat']:.3f} | "
                     f"{corners[high]['vdsat']:.3f} ({high}) | {corners['tt']['gate_ff']:.0f} | {worst:.3f} | {corner} | "
                     f"{heads[size]['label']} |")
    return lines


def series_sentences(matching, heads, chosen):
    """How each W/L fares: its smallest size within the ratio spread, and that size's stack."""
    sentences = []
    for series in SERIES:
        size = first_within(matching, heads, series)
        name = ratio_name(series)
        if size is None:
            sentences.append(f"At W/L = {name} no swept size keeps ratio_34 within {RATIO_LIMIT} %.")
            continue
        corner, worst = worst_stack(heads[size])
        verdict = "which closes" if worst <= STACK_LIMIT else "which misses the limit"
        subject = "the chosen unit" if size == chosen else size_name(size)
        sentences.append(f"At W/L = {name} the smallest size within {RATIO_LIMIT} % is {subject} "
                         f"({area_name(size)} um², gm/Id {matching[size, 'tt']['gm_id']:.1f} /V at tt), "
                         f"whose stack reaches {worst:.3f} V at {corner}, {verdict}.")
    return " ".join(sentences)


def document(matching, heads, chosen, grouped, bias, master):
    width, length = chosen
    area = width * length
    cold, typical, first = matching[chosen, RATIO_CORNER], matching[chosen, "tt"], matching[FIRST, RATIO_CORNER]
    corner, worst = worst_stack(heads[chosen])
    gates = heads[chosen]["corners"]["tt"]["gate_ff"], heads[FIRST]["corners"]["tt"]["gate_ff"]
    predicted = spread(cold["sigma"], 3)
    group_agrees = agrees(grouped["spread"], predicted, GROUP_TOLERANCE)
    estimates = {corner_name: matching[chosen, corner_name]["sigma"] / pelgrom(matching[chosen, corner_name]["gm_id"], chosen)
                 for corner_name in MISMATCH_CORNERS}
    every = [matching[size, corner_name]["sigma"] / pelgrom(matching[size, corner_name]["gm_id"], size)
             for size in heads for corner_name in MISMATCH_CORNERS]

    wake_out = f"{OUT}/wake_{label(chosen)}_n{master}"
    wake_label = Path(wake_out).name
    lines = [
        "<!-- Generated by benches/unit_sizing.py from the runs listed below. Edit the generator, not this file. -->",
        "",
        "# Unit source sizing",
        "",
        "## Design choice",
        "",
        f"The unit source is a pfet_01v8 of W = {width:g} um and L = {length:g} um, {area:g} um² of gate, "
        "under the W = 4 um, L = 0.5 um cascode. "
        f"It is the smallest gate area in the sweep whose predicted three-sigma spread of ratio_34 is at most {RATIO_LIMIT} % "
        f"at {RATIO_CORNER}, with the source {MARGIN * 1000:.0f} mV above its saturation voltage and the stack at "
        f"OUTP = 1.3 V closing at {STACK_LIMIT} V or less at every corner. "
        f"The other {ROW_LIMIT - RATIO_LIMIT:.1f} % of the {ROW_LIMIT:g} % weight rows is left to the systematic error of the layout.",
        "",
        f"At {RATIO_CORNER} sigma_u is {cold['sigma']:.3f} % ({cold['label']}), "
        f"so ratio_34 is predicted to spread by {predicted:.2f} % and ratio_23 by {spread(cold['sigma'], 2):.2f} % "
        "at three sigma. "
        f"The stack is largest at {corner}, {worst:.3f} V ({heads[chosen]['label']}). "
        f"Within the 95 % interval of sigma_u, {cold['low']:.2f} to {cold['high']:.2f} %, the spread lies between "
        f"{spread(cold['low'], 3):.2f} and {spread(cold['high'], 3):.2f} %, so the choice rests on the point estimate. "
        f"At tt sigma_u is {typical['sigma']:.3f} % ({typical['label']}), and a stage-1 element of {STAGE_UNITS[0]} units "
        f"lands near {typical['sigma'] / math.sqrt(STAGE_UNITS[0]):.3f} % against its 0.5 % limit.",
        "",
        f"The first unit, {size_name(FIRST)}, reads sigma_u of {first['sigma']:.2f} % at {RATIO_CORNER} ({first['label']}), "
        f"a predicted ratio_34 spread of {spread(first['sigma'], 3):.2f} %. "
        f"The chosen unit has {area / (FIRST[0] * FIRST[1]):.1f} times its gate area and "
        f"{gates[0] / gates[1]:.1f} times its gate load on VBP, {gates[0]:.0f} fF against {gates[1]:.0f} fF at tt.",
        "",
        series_sentences(matching, heads, chosen)
        + " A lower gm/Id buys matching for less gate area and gate load, and it is bounded by the stack.",
        "",
        "## Bench",
        "",
        f"benches/unit_sizing.sp places {UNITS} identical units (source and cascode) side by side on one VBP "
        "from a replica that is diode-connected through its own cascode and fed by an ideal 1 uA sink. "
        "All units share one VBC, and each drain is held at 0.9 V. "
        f"A control loop sets VBC so that the replica source sits {MARGIN * 1000:.0f} mV above its saturation voltage, "
        "and the generator stops if any run ends more than 1 mV away from that margin. "
        "Each unit's current is printed over the mean of the units in its run, so the common bias error drops out. "
        f"sigma_u is the spread about each run's mean pooled over {SAMPLES} samples and {UNITS} units, "
        f"with {SAMPLES * (UNITS - 1)} degrees of freedom.",
        "",
        "The gate load is read at 100 kHz from a copy of VBP that drives the gate of one unit through its own AC source, "
        "so it holds the source's gate capacitance as the unit is biased, with the cascode's source node free. "
        "The drawn cell has a probe of the same kind. "
        "The four switch pairs of the design are fed their element currents (64, 16, 4 and 1 uA) with OUTP at 1.3 V and D high. "
        "The stack is the source's source-drain voltage, the cascode's saturation voltage and the largest of the four switch drops. "
        f"At {STACK_LIMIT} V or less the cascode keeps at least {(0.5 - STACK_LIMIT) * 1000:.0f} mV above saturation at OUTP = 1.3 V.",
        "",
        f"The mismatch runs use the schematics and the kit's mismatch models with signoff's fixed seeds 1 to {SAMPLES} "
        f"at {', '.join(MISMATCH_CORNERS)}. Every size and corner uses the same seeds, so the sizes differ by their gate area "
        "and gm/Id and not by their draws. The headroom runs are nominal, at all five corners, "
        "on the extracted switch pairs and the extracted cell.",
        "",
        "## Results",
        "",
        f"The ratio spreads are three times sigma_u times sqrt(1/32 + 1/8) for ratio_34 and sqrt(1/128 + 1/32) for ratio_23, "
        f"at {RATIO_CORNER}. In the Runs column CORNER stands for each of {', '.join(MISMATCH_CORNERS)}.",
        "",
        *matching_table(matching, heads, chosen),
        "",
        "gm/Id and vdsat are the replica source's, averaged over the samples for gm/Id and nominal for vdsat. "
        "The gate load is that of one kit unit at tt, nominal. The stack is the largest of the five corners.",
        "",
        *headroom_table(matching, heads, chosen),
        "",
        f"In the tt runs of the chosen size, the drawn cell's own netlist sits on the same bias and carries "
        f"{typical['cell_mean']:.4f} of the units' mean current, with a spread of {typical['cell_sigma']:.2f} % over the samples, "
        "as a unit of the swept size would.",
        "",
        "## Second simulation of the ratio",
        "",
        f"benches/unit_group.sp places {GROUP_UNITS[0]} stage-3 units and {GROUP_UNITS[1]} stage-4 units of the drawn cell "
        "on the replica bias of the element benches (benches/replica_bias.sp), drains at 0.9 V, and prints the mean stage-3 "
        "element current over the mean stage-4 element current. "
        f"Over {SAMPLES} samples at {RATIO_CORNER} ({grouped['label']}) ratio_34 averages {grouped['mean']:.4f} "
        f"and spreads by {grouped['spread']:.2f} % at three sigma, against {predicted:.2f} % predicted from sigma_u. "
        f"The two differ by {100 * abs(grouped['spread'] / predicted - 1):.0f} %, "
        + ("within" if group_agrees else "outside")
        + f" the {GROUP_TOLERANCE * 100:.0f} % asked of the check. "
        f"A sigma from {SAMPLES} samples has a standard error of about {100 / math.sqrt(2 * (SAMPLES - 1)):.0f} %.",
        "",
        "## Hand check against Pelgrom",
        "",
        f"The Pelgrom estimate sigma_u = (gm/Id) A_VT / sqrt(W L) with A_VT = {A_VT:g} mV um and the replica's measured gm/Id "
        "is set beside the sweep for the chosen size.",
        "",
        "| Corner | gm/Id (/V) | Estimate (%) | sigma_u (%) | Ratio |",
        "|---|---|---|---|---|",
        *(f"| {corner_name} | {matching[chosen, corner_name]['gm_id']:.2f} | "
          f"{pelgrom(matching[chosen, corner_name]['gm_id'], chosen):.3f} | {matching[chosen, corner_name]['sigma']:.3f} | "
          f"{estimates[corner_name]:.3f} |" for corner_name in MISMATCH_CORNERS),
        "",
        f"The sweep lands at {min(estimates.values()):.2f} to {max(estimates.values()):.2f} times the estimate for the chosen size, "
        + ("within" if all(abs(value - 1) <= PELGROM_TOLERANCE for value in estimates.values()) else "not all within")
        + f" the {PELGROM_TOLERANCE * 100:.0f} % asked of the check, "
        f"and at {min(every):.2f} to {max(every):.2f} times over all sizes and corners. "
        "The ratio grows as gm/Id falls, where the mismatch of the current factor adds to that of the threshold.",
        "",
        *bias,
        "## Runs",
        "",
        "The generator first runs `python3 -m clinch.build`, then these commands from the project's root. "
        "A run's label is the last part of its folder. The commands are shown for the chosen size at one corner, "
        "and the other mismatch and headroom runs differ only in the corner, ws, ls and the folder.",
        "",
        "| Runs | Command |",
        "|---|---|",
        f"| {RATIO_CORNER}_{label(chosen)} | `{' '.join(mismatch_command(RATIO_CORNER, chosen))}` |",
        f"| {heads[chosen]['label']} | `{heads[chosen]['command']}` |",
        f"| {grouped['label']} | `{grouped['command']}` |",
        f"| {wake_label} | `{' '.join(wake_standin.command(CORNERS, *chosen, master, wake_out, 2))}` |",
    ]
    return "\n".join(lines) + "\n"


def main():
    subprocess.run([sys.executable, "-m", "clinch.build"], cwd=ROOT, check=True, capture_output=True)
    cores = os.cpu_count() or 2

    # sweep
    with ThreadPoolExecutor(max(1, cores // 2)) as pool:
        mismatch_jobs = {(size, corner): pool.submit(mismatch, corner, size) for size in sizes() for corner in MISMATCH_CORNERS}
        headroom_jobs = {size: pool.submit(headroom, size) for size in sizes()}
        matching = {key: job.result() for key, job in mismatch_jobs.items()}
        heads = {size: job.result() for size, job in headroom_jobs.items()}
    for size in heads:
        corner, worst = worst_stack(heads[size])
        print(f"{label(size)}: sigma_u at {RATIO_CORNER} {matching[size, RATIO_CORNER]['sigma']:.3f} %, "
              f"stack {worst:.3f} V at {corner}")

    # committed cell must carry the chosen size
    chosen = choose(matching, heads)
    committed = tuple(value / 1000 for value in UnitSource().source)
    if committed != chosen:
        raise SweepFailed(f"the sweep chose {size_name(chosen)}, and clinch/cells/unit_source.py "
                          f"draws {size_name(committed)}: set its source default to match")
    cell = matching[chosen, "tt"]
    if abs(cell["cell_mean"] - 1) > 3 * cell["sigma"] / 100:
        raise SweepFailed(f"the drawn cell carries {cell['cell_mean']:.3f} of the unit mean at the chosen size")

    # checks and bias
    grouped = group()
    study = bias_study(chosen, cores)
    bias = bias_section(chosen, heads, study)

    DOC.parent.mkdir(exist_ok=True)
    DOC.write_text(document(matching, heads, chosen, grouped, bias, study["master"]))
    print(f"chose {size_name(chosen)} and a {study['master']}-unit master; wrote {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (SweepFailed, subprocess.CalledProcessError) as error:
        sys.exit(f"unit_sizing: {error}")
