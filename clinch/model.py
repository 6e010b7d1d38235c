"""Behavioural model of the four modulators and their elements, and its SNR from the sign-off's weights.

The modulators are digital, so one run of them serves every set of element
weights. Only the final sum of the element currents sees the weights.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STAGES = 4
ELEMENTS = 8

# Nine quantizer levels, -4 to 4. Level q sends 4 + q elements to OUTP and the
# rest to OUTN, so one level is one element moved across, 2 element weights.
LEVELS = 4

# Stage k + 1 is fed 4 (u_k - y_k), the quantization error of stage k scaled
# to fill its range, and its elements weigh a quarter of those of stage k.
# The two factors cancel, so with the output weights 1, 1/4, 1/16 and 1/64
# y_1 + y_2 / 4 + y_3 / 16 + y_4 / 64 = u_1 - (u_4 - y_4) / 64, where
# y_4 - u_4 = NTF e_4 is the bottom stage's shaped quantization noise.
GAIN = 4
UNITS = (64, 16, 4, 1)

# Noise transfer (z - 1)^2 / (z^2 - z + 0.5) in powers of 1/z.
NTF_ZEROS = (1.0, -2.0, 1.0)
NTF_POLES = (1.0, -1.0, 0.5)

# The tone of the paper on a recursive multibit sigma-delta DAC architecture
# (section III) is f/fs = 8.2e-4 at amplitude 0.4. We put it on bin 53 of
# 2^16, f/fs = 8.087e-4, the odd bin nearest 53.7, so that the record holds
# a whole number of cycles and the tone visits every phase. The short form
# of the tests uses bin 13 of 2^14, f/fs = 7.935e-4.
LENGTH = 2**16
TONE_BIN = 53
SHORT_LENGTH = 2**14
SHORT_TONE_BIN = 13
AMPLITUDE = 0.4
OSR = 64

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SAMPLES = 30
RATIOS = ("ratio_12", "ratio_23", "ratio_34")
DEFAULT_RUN = Path("build/signoff/dac/spec")

# SNR of the paper's Table 1, dB FS.
PAPER = {"ideal": 126.0, "mismatch": 120.0, "single stage": 104.0}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


@dataclass
class Modulation:
    """The four stages over one input: a row a stage, and in signs a row an element."""

    levels: np.ndarray
    errors: np.ndarray
    clipped: np.ndarray
    signs: np.ndarray


def stage(signal):
    """One modulator over a signal in quantizer levels: its levels, quantization errors and clipped samples.

    The input is fed forward to the quantizer beside the loop filter's
    output, as in Fig. 2b of the paper on a recursive multibit sigma-delta
    DAC architecture (section II), so the signal transfer is one.
    """
    length = len(signal)
    levels = np.empty(length)
    errors = np.empty(length)
    clipped = np.zeros(length, dtype=bool)
    first = second = 0.0

    # H(z) = (z - 0.5)/(z - 1)^2 = 1/(z - 1) + 0.5/(z - 1)^2, two delaying integrators.
    # A sample is clipped when its quantizer input lies more than half a
    # level beyond the outer levels. The error then holds the clipped part,
    # so y = u + NTF e stays exact.
    for n in range(length):
        quantizer = signal[n] + first + 0.5 * second
        level = np.floor(quantizer + 0.5)
        if abs(level) > LEVELS:
            clipped[n] = True
            level = LEVELS if level > 0 else -LEVELS
        levels[n] = level
        errors[n] = level - quantizer
        second += first
        first += signal[n] - level
    return levels, errors, clipped


def rotate(levels):
    """Data-weighted averaging: signs of the eight elements, +1 on OUTP, for each sample."""
    count = (levels + LEVELS).astype(int)
    pointer = (np.cumsum(count) - count) % ELEMENTS
    offset = (np.arange(ELEMENTS)[:, None] - pointer[None, :]) % ELEMENTS
    return np.where(offset < count[None, :], 1, -1).astype(np.int8)


def modulate(signal):
    """The four stages over a signal in full scale, plus or minus one."""
    levels, errors, clipped, signs = [], [], [], []
    feed = LEVELS * np.asarray(signal, dtype=float)
    for _ in range(STAGES):
        level, error, clip = stage(feed)
        levels.append(level)
        errors.append(error)
        clipped.append(clip.mean())
        signs.append(rotate(level))
        feed = GAIN * (feed - level)
    return Modulation(np.array(levels), np.array(errors), np.array(clipped), np.concatenate(signs))


def ideal_weights():
    """Element currents in units of one unit source, one row a stage."""
    return np.repeat(np.array(UNITS, dtype=float)[:, None], ELEMENTS, axis=1)


def output(modulation, weights):
    """The summed element currents in full scale, for one (4, 8) set of weights or a stack of them.

    Full scale is the mean stage-1 element's eight weights, so that a gain
    error of the whole array does not enter the noise.
    """
    weights = np.asarray(weights, dtype=float)
    flat = weights.reshape(weights.shape[:-2] + (STAGES * ELEMENTS,))
    scale = ELEMENTS * weights[..., 0, :].mean(axis=-1)
    return (flat @ modulation.signs) / scale[..., None]


def tone(length=LENGTH, tone_bin=TONE_BIN, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(length) / length)


def power_spectrum(signal):
    """One-sided power a bin with a periodic Hann window, a sine of amplitude A summing to A^2 / 2."""
    length = signal.shape[-1]
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    spectrum = np.abs(np.fft.rfft(signal * window, axis=-1)) ** 2
    return 2 * spectrum / (length * np.sum(window**2))


def band_noise(signal, tone_bin, osr=OSR):
    """Noise power in the band up to fs / (2 osr), less DC and the tone, each with its Hann neighbours."""
    spectrum = power_spectrum(signal)
    edge = signal.shape[-1] // (2 * osr)
    keep = np.ones(edge + 1, dtype=bool)
    keep[:2] = False
    keep[tone_bin - 1:tone_bin + 2] = False
    return spectrum[..., :edge + 1][..., keep].sum(axis=-1)


def snr(signal, tone_bin, osr=OSR):
    """SNR over the band in dB FS, against a full-scale sine of power 1/2."""
    return 10 * np.log10(0.5 / band_noise(signal, tone_bin, osr))


def over_limit(clipped, limit=0.01):
    """Stages, counted from 1, that clip more than the limit's fraction of their samples."""
    return [index + 1 for index, fraction in enumerate(clipped) if fraction > limit]


