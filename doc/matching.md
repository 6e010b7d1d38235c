# Matching of the element array

## Design

The specification binds the array's matching after extraction. Each
stage-1 element's sigma over mean is at most 0.5 %, and each ratio of the
mean element currents of two neighbouring stages lies within 4.00 +/- 1 %,
on the nominal array at five corners and at three sigma over 30 samples at
tt, ss_cold and ff_cold. The unit source that these rows size is described
in `doc/unit_sizing.md`, and the array's placement and wiring in
`doc/dac_array.md`.

## Bench

`benches/matching.py` is one command bench that the sign-off runs under
two names. `mismatch` prints all 32 element currents referred to the
sample's mean unit current (full scale over 680), the stage-1 currents
again as absolute currents, the three ratios and the full scale. The
element rows and the behavioural model read it. `weights` prints the
three ratios and `s1_dev_pct`, the largest deviation of a stage-1 element
from the stage-1 mean.

Every element is steered to OUTP, and OUTP, OUTN, TBUS and REF are held at
0.9 V with the bias cell fed 4 uA into IREF. The bench copies the extracted
netlist with a zero-volt source in series with the bus terminal of each of
the 96 switches, so that one operating point gives every element current.
It fails when an element bus does not carry three switches, or when the
sum of the element currents differs from the current of the three outputs
by more than 10 ppm.

