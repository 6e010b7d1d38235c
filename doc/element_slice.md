# Element slice

## Design

The element slice is one stage-4 element of the array inside both guard
rings. A unit current source feeds a drain bus, and the stage-4 switch pair
(`doc/switch_pair.md`) leads the bus to OUTP, OUTN or the test bus of the
wake-up check. It is the smallest cell that carries a whole element current
path, so its benches check the unit's compliance and the release of an
element under test before the array is drawn. The cell is written by
`clinch/cells/element_slice.py`.

| Device | Kind | W (um) | L (um) | Gate |
|---|---|---|---|---|
| Unit source | pfet_01v8 | 9 | 12 | VBP |
| Cascode | pfet_01v8 | 4 | 0.5 | VBC |
| OUTP switch | pfet_01v8 | 0.42 | 0.15 | gp |
| OUTN switch | pfet_01v8 | 0.42 | 0.15 | gn |
| Test switch | pfet_01v8 | 0.42 | 0.15 | gtest |

The source size comes from the Monte Carlo sizing study in `doc/unit_sizing.md`,
which sizes the unit for the weight ratios of every die.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground, on the n-tap and p-tap rings |
| VBP | input | gate bias of the unit source |
| VBC | input | gate bias of the cascode, at VDD the unit carries no current |
| D | input | element bit, high steers the element to OUTP |
| T | input | test select, high steers the element to TBUS |
| OUTP, OUTN | output | current outputs, 0.5 to 1.3 V |
| TBUS | output | test bus of the wake-up check |

## Layout

The unit source sits above the switch pair with its drain column over the
switch pair's bus, and a met2 column joins the two. The n-tap ring's well
is a band, and the cells' own n-well is filled out to it on the left, right
and top, so the driver's nfets below stay in the substrate inside both
rings. The unit's body tie is strapped on met1 to the n-tap ring, and the
switch pair's p-tap crosses the n-tap ring on met2 to the p-tap ring. The
rings themselves are `clinch/cells/guard_ring.py`, which also builds the
listed cell `guard_ring` as the rings around one unit source.

## Bias in the benches

The benches bias the slice from `benches/replica_bias.sp`, built from kit
devices of the unit's sizes and fed by ideal sources. VBP comes from a
replica unit fed 1 uA and diode-connected across source and cascode, so
that its source sits at the source-drain voltage of the slice's source. VBC
is an ideal source that a `.control` servo sets so that the replica's source
stands 100 mV above its saturation voltage, read as `vdsat` from the model.
The servo reads the replica and not the slice, because the extracted slice's
devices are renumbered. The slice's source has the same gate, current and
cascode gate, so it sits at the same margin. A test holds the replica's
sizes equal to the cell's (`tests/test_benches.py`).

The servo starts with VBC at ground and takes eight steps. From below, the
source stays in saturation and the margin falls almost volt for volt as VBC
rises, so it settles within 0.1 mV at every corner. A start above the answer
puts the source in triode, where `vdsat` no longer describes the device and
the servo runs away.

## Compliance

`benches/slice_compliance.sp` holds D high and T low, sweeps OUTP from 0.5
to 1.3 V in 10 mV steps with OUTN and TBUS at 0.9 V, and prints the current
at OUTP = 0.9 V (`slice_ua`) and the largest minus the smallest current of
the sweep as a share of it (`fs_change_pct`). It then sets D low and does
the same on OUTN. It also prints the replica's margin and the swing of the
drain bus over the OUTP sweep.

The figures are from the extracted slice in the sign-off run of this
landing (`make`, which writes `build/signoff/dac/spec/values.csv`). The bus
swing is printed in the same runs' logs.

| Corner | slice_current (uA) | slice_change_p (%) | slice_change_n (%) | Bus swing (mV) |
|---|---|---|---|---|
| tt | 0.9973 | 0.0436 | 0.0436 | 414 |
| ss_cold | 0.9968 | 0.0277 | 0.0277 | 245 |
| ss_hot | 0.9976 | 0.0503 | 0.0503 | 423 |
| ff_cold | 0.9969 | 0.0371 | 0.0371 | 394 |
| ff_hot | 0.9977 | 0.0570 | 0.0570 | 582 |

The rows ask for a current between 0.95 and 1.05 uA and a change of at
most 0.2 % on each output. The largest change is at ff_hot, below the
0.065 % that finding B4 of the design review gives for 100 mV of margin at
ff 85 C. The first unit (W = 4 um, L = 3 um) changed by 0.065 % there, so
the longer source gains little output resistance, because at 100 mV above
saturation its conductance is set by the edge of saturation more than by
its length.

## Hand calculation of the change

The output conductance of a cascoded source is about gds_c gds_s / gm_c, so
the current change over the 0.8 V sweep is about 0.8 V times that
conductance, over Id. The small-signal parameters are printed by
`benches/slice_operating_point.sp`, which names the slice's devices as in
the schematic and so runs only on it:
`signoff sim signoff/dac.toml slice_operating_point --schematic --corner tt`.
At tt it gives gds_s = 122.4 nS, gds_c = 145.3 nS, gm_c = 16.83 uS,
gmbs_c = 3.82 uS and Id = 0.9997 uA.

    G = 145.3 nS x 122.4 nS / 16.83 uS = 1.057 nS
    dI = 0.8 V x 1.057 nS = 0.846 nA, or 0.085 % of 0.9997 uA