def worst(figures):
    """Index of the lowest figure."""
    return int(np.argmin(figures))


def read_log(path):
    """The figures of a command bench's log, one 'name = number' a line."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"no file {path}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not 'name = number': {line[:80]}")
        if match[1] in found:
            raise ValueError(f"{path}:{number}: {match[1]} printed twice")
        found[match[1]] = float(match[2])
    return found


def corner_weights(ratios):
    """Element weights from the three stage ratios, every element of a stage alike, stage 1 at 64."""
    stage_weights = [float(UNITS[0])]
    for name in RATIOS:
        if ratios[name] <= 0:
            raise ValueError(f"{name} = {ratios[name]}")
        stage_weights.append(stage_weights[-1] / ratios[name])
    return np.repeat(np.array(stage_weights)[:, None], ELEMENTS, axis=1)


def sample_weights(figures, path):
    weights = np.empty((STAGES, ELEMENTS))
    for stage_number in range(1, STAGES + 1):
        for index in range(ELEMENTS):
            name = f"s{stage_number}_e{index}_ua"
            if name not in figures:
                raise ValueError(f"no {name} in {path}")
            if figures[name] <= 0:
                raise ValueError(f"{name} = {figures[name]} in {path}")
            weights[stage_number - 1, index] = figures[name]
    return weights


def read_run(folder):
    """Weights of each corner and of each Monte Carlo sample from a sign-off run folder.

    The corners come from weights/CORNER/command.log. The samples come from
    mismatch/tt_sample_N/command.log, since values.csv keeps only the
    statistics of the element rows and not the currents of each sample.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no sign-off run in {folder}, which make writes (name another with SPEC=)")

    corners = {}
    for corner in CORNERS:
        path = folder / "weights" / corner / "command.log"
        figures = read_log(path)
        missing = [name for name in RATIOS if name not in figures]
        if missing:
            raise ValueError(f"no {missing[0]} in {path}")
        corners[corner] = corner_weights(figures)

    names = [path.name.removeprefix("tt_sample_") for path in (folder / "mismatch").glob("tt_sample_*")]
    count = sum(1 for name in names if name.isdigit())
    if count < SAMPLES:
        raise ValueError(f"{SAMPLES} samples needed in {folder / 'mismatch'}, found {count}")
    samples = []
    for number in range(1, count + 1):
        path = folder / "mismatch" / f"tt_sample_{number}" / "command.log"
        samples.append(sample_weights(read_log(path), path))
    return corners, np.array(samples)


