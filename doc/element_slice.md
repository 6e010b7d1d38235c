# Element slice

## Design

The element slice is one stage-4 element of the array. A unit current
source feeds a drain bus, and three pfet switches lead from the bus to OUTP,
OUTN and the test bus of the wake-up check. It is the smallest cell that
carries a whole element current path, so its benches check the unit's
compliance and the release of an element under test before the array is
drawn. The netlist is written by `clinch/cells/element_slice.py`.

| Device | Kind | W (um) | L (um) | Gate |
|---|---|---|---|---|
| Unit source | pfet_01v8 | 3 | 3 | VBP |
| Cascode | pfet_01v8 | 4 | 0.5 | VBC |
| OUTP switch | pfet_01v8 | 0.42 | 0.15 | gp |
| OUTN switch | pfet_01v8 | 0.42 | 0.15 | gn |
| Test switch | pfet_01v8 | 0.42 | 0.15 | gt |

The driver in `clinch/cells/switch_pair.py` inverts T into gt and builds gp
and gn from two NAND gates that are both gated by gt. With T low, gp is the
inverse of D and gn follows D, so a high bit turns the OUTP switch on and
the OUTN switch off. With T high, gt is low and turns the test switch on,
while both output gates are held high and both output switches are off
whatever D is.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| VBP | input | gate bias of the unit source |
| VBC | input | gate bias of the cascode, at VDD the unit carries no current |
| D | input | element bit, high steers the element to OUTP |
| T | input | test select, high steers the element to TBUS |
| OUTP, OUTN | output | current outputs, 0.5 to 1.3 V |
| TBUS | output | test bus of the wake-up check |

## Bias in the benches

Both benches bias the slice in the same way, from kit devices of the unit's
sizes and ideal sources. VBP comes from a replica unit fed 1 uA. The replica
is diode-connected across the source and cascode together, with the source's
gate on the cascode's drain, so that its source sits at nearly the same
source-drain voltage as the slice's source. VBC is an ideal source that a
`.control` servo sets so that the slice's source stands 100 mV above its
saturation voltage, read as `vdsat` from the model, with D high and OUTP at
0.9 V.

The servo starts with VBC at ground and takes eight steps. From below, the
source stays in saturation and the margin falls almost volt for volt as VBC
rises, so it settles within 0.1 mV at every corner. A start above the answer
puts the source in triode, where `vdsat` no longer describes the device and
the servo runs away.

## Compliance

`benches/slice_compliance.sp` holds D high and T low, sweeps OUTP from 0.5
to 1.3 V in 10 mV steps with OUTN and TBUS at 0.9 V, and prints the current
at OUTP = 0.9 V (`slice_ua`) and the largest minus the smallest current of
the sweep as a share of it (`fs_change_pct`). It then sets D low and does the
same on OUTN (`slice_n_ua`, `fs_change_n_pct`). At the operating point it
also prints the source's margin, the gm and gds of both devices and the
swing of the drain bus over the OUTP sweep, for the hand calculation below.

Each figure below comes from
`signoff sim signoff/dac.toml slice_compliance --schematic --corner CORNER --out build/benches/slice_compliance_CORNER`,
with CORNER the corner of its row. All are on the schematic netlist.

| Corner | slice_ua | fs_change_pct | slice_n_ua | fs_change_n_pct | Margin (mV) |
|---|---|---|---|---|---|
| tt | 0.99971 | 0.0476 | 0.99971 | 0.0476 | 100.0 |
| ss_cold | 0.99951 | 0.0288 | 0.99951 | 0.0288 | 100.0 |
| ss_hot | 0.99974 | 0.0564 | 0.99974 | 0.0564 | 100.0 |
| ff_cold | 0.99969 | 0.0396 | 0.99969 | 0.0396 | 100.0 |
| ff_hot | 0.99982 | 0.0653 | 0.99982 | 0.0653 | 100.0 |

The rows ask for a slice current between 0.95 and 1.05 uA and a change of at
most 0.2 % on each output, and all five corners meet them. The largest
change is at ff_hot, close to the 0.065 % that finding B4 of the design
review gives for 100 mV of margin at ff 85 C.

## Hand calculation of the change

The output conductance of a cascoded source is about gds_c gds_s / gm_c, so
the current change over the 0.8 V sweep is about 0.8 V times that
conductance, over Id. At tt the bench prints gds_s = 137.9 nS,
gds_c = 143.9 nS, gm_c = 16.82 uS, gmbs_c = 3.84 uS and Id = 0.9997 uA.

    G = 143.9 nS x 137.9 nS / 16.82 uS = 1.179 nS
    dI = 0.8 V x 1.179 nS = 0.943 nA, or 0.094 % of 0.9997 uA