The extracted slice changes by 0.044 %, half of this. Two things account
for it. The cascode's source is about 0.26 V below its well at VDD, so its
gain includes the body effect, and the conductance is
gds_c gds_s / (gm_c + gmbs_c). More importantly, the unit does not see the
whole sweep. The stage-4 switch's gate is at VSS, so it passes 1 uA only
with the bus a threshold above ground. At the low end of the sweep the bus
cannot follow OUTP down, and the switch runs saturated as a third cascode.
The bus moves by 414 mV while OUTP moves by 800 mV.

    G = 145.3 nS x 122.4 nS / (16.83 + 3.82) uS = 0.861 nS
    dI = 0.414 V x 0.861 nS = 0.357 nA, or 0.036 % of 0.9997 uA

This is 0.82 of the simulated change. The rest comes from reading the
conductance at one point, while the cascode's gds grows as its source-drain
voltage shrinks towards the top of the sweep. The same arithmetic on the
figures of the other corners gives 0.79 to 0.87 of the simulated change,
while the first form is 1.4 to 3.4 times too high. The small-signal figures
of all five corners come from
`signoff sim signoff/dac.toml slice_operating_point --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`.

The on switch therefore drops far more than 70 mV when its output is low.
This costs nothing in compliance, and the stack budget is set at
OUTP = 1.3 V, where the switch has the most gate drive.

## Test-bus release

With a driver of two plain inverters an element under test would keep one
output switch on beside the test switch. A good element would then lose
part of its current to OUTP or OUTN, and a dead element would be fed
backwards from OUTP through the two on switches into the test bus, so the
wake-up check would pass it. Our driver holds both output switches off
while T is high.

`benches/test_release.sp` biases the slice as above, then sets T high and
holds TBUS at 0.9 V. For a good element it sweeps the selected output to
0.5 and 1.3 V with the other at 0.9 V, with D high and with D low, and
prints the smallest share of the element current, the sum of the three
output currents, that reaches TBUS (`tbus_share`). For a dead element it
sets VBC to VDD, which turns the cascode off, holds D high, and prints the
largest TBUS current with OUTP at 1.25 and 1.3 V (`tbus_dead_na`). The
figures are from the same sign-off run.

| Corner | tbus_share | tbus_dead (nA) |
|---|---|---|
| tt | 0.999998 | 0.0045 |
| ss_cold | 0.999998 | 0.0045 |
| ss_hot | 0.999997 | 0.0065 |
| ff_cold | 0.999998 | 0.0045 |
| ff_hot | 0.999997 | 0.0065 |

The rows ask for a share of at least 0.999 and at most 10 nA from a dead
element, against the 750 nA of the 75 % threshold of a stage-4 element. Both
figures sit at ngspice's minimum conductance of 1e-12 S across the
junctions rather than at the devices' own leakage, which is why the dead
current barely moves between corners.

A scratch copy of the tt schematic netlist with the plan's two-inverter
driver, run through the same deck before the driver was changed, gave a
share of 0.017 and 7.5 uA on TBUS from a dead element, so the bench tells
the two drivers apart. That copy is not kept in the repository.

## Edges

`benches/slice_edges.sp` biases the slice as above, holds both outputs at
1.3 V and drives D and T through the same edges as `benches/switch_pair.sp`
(`doc/switch_pair.md`), with the real unit in place of an ideal source. It
prints the bus excursion on the D edges and on the T edges, measured as in
that bench, and the cascode's margin, its source-drain voltage less its
saturation voltage, at the operating point and at its lowest over the span
of the D edges and of every T edge. The extracted slice's devices are
renumbered, so the saturation voltage is read at the operating point from
the replica's cascode, which carries the same current at the same gate and
source, and held through the edges.

The test bus sits at 1.3 V, level with the outputs and above the check's
0.7 to 1.1 V. From 0.9 V the bus climbs 0.4 V on its own as T falls, and
an interruption of the current hides in that climb. On the schematic at tt
with the kit's models, the driver whose test switch took gt gave 4.1 mV
with the test bus at 0.9 or 1.1 V and 120.6 mV at 1.3 V, where its cascode
came within 12.4 mV of saturation. The repaired driver gave 5.3, 5.7 and
15.0 mV. These runs were made with the helpers of `tests/test_edges.py`,
which keeps the 1.3 V case as a test.

The figures are from the extracted slice in the sign-off run of commit
fdea9e0. The settled margin and the D-edge figures, which no row reads,
are from the same run's logs.

| Corner | slice_t_glitch (mV) | slice_t_margin (mV) | D-edge glitch (mV) | Settled margin (mV) |
|---|---|---|---|---|
| tt | 13.7 | 119.0 | 4.4 | 132.1 |
| ss_cold | 27.7 | 131.5 | 4.4 | 158.7 |
| ss_hot | 13.4 | 87.4 | 4.5 | 100.2 |
| ff_cold | 14.3 | 156.4 | 4.4 | 170.1 |
| ff_hot | 10.3 | 100.1 | 4.5 | 109.5 |

The rows ask for at most 50 mV on the T edges, the limit of the switch
pairs' glitch rows, and a margin above zero after every T edge, so that
the cascode stays in saturation. The lowest margin is 12.8 mV under the
settled one at ss_hot, where the settled margin is least.