def report(folder, length=LENGTH, tone_bin=TONE_BIN):
    """Rows of the SNR table, the clipped fraction of each stage, and the ideal and worst-sample spectra."""
    corners, samples = read_run(folder)
    modulation = modulate(tone(length, tone_bin))

    ideal = output(modulation, ideal_weights())
    rows = [("Ideal elements", snr(ideal, tone_bin), PAPER["ideal"])]
    rows += [(f"Weights bench, {corner}", snr(output(modulation, weights), tone_bin), None)
             for corner, weights in corners.items()]

    # mean of the samples' figures in dB
    sample_outputs = output(modulation, samples)
    sample_snr = snr(sample_outputs, tone_bin)
    lowest = worst(sample_snr)
    rows += [(f"Mismatch bench at tt, mean of {len(samples)} samples", float(np.mean(sample_snr)), PAPER["mismatch"]),
             (f"Mismatch bench at tt, worst (sample {lowest + 1})", float(sample_snr[lowest]), PAPER["mismatch"])]

    # the ideal spectrum is drawn last, over the worst sample's out-of-band noise
    spectra = {f"worst sample ({lowest + 1})": power_spectrum(sample_outputs[lowest]),
               "ideal elements": power_spectrum(ideal)}
    return rows, modulation.clipped, spectra


def markdown(rows, clipped):
    lines = ["| Weights | SNR (dB FS) | Paper's Table 1 (dB FS) |", "|---|---|---|"]
    for name, value, paper in rows:
        lines.append(f"| {name} | {value:.2f} | {'' if paper is None else f'{paper:.0f}'} |")
    lines.append(f"| One stage of 32 elements, not modelled | | {PAPER['single stage']:.0f} |")
    lines += ["", "| Stage | Clipped samples (%) |", "|---|---|"]
    lines += [f"| {index + 1} | {100 * fraction:.3f} |" for index, fraction in enumerate(clipped)]
    return "\n".join(lines)


def plot(spectra, length, path):
    """The output spectra in dB FS a bin, drawn with matplotlib."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise RuntimeError("the spectrum is drawn with matplotlib, which is not installed "
                           "(python3 -m pip install matplotlib)") from None

    frequency = np.arange(length // 2 + 1) / length
    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    for name, spectrum in spectra.items():
        axes.semilogx(frequency[1:], 10 * np.log10(spectrum[1:] / 0.5 + 1e-30), linewidth=0.6, label=name)
    axes.axvline(0.5 / OSR, color="black", linewidth=0.8, linestyle="--", label=f"band edge, OSR {OSR}")
    axes.set_xlabel("f / fs")
    axes.set_ylabel(f"dB FS a bin, Hann window of {length}")
    axes.set_ylim(-200, 0)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, bbox_inches="tight")
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="SNR of the behavioural model from a sign-off run's weights")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help="sign-off run folder of dac.toml's spec")
    parser.add_argument("--plot", help="PNG of the ideal and worst-sample spectra")
    arguments = parser.parse_args()

    rows, clipped, spectra = report(arguments.run)
    print(f"{arguments.run}: tone on bin {TONE_BIN} of {LENGTH}, f/fs = {TONE_BIN / LENGTH:.4g}, "
          f"amplitude {AMPLITUDE}, OSR {OSR}, Hann window\n")
    print(markdown(rows, clipped))
    if arguments.plot:
        plot(spectra, LENGTH, arguments.plot)
        print(f"\nspectrum in {arguments.plot}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
