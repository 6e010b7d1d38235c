"""The behavioural model: its exact cancellation, clipping, the SNR figure, and the reader of a sign-off run."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from clinch import model
from spice_run import ROOT

CASES = Path(__file__).parent / "cases" / "model"

# Stage-1 full scale is four levels, and stage 4's levels weigh 1/64 of stage 1's.
BOTTOM = model.LEVELS * model.GAIN ** (model.STAGES - 1)


def sections(path, word):
    """{key: text} of a fixture whose sections follow lines '# WORD KEY'."""
    found, key = {}, None
    for line in path.read_text().splitlines():
        if line.startswith(f"# {word} "):
            key = line.split()[2]
            found[key] = []
        elif key is not None:
            found[key].append(line)
    return {key: "\n".join(lines) + "\n" for key, lines in found.items()}


@pytest.fixture
def run(tmp_path):
    """A run folder laid out as the sign-off writes it, from the committed fixtures."""
    for corner, text in sections(CASES / "weights.txt", "corner").items():
        (tmp_path / "weights" / corner).mkdir(parents=True)
        (tmp_path / "weights" / corner / "command.log").write_text(text)
    for number, text in sections(CASES / "mismatch_tt.txt", "sample").items():
        (tmp_path / "mismatch" / f"tt_sample_{number}").mkdir(parents=True)
        (tmp_path / "mismatch" / f"tt_sample_{number}" / "command.log").write_text(text)
    return tmp_path


def inputs():
    length = model.SHORT_LENGTH
    return {
        "tone": model.tone(length, model.SHORT_TONE_BIN),
        "ramp": np.linspace(-0.5, 0.5, length),
        "random": np.random.default_rng(15).uniform(-0.5, 0.5, length),
    }


# Exact cancellation

@pytest.mark.parametrize("name", ["tone", "ramp", "random"])
def test_the_sum_is_the_input_and_the_bottom_stage_noise(name):
    signal = inputs()[name]
    modulation = model.modulate(signal)
    shaped = lfilter(model.NTF_ZEROS, model.NTF_POLES, modulation.errors[-1])
    total = model.output(modulation, model.ideal_weights())
    assert np.max(np.abs(total - (signal + shaped / BOTTOM))) < 1e-13
    assert np.max(np.abs(shaped)) > 0.1


@pytest.mark.parametrize("off", [2, 3, 4])
def test_the_identity_fails_with_a_stage_one_percent_off(off):
    signal = inputs()["tone"]
    modulation = model.modulate(signal)
    shaped = lfilter(model.NTF_ZEROS, model.NTF_POLES, modulation.errors[-1])
    weights = model.ideal_weights()
    weights[off - 1] *= 1.01
    residue = model.output(modulation, weights) - (signal + shaped / BOTTOM)

    # the leak is 1 % of the stage's own output
    leak = 0.01 * modulation.levels[off - 1] / (model.LEVELS * model.GAIN ** (off - 1))
    assert np.max(np.abs(residue)) > 1e-5
    assert np.max(np.abs(residue - leak)) < 1e-13


def test_each_stage_rotates_its_levels_over_its_eight_elements():
    modulation = model.modulate(inputs()["random"])
    signs = modulation.signs.reshape(model.STAGES, model.ELEMENTS, -1)
    assert np.array_equal(signs.sum(axis=1), 2 * modulation.levels)

    # each element is used as often as any other, within one rotation
    used = (signs > 0).sum(axis=2)
    assert np.all(used.max(axis=1) - used.min(axis=1) <= 1)


# Clipping

def test_every_stage_clips_under_one_percent_at_the_tone():
    modulation = model.modulate(model.tone())
    assert model.over_limit(modulation.clipped) == []
    assert modulation.clipped[0] == 0


@pytest.mark.parametrize("peak, clipped", [(4.49, 0.0), (4.51, 0.01)])
def test_a_stage_counts_a_sample_past_its_range(peak, clipped):
    signal = np.zeros(100)
    signal[0] = peak
    _, _, flags = model.stage(signal)
    assert flags.mean() == clipped


def test_the_clipping_check_takes_a_stage_just_over_one_percent():
    assert model.over_limit([0.0, 0.0099, 0.0101, 0.01]) == [3]


# SNR

def test_snr_of_a_tone_with_tones_of_known_power():
    length, edge = model.SHORT_LENGTH, model.SHORT_LENGTH // (2 * model.OSR)
    times = np.arange(length) / length
    signal = model.tone(length, model.SHORT_TONE_BIN)

    # in band, the last with its Hann neighbours just inside the edge
    for frequency in (40, edge - 1):
        signal = signal + 1e-5 * np.sin(2 * np.pi * frequency * times)

    # out of band with its neighbours just past the edge, and DC
    signal = signal + 1e-2 * np.sin(2 * np.pi * (edge + 2) * times) + 0.1

    noise = 2 * (1e-5) ** 2 / 2
    assert model.snr(signal, model.SHORT_TONE_BIN) == pytest.approx(10 * np.log10(0.5 / noise), abs=1e-6)


def test_snr_of_a_tone_with_white_noise_of_known_power():
    length, edge = model.LENGTH, model.LENGTH // (2 * model.OSR)
    sigma = 1e-5
    signal = model.tone(length, model.TONE_BIN) + np.random.default_rng(64).normal(0, sigma, length)

    # bins 0 to edge less DC, bin 1 and the tone's three, each sigma^2 2 / length
    noise = sigma**2 * 2 / length * (edge - 4)
    assert model.snr(signal, model.TONE_BIN) == pytest.approx(10 * np.log10(0.5 / noise), abs=0.3)


def test_the_spectrum_puts_a_sine_at_its_power():
    for amplitude, frequency in ((1.0, 53), (0.4, 500)):
        spectrum = model.power_spectrum(amplitude * np.sin(2 * np.pi * frequency * np.arange(model.LENGTH) / model.LENGTH))
        assert spectrum[frequency - 1:frequency + 2].sum() == pytest.approx(amplitude**2 / 2, rel=1e-12)


@pytest.mark.parametrize("figures, expected", [([120.0, 119.0], 1), ([119.0, 120.0], 0)])
def test_the_worst_figure_in_both_orders(figures, expected):
    assert model.worst(figures) == expected


# Reader of a sign-off run

def test_the_reader_takes_the_run_of_718c4b6(run):
    corners, samples = model.read_run(run)
    assert list(corners) == list(model.CORNERS)
    tt = corners["tt"]
    assert tt[0, 0] / tt[1, 0] == pytest.approx(3.999972, rel=1e-12)
    assert tt[2, 0] / tt[3, 0] == pytest.approx(3.999795, rel=1e-12)
    assert samples.shape == (model.SAMPLES, model.STAGES, model.ELEMENTS)
    assert samples[0, 0, 0] == 63.94696
    assert samples[0, 3, 7] == 1.008119


def test_the_reader_fails_without_a_corner(run):
    (run / "weights" / "ss_hot" / "command.log").unlink()
    with pytest.raises(ValueError, match="no file .*ss_hot"):
        model.read_run(run)


def test_the_reader_fails_without_a_ratio(run):
    path = run / "weights" / "ff_cold" / "command.log"
    path.write_text(path.read_text().replace("ratio_23", "ratio_2x"))
    with pytest.raises(ValueError, match="no ratio_23"):
        model.read_run(run)


def test_the_reader_fails_without_an_element(run):
    path = run / "mismatch" / "tt_sample_17" / "command.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("s3_e5_ua")))
    with pytest.raises(ValueError, match="no s3_e5_ua in .*tt_sample_17"):
        model.read_run(run)


def test_the_reader_fails_on_29_samples(run):
    (run / "mismatch" / "tt_sample_30" / "command.log").unlink()
    (run / "mismatch" / "tt_sample_30").rmdir()
    with pytest.raises(ValueError, match="30 samples needed .* found 29"):
        model.read_run(run)


def test_the_reader_fails_on_a_gap_in_the_samples(run):
    (run / "mismatch" / "tt_sample_7").rename(run / "mismatch" / "tt_sample_31")
    with pytest.raises(ValueError, match="no file .*tt_sample_7"):
        model.read_run(run)


@pytest.mark.parametrize("line", ["s1_e0_ua = 63.9x", "Warning: singular matrix", "s1_e0_ua ="])
def test_the_reader_fails_on_a_line_it_cannot_read(run, line):
    path = run / "mismatch" / "tt_sample_3" / "command.log"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ValueError, match="tt_sample_3.*not 'name = number'"):
        model.read_run(run)


def test_the_command_fails_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "clinch.model", str(tmp_path / "spec")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no sign-off run in" in result.stderr


# The short form of the report

def test_the_short_report_of_the_fixture_run(run):
    rows, clipped, spectra = model.report(run, model.SHORT_LENGTH, model.SHORT_TONE_BIN)
    names = [row[0] for row in rows]
    assert names[0] == "Ideal elements"
    assert names[1:6] == [f"Weights bench, {corner}" for corner in model.CORNERS]
    mean, lowest = rows[6][1], rows[7][1]
    assert np.isfinite([row[1] for row in rows]).all()
    assert lowest <= mean
    assert len(clipped) == model.STAGES
    assert len(spectra) == 2
    assert "| One stage of 32 elements, not modelled | | 104 |" in model.markdown(rows, clipped)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_report_names_the_worst_sample_in_both_orders(run, order):
    ideal, skewed = order
    element = run / "mismatch" / "tt_sample_{}" / "command.log"
    text = "".join(f"s{stage}_e{index}_ua = {units}\n"
                   for stage, units in enumerate(model.UNITS, 1) for index in range(model.ELEMENTS))
    element_text = text.replace("s1_e0_ua = 64", "s1_e0_ua = 64.64")
    Path(str(element).format(ideal)).write_text(text)
    Path(str(element).format(skewed)).write_text(element_text)
    rows, _, _ = model.report(run, model.SHORT_LENGTH, model.SHORT_TONE_BIN)
    assert rows[7][0] == f"Mismatch bench at tt, worst (sample {skewed})"


def test_the_plot_says_when_matplotlib_is_missing(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(RuntimeError, match="matplotlib, which is not installed"):
        model.plot({}, model.SHORT_LENGTH, tmp_path / "spectrum.png")