The issue asked for five operating points a sample, steering elements to
OUTN and the test bus. On the extracted array each point after the first
costs about 11 s more in ngspice (README, Run time of the array's bench),
which put the 30-sample runs at three corners and the 16-point element
runs at about 370 CPU-minutes. One point costs about 21 s at tt with the
read. At tt on the extracted array of fdea9e0, the one-point currents agree
with the two-a-point currents of `benches/array_currents.sp`: a full scale
of 654.8524 against 654.85 uA, and 61.633 uA for stage-1 element 0 both
ways.

Each extracted run holds about 3 GB. The sign-off starts one run a core,
and eight runs at once were killed for memory on this machine's 23 GB. The
bench therefore takes one of a fixed number of slots, one for every 3.5 GB
of memory less one (five here), before it starts ngspice
(`benches/memory_slots.py`). The array's other decks share the slots.

## Results

The figures are from the sign-off run of the working tree after commit
e387cad, with this bench and fdea9e0's drawing (`signoff run
signoff/dac.toml`, `build/signoff/dac/spec/values.csv`).

Stage-1 sigma over mean, 30 samples:

| Element | tt (%) | ss_cold (%) | ff_cold (%) |
|---|---|---|---|
| s1_e0 | 0.061 | 0.071 | 0.070 |
| s1_e1 | 0.067 | 0.077 | 0.077 |
| s1_e2 | 0.063 | 0.073 | 0.073 |
| s1_e3 | 0.061 | 0.071 | 0.071 |
| s1_e4 | 0.076 | 0.088 | 0.087 |
| s1_e5 | 0.068 | 0.079 | 0.079 |
| s1_e6 | 0.064 | 0.074 | 0.073 |
| s1_e7 | 0.047 | 0.054 | 0.054 |

The limit is 0.5 %. The absolute current of stage-1 element 0, with the
bias chain's error, spreads by 2.79 % at tt (stretch row `s1_abs_sigma_e0`,
0.5 %, missed). That error is common to every element, a gain error of the
full scale, and the referred rows do not see it (design review O2). The
stage-4 element 0 spreads by 0.58 % at tt against the 4 % of its stretch
row.

Nominal ratios and the largest stage-1 deviation:

| Row | Limits | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ratio_12 | 3.96 to 4.04 | 3.99997 | 3.99996 | 3.99998 | 3.99996 | 3.99999 |
| ratio_23 | 3.96 to 4.04 | 3.99994 | 3.99992 | 3.99998 | 3.99983 | 3.99999 |
| ratio_34 | 3.96 to 4.04 | 3.99980 | 3.99971 | 3.99982 | 3.99971 | 3.99988 |
| s1_dev (%) | at most 0.25 | 0.00037 | 0.00042 | 0.00033 | 0.00043 | 0.00033 |

Ratios at three sigma about the mean of 30 samples:

| Row | tt | ss_cold | ff_cold |
|---|---|---|---|
| ratio_mc_12 | 3.9933 to 4.0064 | 3.9922 to 4.0074 | 3.9923 to 4.0073 |
| ratio_mc_23 | 3.9874 to 4.0131 | 3.9854 to 4.0152 | 3.9854 to 4.0150 |
| ratio_mc_34 | 3.9687 to 4.0291 | 3.9637 to 4.0337 | 3.9640 to 4.0335 |

Every row holds at every corner. The narrowest margin is ratio_mc_34 at
ss_cold, whose three-sigma band reaches 0.91 % below and 0.84 % above 4.

## Hand checks

`tests/test_matching.py` holds the 30 tt samples of the mismatch bench
(`tests/cases/matching/mismatch_tt.txt`) against sigma_u = 0.566 % at tt
from the unit sizing study, within 30 %.

| Figure | Estimate | Estimate (%) | Bench (%) |
|---|---|---|---|
| Stage-1 element, mean of the eight | sigma_u / 8 x sqrt(1 - 64/680) | 0.067 | 0.064 |
| ratio_12, one sigma | sigma_u sqrt(1/512 + 1/128), 0.10 sigma_u | 0.056 | 0.055 |
| ratio_23, one sigma | sigma_u sqrt(1/128 + 1/32), 0.20 sigma_u | 0.112 | 0.107 |
| ratio_34, one sigma | sigma_u sqrt(1/32 + 1/8), 0.40 sigma_u | 0.224 | 0.252 |

An element is referred to a full scale that holds its own 64 units, 9.4 %
of the whole, so its referred figure is about 5 % below sigma_u / 8.

## Spread of the 32 elements

The mismatch bench ran 30 samples at tt in a sign-off run of the tree of
the commit that has it print all 32 elements, whose drawing is fdea9e0's.
Each element current is referred to its sample's full scale over 680. The
expected figure is sigma_u over the square root of the element's units,
less its own share of the full scale, with sigma_u = 0.566 %.

| Stage | Units an element | Sigma over mean, least to largest of eight (%) | Mean of eight (%) | Expected (%) | Lowest and highest sample (uA) |
|---|---|---|---|---|---|
| 1 | 64 | 0.047 to 0.076 | 0.064 | 0.067 | 63.889 to 64.105 |
| 2 | 16 | 0.097 to 0.166 | 0.139 | 0.140 | 15.930 to 16.062 |
| 3 | 4 | 0.220 to 0.299 | 0.256 | 0.282 | 3.9728 to 4.0248 |
| 4 | 1 | 0.496 to 0.618 | 0.545 | 0.566 | 0.9854 to 1.0122 |

Without mismatch the elements of a stage differ only through the wiring.
At tt (`benches/matching.py mismatch`, run as the sign-off runs it on the
netlist that `signoff sim` extracted from e8c724f, whose drawing is also
fdea9e0's) the largest deviation from the stage mean is 3.7 ppm in
stage 1, 11.5 ppm in stage 2, 10.1 ppm in stage 3 and 406 ppm in stage 4,
whose elements are single units at different places in the supply grid.

## Ratios against the schematic

The weights bench also runs on the schematic netlist, where each switch
pair is one instance and the ammeter sits at its BUS port
(`signoff sim signoff/dac.toml weights --corner tt --schematic`). It
prints the mean voltage of each stage's buses beside the ratios. The
extracted figures are from the bench run as the sign-off runs it, on the
netlist that `signoff sim signoff/dac.toml weights --corner tt` extracted
from 718c4b6's drawing (`tests/cases/matching/extracted_tt.txt`).

| Figure at tt | Schematic | Extracted |
|---|---|---|
| ratio_12 | 3.999978 | 3.999972 |
| ratio_23 | 3.999899 | 3.999937 |
| ratio_34 | 3.999785 | 3.999795 |
| Stage-1 bus (V) | 1.068139 | 1.072339 |
| Stage-2 bus (V) | 1.061948 | 1.064160 |
| Stage-3 bus (V) | 1.032562 | 1.034654 |
| Stage-4 bus (V) | 0.967249 | 0.968907 |
| s1_e0 (uA) | 61.96191 | 61.63300 |
| Full scale (uA) | 658.3477 | 654.8524 |

The wiring moves no ratio by more than 10 ppm. `tests/test_matching.py`
runs the schematic at tt and holds each extracted ratio to it within
0.01 %.

## Where the ratio error comes from

Every ratio lies below 4 by at most 54 ppm, a hundred and eighty times
inside the 1 % of the rows. Three causes were examined at tt.

The bus voltage takes most of it. A stage with wider switches leaves its
bus lower, and its units, with more voltage across them, carry slightly
more current. Moving OUTP, OUTN, TBUS and REF from 0.9 to 1.0 V on the
schematic (`--at outputs=1.0`) raised the stage-1 bus by 38.4 mV and
lowered s1_e0 from 61.96191 to 61.95958 uA, a relative output conductance
of 980 ppm/V. That conductance times the bus difference of two stages
predicts the schematic's ratios within 20 %.

| Ratio at tt | Bus difference, schematic (mV) | Predicted below 4 (ppm) | Schematic below 4 (ppm) | Bus difference, extracted (mV) | Bus part, extracted (ppm) | Extracted below 4 (ppm) | Supply and ground drops (ppm) |
|---|---|---|---|---|---|---|---|
| ratio_12 | 6.19 | 6.1 | 5.5 | 8.18 | 7.3 | 7.0 | -0.3 |
| ratio_23 | 29.39 | 28.8 | 25.3 | 29.51 | 25.4 | 15.8 | -9.6 |
| ratio_34 | 65.31 | 64.0 | 53.8 | 65.75 | 54.1 | 51.3 | -2.9 |

The bus part of the extracted ratios is the schematic's error per volt of
bus difference times the extracted bus difference. The rest of the
extracted error is put down to the supply and ground drops of the wiring,
which bring ratio_23 10 ppm closer to 4. It is a remainder and not a
separate run.

The master's own error does not reach the ratios. Its 387.4 uA at tt on
the schematic of the bias cell (`signoff sim signoff/dac.toml bias_states
--corner tt --schematic`) against the design's 400 uA sets every unit
alike through VBP and VBC, and so is a gain error of the full scale. A
stage-1 element should carry 64 / 400 of the master's current, 61.984 uA.
The schematic gives 61.962 uA (-0.04 %, the unit's drain at the bus
against the master's at VBP), and the extracted array 61.633 uA (-0.57 %).
Of the 0.53 % between the two, the array's VDD, 0.42 mV below the pin at
tt (`doc/dac_array.md`, Wiring drops), accounts for about 0.39 % at the
unit's gm/Id of 9.2 /V. The rest was not traced. `tests/test_matching.py` holds the schematic within 0.2 % and the
extracted array within 2 % of 64 / 400 of the master's current.

## A stage-1 unit swapped with a stage-2 unit

`tests/cases/matching/unit_swap.patch` moves the outermost unit of s1_0 to
the place of the innermost unit of s2_0 and back. Both views change alike,
and LVS of the patched drawing matched. The patched copy was extracted by
`signoff sim` at tt, and both the drawn and the patched netlists were run
through `benches/matching.py` without mismatch.

| Figure at tt | Drawn | Swapped | Change |
|---|---|---|---|
| s1_e0 (uA of a 1 uA unit) | 63.99983 | 63.99924 | -0.00059 |
| s2_e0 (uA of a 1 uA unit) | 16.00013 | 16.00072 | +0.00059 |
| ratio_12 | 3.999972 | 3.999949 | -0.000023 |
| s1_dev (%) | 0.00037 | 0.00072 | +0.00035 |

The swap moves s1_e0 by 59 steps of its printed resolution and ratio_12
by 23, so the benches see it. It moves no row near its limit, and it is
about a seventieth of the stage-1 element's sigma of 0.041 uA, so no row
can catch it. The
placement check of the ring and placement issue is the check that must.
`tests/test_matching.py` applies the patch to a copy of the library and
requires that exactly these two units trade places, and reads the two
runs above from `tests/cases/matching/unit_swap_tt.txt`. CI does not
extract the patched drawing again, since that takes about five minutes.

## Run time

One run of the bench at tt on the extracted array took 21.2 s of wall
time and 21.2 s of CPU (18.9 s user, 2.3 s system) with 3.1 GB resident.
The first ff_cold sample of mismatch took 74.2 s, 72.1 s of it user time,
where Newton gives way to gmin stepping. The sign-off runs 90 mismatch
samples, 30 elements samples and five weights corners, 125 runs.
