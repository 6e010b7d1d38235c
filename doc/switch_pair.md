# Switch pair

## Design

Every element's drain bus feeds three pfet_01v8 switches of L = 0.15 um. The
OUTP and OUTN switches steer the element current, and the test switch leads
it to the test bus of the wake-up check. The cell holds the three switches
and their driver, and it is built for each stage as `switch_pair_s1` to
`switch_pair_s4` by `clinch/cells/switch_pair.py`.

| Stage | Element current | Switch W (um) |
|---|---|---|
| 1 | 64 uA | 10 |
| 2 | 16 uA | 2.5 |
| 3 | 4 uA | 0.65 |
| 4 | 1 uA | 0.42 |

The plan started from 8 um for stage 1. At that width the on switch dropped
70.8 mV at ss_cold against the 70 mV of the stack budget, so stages 1 and
2 were widened by a quarter and stage 3 by 30 %. Stage 4 stays at the kit's minimum width.

## Driver

The driver inverts the test select T into gt and the bit D into db. Each
output gate is pulled down through two series nfets by its data input and
gt, and pulled up through two series pfets, one driven by its data input
and one by the other output gate. A third pfet driven by gt pulls it up
while T is high.

| T | D | gp | gn | On |
|---|---|---|---|---|
| 0 | 1 | 0 | 1 | OUTP |
| 0 | 0 | 1 | 0 | OUTN |
| 1 | x | 1 | 1 | TBUS |

An output gate can rise, and its switch turn off, only once the other gate
has fallen and the other switch is on. The element current is therefore
never interrupted, and the cascode above the bus stays in saturation. The
plan's chain of two inverters, with the second driven by the first, did not
do this. On the falling bit its gates crossed at 1.18 V at tt in a
schematic run of the stage-1 pair, both switches were off for a moment and
an ideal 64 uA source pushed the bus to 1.96 V. That run was made with a
scratch deck outside the repository before the driver was changed.

Every driver pfet is 0.42 um wide and 0.35 um long, so that 32 drivers
leak far less than the power-down budget allows (design review B2 and L1).
The nfets are 0.84 um wide and 0.15 um long. The driver also removes the
second review's first case. With T high both output switches are off, so
an element under test neither loses current to an output nor takes current
back from OUTP when it is dead.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| BUS | input | element drain bus |
| D | input | element bit, high steers to OUTP |
| T | input | test select, high steers to TBUS |
| OUTP, OUTN | output | current outputs |
| TBUS | output | test bus of the wake-up check |

## Layout

The nfets of the driver sit in two rows at the lower left over a p-tap
strip, the driver pfets and the switches in two and two rows at the upper
right under an n-tap strip. Between them runs a channel of six met1
tracks (T, D, db, gt, gp and gn). Each gate and each driven diffusion drops
to its track on met2. Because the nfets and the pfets occupy different
columns, no two drops share an x, and the diffusions of the driver rows are
widened so that neighbouring drops keep their spacing. The two switch rows
share the bus through a met3 strap at their top, which leaves met2 free
for the outputs to rise to the array's output straps (`doc/dac_array.md`).
The strap was on met2 until the array's landing.

## Results

The bench `benches/switch_pair.sp` feeds each bus from an ideal current
source of its element current, holds both outputs at 1.3 V, toggles D and
measures the on-switch drop once settled, the voltage at which gp and gn
cross on both edges, and the highest bus voltage while the element is
steered, above its settled level. The figures are from the extracted
netlists in the sign-off run of commit 58f543a (`signoff run
signoff/dac.toml`, which writes `build/signoff/dac/spec/values.csv`), with
the bus strap on met3.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| switch_drop_s1 (mV) | 70 | 43.1 | 58.3 | 45.8 | 41.6 | 35.1 |
| switch_drop_s2 (mV) | 70 | 44.6 | 60.2 | 47.6 | 42.9 | 36.2 |
| switch_drop_s3 (mV) | 70 | 43.3 | 61.9 | 48.4 | 39.3 | 34.0 |
| switch_drop_s4 (mV) | 70 | 17.4 | 24.9 | 20.2 | 15.2 | 13.3 |
| gate_crossing_s1 (mV) | 300 | 9.9 | 5.2 | 13.3 | 6.8 | 17.8 |
| gate_crossing_s4 (mV) | 300 | 12.2 | 8.8 | 14.6 | 9.7 | 16.3 |
| bus_glitch_s1 (mV) | 50 | 3.8 | 5.8 | 4.2 | 3.7 | 3.1 |
| bus_glitch_s4 (mV) | 50 | 8.3 | 9.8 | 9.9 | 7.2 | 7.4 |

Stages 2 and 3 cross between 6 and 16 mV and glitch by at most 10.5 mV.
The drop, crossing and glitch limits are our own. The drop limit is the
switch's share of the 0.5 V stack at OUTP = 1.3 V. The crossing limit keeps
both switches well on while the element changes sides, and the glitch limit
keeps the cascode's margin.

## Leakage

`benches/driver_leakage.sp` gives each stage's switch pair its own supply,
holds T low, the outputs and the test bus at 0.5 V and the bus unfed, as in
power-down, and prints the larger supply current of the two bit values.
The figures are from the same sign-off run.

| Row | Limit (nA) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| driver_leak_s1 | 3 | 0.022 | 0.022 | 0.039 | 0.020 | 0.123 |
| driver_leak_s4 | 3 | 0.022 | 0.022 | 0.029 | 0.020 | 0.113 |

The limit is the 0.1 uA that the power-down budget leaves for drivers and
logic, shared by 32 drivers. At ff_hot the 32 drivers draw about 4 nA.
Below about 0.02 nA the figure is set by ngspice's minimum conductance
across the junctions, so the cold corners and tt show that floor rather
than the devices. The tt run's deck, rerun with `ngspice -b` after
`gmin=1e-15` was added to its `.option` line, gave 0.005 nA for each stage.
