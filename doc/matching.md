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
three names. `mismatch` prints the stage-1 element currents referred to the
sample's mean unit current (full scale over 680), the same as absolute
currents, the three ratios and the full scale. `elements` prints all 32
element currents referred the same way, for the stretch rows and for the
behavioural model. `weights` prints the three ratios and `s1_dev_pct`,
the largest deviation of a stage-1 element from the stage-1 mean.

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
bench therefore takes one of a fixed number of slots, one for every 4 GB of
memory less one, before it starts ngspice.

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

## Not done

The issue's other checks were not made in this landing. The ratios of the
extracted array were not set against the schematic's, no element's
absolute current was set against the master current times its unit count
over the master's, and no test swaps a stage-1 unit with a stage-2 unit in
the placement. The nominal ratio errors, at most 0.03 % on ratio_34 at
ss_cold and ff_cold, were not split into supply and ground drops, bus
voltage and the master's own error. The README's run time of the whole
`.ci/run` on two cores was not measured.
