# Behavioural model of the modulators

## Design

The four modulators that drive the array are digital, and `clinch/model.py`
models them sample by sample in numpy. Each is the unity-STF feed-forward
modulator of Fig. 2b of the paper on a recursive multibit sigma-delta DAC
architecture (section II), with the loop filter of its Eq. 6 as design
review O4 reads it, H(z) = (z - 0.5)/(z - 1)^2. Its noise transfer is
(z - 1)^2 / (z^2 - z + 0.5). The quantizer has nine levels, -4 to 4. Level q
sends 4 + q of the stage's eight elements to OUTP and the rest to OUTN, and
data-weighted averaging rotates the chosen elements with a pointer of its
own in each stage.

Full scale, plus or minus one, is four levels of stage 1. Stage k + 1 takes
4 (u_k - y_k), the quantization error of stage k scaled up to fill its
range, and its elements weigh a quarter of those of stage k. The gain and
the weights cancel, so with ideal elements the summed output is

    y_1 + y_2 / 4 + y_3 / 16 + y_4 / 64 = u_1 + NTF e_4 / 64

in levels of stage 1, where e_4 is the quantization error of the bottom
stage. The clipped part of a stage's error stays in e, so the identity
holds also while a stage clips.

The output is the sum of each element's sign times its own weight, so DWA
rotates through unequal elements. It is divided by eight times the mean
stage-1 element, which keeps a gain error of the whole array out of the
noise. The modulators do not depend on the weights, so one run of them
serves every set of weights.

## Weights

The weights come from a sign-off run folder, `build/signoff/dac/spec` by
default (`doc/matching.md` describes the benches).

| Weights | Source | Elements of a stage |
|---|---|---|
| ideal | 64, 16, 4 and 1 units | alike |
| each of tt, ss_cold, ss_hot, ff_cold and ff_hot | ratio_12, ratio_23 and ratio_34 in `weights/CORNER/command.log` | alike, since the bench prints only the ratios and the largest stage-1 deviation |
| 30 Monte Carlo samples at tt | s1_e0_ua to s4_e7_ua in `mismatch/tt_sample_N/command.log` | each its own |

The samples are read from the per-sample logs because `values.csv` holds
only the statistics of each element row. The reader stops with an error on
a missing file, a missing ratio or element, fewer than 30 samples, a gap in
their numbers, or a line that is not "name = number".

## Spectrum and SNR

The paper's tone, f/fs = 8.2e-4 at amplitude 0.4, is put on bin 53 of a
record of 2^16 samples, f/fs = 8.087e-4, the odd bin nearest to it, so that
the record holds a whole number of cycles. The spectrum takes one periodic
Hann window over the whole record. The noise is the power of the bins up to
fs / 128 (OSR 64), less DC, bin 1 and the tone's three bins. SNR is given in
dB FS, against the power of a full-scale sine. The mean over the Monte
Carlo samples is the mean of their figures in dB, and the worst is the
lowest. The paper used 524288 points averaged over two frames.

## Results

The table was printed by `make model` on a sign-off run of the tree of the
commit that reads the samples from the mismatch bench, whose drawing is
fdea9e0's. The spectrum was drawn by `make model
SPEC=/work/ci1/build/signoff/dac/spec PLOT=doc/model_spectrum.png` on the
sign-off run of 718c4b6, whose elements bench printed the same 32 currents
in every sample to the last digit. The table's run took 1.6 s of wall time.

| Weights | SNR (dB FS) | Paper's Table 1 (dB FS) |
|---|---|---|
| Ideal elements | 125.82 | 126 |
| Weights bench, tt | 125.82 |  |
| Weights bench, ss_cold | 125.82 |  |
| Weights bench, ss_hot | 125.82 |  |
| Weights bench, ff_cold | 125.82 |  |
| Weights bench, ff_hot | 125.82 |  |
| Mismatch bench at tt, mean of 30 samples | 122.79 | 120 |
| Mismatch bench at tt, worst (sample 25) | 119.79 | 120 |
| One stage of 32 elements, not modelled | | 104 |

| Stage | Clipped samples (%) |
|---|---|
| 1 | 0.000 |
| 2 | 0.368 |
| 3 | 0.681 |
| 4 | 0.909 |

With ideal elements the model meets the paper's 126 dB FS within 0.2 dB.
The nominal ratios at the five corners leave the SNR unchanged in the
printed digits, since they lie so close to 4 that the leak of each stage's
noise into the band is far below the bottom stage's. The Monte Carlo
samples are limited by element mismatch, shaped to first order by DWA. Their
mean lies 2.8 dB above the paper's 120 dB FS and the worst sample 0.2 dB
below it. The paper assumed 0.1, 0.2, 0.4 and 0.8 % of element mismatch
from stage 1 to stage 4, and the elements of this array spread less
(`doc/matching.md`, Spread of the 32 elements).

Stage 1 does not clip at this amplitude. Stages 2 to 4 clip more the lower
they sit, and stage 4 stays under the 1 % of design review O4 by a small
margin. The SNR is reported and never gated.

![Output spectrum with ideal elements and with the worst Monte Carlo sample](model_spectrum.png)

The spectrum of the worst sample rises above the ideal one at low
frequencies, where the first-order shaped mismatch exceeds the
second-order shaped quantization noise. Out of the band both follow the
bottom stage's quantization noise.

## Tests

`tests/test_model.py` runs in about 5 s and reads the weights of the run
above from `tests/cases/model/`, copies of its logs that the tests write
back into a run folder.

| Test | What it holds |
|---|---|
| `test_the_sum_is_the_input_and_the_bottom_stage_noise` | the identity above to 1e-13 of full scale, for a tone, a ramp and a random input with a fixed seed, with NTF e_4 filtered apart from the model |
| `test_the_identity_fails_with_a_stage_one_percent_off` | stage 2, 3 or 4 at 1.01 times its weight leaves exactly 1 % of that stage's output |
| `test_every_stage_clips_under_one_percent_at_the_tone` | each stage clips under 1 % at the full-length tone |
| `test_a_stage_counts_a_sample_past_its_range`, `test_the_clipping_check_takes_a_stage_just_over_one_percent` | a quantizer input of 4.51 clips and 4.49 does not, and 1.01 % fails the check where 0.99 % and 1 % pass |
| `test_snr_of_a_tone_with_tones_of_known_power`, `test_snr_of_a_tone_with_white_noise_of_known_power` | the SNR against noise of known power, one tone just inside the band edge counted and one just past it not |
| `test_the_report_names_the_worst_sample_in_both_orders`, `test_the_worst_figure_in_both_orders` | the worst sample found whichever of two comes first |
| `test_the_reader_*`, `test_the_command_fails_without_a_run` | the run of 718c4b6 read, and each missing or garbled input refused |
| `test_the_short_report_of_the_fixture_run` | the whole report on 2^14 samples, the tone on bin 13 |