The simulated change is 0.048 %, half of this, which is outside the factor
of 1.5 that was expected. Two things account for it.

The cascode's source is about 0.26 V below its well at VDD, so its gain
includes the body effect, and the conductance is gds_c gds_s / (gm_c + gmbs_c).

    G = 143.9 nS x 137.9 nS / (16.82 + 3.84) uS = 0.960 nS

The larger effect is that the unit does not see the whole sweep. The
stage-4 switch is 0.42 um wide and its gate is at VSS, so its source-gate
voltage is the bus voltage itself, and it passes 1 uA only with the bus near
its threshold. At the low end of the sweep the bus cannot follow OUTP down,
and the switch runs saturated in weak inversion as a third cascode. The bus
moves by 413 mV (`bus_swing_mv`) while OUTP moves by 800 mV.

    dI = 0.413 V x 0.960 nS = 0.397 nA, or 0.040 % of 0.9997 uA

This is 0.83 of the simulated change. The rest comes from reading the
conductance at one point, while the cascode's gds grows as its source-drain
voltage shrinks towards the top of the sweep. The table below repeats the
arithmetic at every corner on the figures that each run prints. The bus
swing is smallest at ss_cold, where the switch's threshold is highest, and
largest at ff_hot.

| Corner | gds_s (nS) | gds_c (nS) | gm_c (uS) | gmbs_c (uS) | Bus swing (mV) | 0.8 V x gds_c gds_s / gm_c (%) | Bus swing x gds_c gds_s / (gm_c + gmbs_c) (%) | Simulated (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 137.9 | 143.9 | 16.82 | 3.84 | 413 | 0.094 | 0.040 | 0.048 |
| ss_cold | 143.0 | 182.0 | 20.79 | 4.49 | 244 | 0.100 | 0.025 | 0.029 |
| ss_hot | 136.1 | 143.0 | 14.59 | 3.45 | 422 | 0.107 | 0.046 | 0.056 |
| ff_cold | 143.4 | 153.2 | 20.96 | 4.57 | 393 | 0.084 | 0.034 | 0.040 |
| ff_hot | 136.5 | 126.8 | 14.67 | 3.50 | 581 | 0.094 | 0.055 | 0.065 |

The on switch therefore drops far more than 70 mV when its output is low.
This costs nothing in compliance, and the stack budget is set at
OUTP = 1.3 V, where the switch has the most gate drive.

## Test-bus release

With a driver of two plain inverters, an element under test would keep one
output switch on beside the test switch. A good element would then leak part
of its current into OUTP or OUTN, and a dead element would be fed backwards
from OUTP through the two on switches into the test bus, so the wake-up check
would pass it. Our driver holds both output switches off while T is high.

`benches/test_release.sp` biases the slice as above, then sets T high and
holds TBUS at 0.9 V. For a good element it sweeps the selected output to
0.5 and 1.3 V with the other at 0.9 V, with D high and with D low, and prints
the smallest ratio of the TBUS current to the unit's current, taken as the
cascode's drain current from the model (`tbus_share`). For a dead element it
sets VBC to VDD, which turns the cascode off, holds D high, and prints the
largest TBUS current with OUTP at 1.25 and 1.3 V (`tbus_dead_na`).

Each figure below comes from
`signoff sim signoff/dac.toml test_release --schematic --corner CORNER --out build/benches/test_release_CORNER`,
with CORNER the corner of its row.

| Corner | tbus_share | tbus_dead_na |
|---|---|---|
| tt | 1.000004 | 0.00455 |
| ss_cold | 1.000003 | 0.00455 |
| ss_hot | 1.000004 | 0.00455 |
| ff_cold | 1.000004 | 0.00455 |
| ff_hot | 1.000004 | 0.00456 |

The rows ask for a share of at least 0.999 and at most 10 nA from a dead
element, against the 750 nA of the 75 % threshold of a stage-4 element, and
all five corners meet them. Both figures are set by ngspice's minimum
conductance of 1e-12 S across the junctions rather than by the devices,
which is why the dead current is the same at every corner and the share
reads a few parts per million above one. The `run.sp` of the tt and ff_hot
runs, rerun with `ngspice -b` after `.option gmin=1e-15` was added, gave a
share of 1.000000 and a dead current of 0.055 pA at tt and 0.065 pA at
ff_hot.

## Status

All rows of the slice hold on the schematic. Its layout is not drawn yet, so
the rows have not run on an extracted netlist, and in a whole `signoff run`
they fail as having no layout.
