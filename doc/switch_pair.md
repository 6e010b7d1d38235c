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
and one by the other output gate. While T is high it is pulled up through
two more series pfets, driven by gt and by gtest, the test switch's gate.
The test switch has a gate of its own. An nfet driven by T pulls gtest
down, and two branches of two series pfets pull it up, each driven by T
and by one of the output gates.

| T | D | gp | gn | gtest | On |
|---|---|---|---|---|---|
| 0 | 1 | 0 | 1 | 1 | OUTP |
| 0 | 0 | 1 | 0 | 1 | OUTN |
| 1 | x | 1 | 1 | 0 | TBUS |

An output gate can rise, and its switch turn off, only once another switch
is on. On a D edge that is the other output switch, and on a rising T edge
the test switch, since gtest must fall before the output gates are lifted.
On a falling T edge the test switch turns off only once an output gate has
fallen. The element current is therefore never interrupted, and the
cascode above the bus stays in saturation.

The plan's chain of two inverters, with the second driven by the first, did
not do this on D edges. On the falling bit its gates crossed at 1.18 V at
tt in a schematic run of the stage-1 pair, both switches were off for a
moment and an ideal 64 uA source pushed the bus to 1.96 V. That run was
made with a scratch deck outside the repository before the driver was
changed. The driver before this one kept the rule on D edges only. Its test
switch took gt, which rises as T falls and turned the test switch off
before gp had fallen through its two series nfets (design review R1). The
T-edge part of `benches/switch_pair.sp`, run on the schematic of that
driver at commit 6fb4b30 at ss_cold (`signoff sim signoff/dac.toml
switch_pair --corner ss_cold --schematic`), gave 741 mV on the stage-1 bus
and 423 mV on the stage-4 bus on the falling T edges.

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

The nfets of the driver sit in three rows at the lower left over a p-tap
strip, the driver pfets and the switches in two and two rows at the upper
right under an n-tap strip. Between them runs a channel of seven met1
tracks (T, D, db, gt, gtest, gp and gn). Each gate and each driven
diffusion drops to its track on met2. Because the nfets and the pfets
occupy different columns, no two drops share an x, and the diffusions of
the driver rows are widened so that neighbouring drops keep their spacing.
The two switch rows share the bus through a met3 strap at their top, which
leaves met2 free for the outputs to rise to the array's output straps
(`doc/dac_array.md`). The strap was on met2 until the array's landing.

The test switch's gate and its six devices made the cell 22.4 um wide,
from 16.3 um, and the array's switch row takes them at a pitch of 23.1 um.

## Results

The bench `benches/switch_pair.sp` feeds each bus from an ideal current
source of its element current, holds both outputs at 1.3 V and the test
bus at 0.9 V, toggles D and measures the on-switch drop once settled, the
voltage at which gp and gn cross on both edges, and the highest bus voltage
while the element is steered, above its settled level. It then toggles T
eight times, rising and falling with D low, with D high, and with D rising
and falling on the same edge. For each T edge it takes the highest bus
from 1 ns before the edge to 19 ns after it, above the higher of the
settled levels 1 ns before and 18 ns after, and prints the greatest of the
rising edges, of the falling edges and of both (`t_glitch_s1_mv` and so
on). A measure that fails inside the loop would keep the vector of the
edge before, so the deck marks each vector first and prints no T-edge
figure while a mark is left.

The figures are from the extracted netlists in the sign-off run of commit
fdea9e0 (`signoff run signoff/dac.toml`, which writes
`build/signoff/dac/spec/values.csv`). The rising and falling parts are
from the same run's logs.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| switch_drop_s1 (mV) | 70 | 43.1 | 58.3 | 45.8 | 41.6 | 35.1 |
| switch_drop_s2 (mV) | 70 | 44.6 | 60.2 | 47.6 | 42.9 | 36.2 |
| switch_drop_s3 (mV) | 70 | 43.3 | 61.9 | 48.4 | 39.3 | 34.0 |
| switch_drop_s4 (mV) | 70 | 17.4 | 24.9 | 20.2 | 15.2 | 13.3 |
| gate_crossing_s1 (mV) | 300 | 7.2 | 4.6 | 9.8 | 5.1 | 12.4 |
| gate_crossing_s4 (mV) | 300 | 11.2 | 7.9 | 13.6 | 8.8 | 14.9 |
| bus_glitch_s1 (mV) | 50 | 3.7 | 5.6 | 4.1 | 3.6 | 3.0 |
| bus_glitch_s4 (mV) | 50 | 7.0 | 8.5 | 8.4 | 6.0 | 6.3 |
| t_glitch_s1 (mV) | 50 | 8.2 | 12.2 | 9.0 | 8.0 | 6.7 |
| t_glitch_s2 (mV) | 50 | 14.2 | 19.4 | 15.6 | 13.2 | 11.8 |
| t_glitch_s3 (mV) | 50 | 17.0 | 22.1 | 19.3 | 14.6 | 14.3 |
| t_glitch_s4 (mV) | 50 | 17.1 | 20.7 | 20.0 | 14.5 | 14.8 |

Stages 2 and 3 cross between 6 and 15 mV and glitch by at most 9.6 mV on
D edges. The T-edge figure is set by the rising edges at every corner,
and the falling edges, on which the old driver failed, stay at 1.2 to 13.1
mV. The rising-edge excursion is feedthrough. In a schematic run of the
stage-1 pair at tt with D low, T's edge lifted gtest to 1.92 V through the
overlap of its pull-down for about 50 ps, and the bus peaked 15 ps after
the edge, 2 mV above its level, before the test switch took it down. The drop, crossing and glitch limits are our own.
The drop limit is the switch's share of the 0.5 V stack at OUTP = 1.3 V.
The crossing limit keeps both switches well on while the element changes
sides, and both glitch limits keep the cascode's margin.

`tests/test_edges.py` applies `tests/cases/switch_pair/test_switch_first.patch`,
which gives the test switch gt again, to a copy of the library, and runs
the deck on both drivers with the kit's tt models. The copy fails the
T-edge row of every stage and the repaired driver holds them.

## Leakage

`benches/driver_leakage.sp` gives each stage's switch pair its own supply,
holds T low, the outputs and the test bus at 0.5 V and the bus unfed, as in
power-down, and prints the larger supply current of the two bit values.
The figures are from the same sign-off run.

| Row | Limit (nA) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| driver_leak_s1 | 3 | 0.024 | 0.024 | 0.043 | 0.022 | 0.154 |
| driver_leak_s4 | 3 | 0.024 | 0.024 | 0.033 | 0.022 | 0.144 |

The limit is the 0.1 uA that the power-down budget leaves for drivers and
logic, shared by 32 drivers. At ff_hot the 32 drivers draw about 5 nA.
Below about 0.02 nA the figure is set by ngspice's minimum conductance
across the junctions, so the cold corners and tt show that floor rather
than the devices. The tt deck of the sign-off run of commit 58f543a, rerun
with `ngspice -b` after `gmin=1e-15` was added to its `.option` line, gave
0.005 nA for each stage.
