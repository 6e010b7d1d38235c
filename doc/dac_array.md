# Element array

## Design

`dac_array` is the central block of the converter: the 680 unit sources of
the 32 elements and the reference unit in one common-centroid array, a
switch pair with its driver for each element, the bias cell, and the
rings. It is written by `clinch/blocks/dac_array.py` from the placement of
`clinch/placement.py`, the unit array of `clinch/cells/unit_array.py` and
the router of `clinch/route.py`. A row-ordered copy, `dac_array_rows`, is
built from the same code with the units filled element by element. It is
never signed off and serves the gradient study.

| Part | Count | Cell |
|---|---|---|
| Active units | 680, and the reference unit | `unit_source` |
| Dummy units, gates and drain at VDD | 276 | `unit_dummy` |
| Switch pairs with drivers | 8 of each stage | `switch_pair_s1` to `s4` |
| Bias and power-down | 1, with its master of 400 units | `bias` |

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V on a met5 strap along the top, ground on the p-tap ring |
| OUTP, OUTN | output | current outputs on met3 straps, compliance 0.5 to 1.3 V |
| TBUS | output | test bus of the wake-up check, on a met3 strap |
| REF | output | drain of the reference unit, on its met3 channel track |
| IREF | input | 4 uA sourced into the pin by the chip's reference, which steps on as PD falls and puts at most 0.35 pF on the pin |
| PD | input | power-down, active high |
| D1_0 ... D4_7 | input | one bit per element, stage first, high steers to OUTP |
| T1_0 ... T4_7 | input | one test select per element, high steers to TBUS |

The data and test-select pins are labelled on the met1 input tracks of each
switch pair, inside the ground ring. The wake-up check will add its own
select decoder in front of the T pins.

## Placement

The active grid has 25 columns and 29 rows at a pitch of 15.6 by 11.36 um,
which makes it about square. The bias master uses the same pitch. The
reference unit is at the centre. Every other position is taken together
with its mirror through the centre, as a point-symmetric pair, so that
every element of two or more units is centred exactly on the reference
unit and a linear gradient cancels in each element and in each stage. The
pairs are ranked by their distance from the centre in half-widths of the
grid, and the nearest 340 hold the 680 active units. The 22 pairs left
over lie in the grid's corners and hold dummies. Two rows and columns of
dummies surround the grid.

A bowl or a saddle of threshold cancels in no pair, so the stages share
their radii and every element samples every direction (design review R8).
Stages 3 and 4 take one ring of 20 pairs at the grid's rms radius, one
pair at each of 20 evenly spaced angles, and every fifth pair of the ring
belongs to stage 4. The other 320 pairs are cut by radius into eight
shells of 40. Within a shell, taken by angle, every fifth pair goes to
stage 2 and the rest to stage 1, and each stage deals its pairs to its
elements round-robin. A stage-1 element thus gets four pairs of each
shell, 45 degrees apart, and a stage-2 element one. The dealing turns by
three elements from one shell to the next, so that no element keeps its
angles. `clinch/placement.py` writes the placement.

The stage-4 units no longer stand around the reference unit. Two stage-4
elements form each point-symmetric pair, so the stage's mean still
cancels a linear gradient, but a single stage-4 element now sees one. A
stage-4 element weighs 1/64 of a stage-1 element, and its errors are shaped
by the stage's own data-weighted averaging. The architecture's placement
check still asks for each stage-4 unit next to the array's centre, which
this placement no longer meets. That check is pending as
`clinch:check:placement` and has to test the ring instead.

Round-robin dealing puts more elements in each column than the wedges did.
The busiest column of the common-centroid array holds 16 elements, the
reference unit included, and that of the row-ordered copy 17, against 22
spine slots, of which every column keeps at least 20 clear of the drops.

### Gradient sensitivity

The tables give, per millivolt of threshold at the active grid's edge, the
largest deviation of a stage-1 and of a stage-4 element from its stage
mean and the error of each stage ratio, in %. They are computed from the
placed coordinates with the unit's gm/Id of 9.2 /V at tt by
`clinch/gradients.py` (`python3 -m clinch.gradients`). The linear
gradients are 1 mV at x or y = +/-1, the squares 1 mV at the edge's middle,
the saddle 1 mV at the corners, and the radial bowl is the sum of the two
squares.

| Gradient | s1 element | ratio_12 | ratio_23 | ratio_34 | s4 element |
|---|---|---|---|---|---|
| linear x | +0.000 | +0.000 | +0.000 | +0.000 | +0.767 |
| linear y | +0.000 | +0.000 | +0.000 | +0.000 | +0.723 |
| x squared | +0.006 | -0.007 | -0.004 | -0.004 | +0.323 |
| y squared | -0.011 | -0.005 | +0.002 | +0.011 | -0.292 |
| xy saddle | +0.004 | +0.000 | +0.000 | +0.000 | +0.307 |
| radial | +0.009 | -0.012 | -0.003 | +0.007 | -0.040 |

The row-ordered copy fills the same positions element by element.

| Gradient | s1 element | ratio_12 | ratio_23 | ratio_34 | s4 element |
|---|---|---|---|---|---|
| linear x | -0.081 | -0.036 | +0.029 | -0.350 | -0.268 |
| linear y | +0.611 | +0.849 | +0.240 | +0.055 | +0.000 |
| x squared | -0.093 | +0.027 | +0.074 | +0.050 | +0.246 |
| y squared | +0.539 | -0.211 | -0.378 | -0.106 | +0.000 |
| xy saddle | -0.058 | +0.011 | -0.021 | +0.361 | +0.268 |
| radial | +0.446 | -0.184 | -0.304 | -0.055 | +0.246 |

The same calculation on the wedge placement of commit 1b20c1a gives the
figures of design review R8: a stage-1 element deviates 0.334 % per mV
under x squared, 0.342 % under y squared and 0.405 % under the saddle, and
the radial bowl moves ratio_12 by 0.568 % and ratio_23 by 0.139 %. The
round-robin placement meets the review's aims of 0.05 % for the element
and 0.1 % for each ratio in every second-order entry. The largest are
0.011 % for the stage-1 element under y squared and 0.012 % for ratio_12
under the radial bowl. What it gives up is the
stage-4 element's immunity to a linear gradient, 0.77 % per mV against
0.08 % before.

## Routing

The router works on fixed tracks. Each row carries VBC and VBP on met2,
through a via on each active unit's gate pad, to met3 straps at both ends
of the array. Each unit's drain jogs on met2 to its element's met3 spine,
which runs down its column to below the n-tap ring. A column has 22 spine
slots, less those kept clear of a switch pair's drop below, and the router
refuses a placement whose column needs more.

Below the array the spines change to met2 and land on one met3 track for
each element in the gathering channel. From each track a met2 drop falls
past the OUTP, OUTN and TBUS straps to the bus via of its switch pair,
whose outputs rise on met2 to their straps. The switch pairs stand in one
row at a pitch of 23.1 um with their tops aligned, so that their n-taps
share one VDD rail. The pitch was 16.9 um until the test switch got a gate
of its own (`doc/switch_pair.md`). The wider row still fits inside the
block's outline. Summed over the capacitors of the extracted netlists of
6fb4b30 and of the sign-off run of fdea9e0, the 32 element buses carry
23.63 and 24.11 pF, most of the difference on stage 4 (0.83 and 1.12 pF),
and OUTP 0.18 and 0.21 pF. `signoff sim signoff/dac.toml array_currents
--corner tt` on the extracted array of fdea9e0 gave a full scale of 654.85
uA and 61.633 uA for each stage-1 element, against 654.86 and 61.633 uA on
the 16.9 um row. The other figures below the Layout section were made on
the 16.9 um row. The bias cell sits to the right of the array, and its
VBP and VBC tracks run out on met3 to the array's right-hand straps, VBC
passing under the VBP strap on met2.

## Supply

The sign-off simulates a netlist in which every node that is no device
terminal has been folded into its neighbours, and a star of resistors
becomes a mesh among its arms. A supply drawn as a mesh, or as rails fed at
both ends, therefore comes out as dense blocks of resistors spread over
many decades, while a tree stays sparse. The supply of the array is drawn
as a tree.

- Each unit, dummies included, has one via stack from its tap to a met4
  stripe along its row, on a short met1 bridge into the gap on its right.
  No met1 rail joins the taps of a row.
- The stripes meet a met5 trunk of 40 um over the middle column, two via4
  to a row, and the trunk meets the met5 strap along the top of the block.
  The bias cell's trunk meets the same strap. The VDD pin divides the
  strap between the two trunks in the inverse ratio of their currents,
  651 uA and 421 uA at tt, so that the strap drops alike to the array and
  to the master.
- Each unit has its own n-well at the well spacing from its neighbours',
  and its tap one contact. In one shared well Magic's extraction joins
  every tap through the well, which closes a loop through every pair of
  units.
- The n-tap ring is tied to VDD once, at the first dummy of the middle
  row.
- The source's drain and the cascode's source share one uncontacted
  diffusion, so the middle node of each unit carries no metal.

The bias master is drawn the same way, inside an n-tap ring of its own
that keeps the substrate between its wells off VSS (`doc/bias.md`).

The bias cell's ground leaves on its own met1 strap, 20 um wide like the
VDD strap, which runs under the mirror's 268 um rail from its left end to
the block's right edge. Fingers 1 um wide every 10 um join the rail to the
strap across a 1 um gap, which keeps the rail's neighbours clear of the
spacing that met1 wider than 3 um needs. The VSS pin is the strap's last
20 um, and the outer p-tap ring meets the strap only there, so that the
ring carries no current of the bias cell. Before, the rail reached the
ring's right side and the pin sat on the ring's top edge, and the bias
cell's 429 uA flowed round the ring's 0.29 um of met1 (design review R10).
With the strap, the full scale of the extracted array at tt rose from
648.48 uA to 654.91 uA, both read with KLU at reltol 1e-4 before the VBC
diode was widened (First bench below).

The counts below were read by `python3 benches/supply_network.py
build/extracted/dac_array.spice` from `signoff extract signoff/dac.toml
dac_array`, at commit 12e39b6, at commit 1b20c1a, which first drew the
tree, at commit 5741b41, the round-robin placement, and on the bias ground
strap of this commit. Magic's counts vary by a few tens of elements from
run to run.

| Netlist | Resistors | Capacitors | VDD resistors, nodes, largest degree | VSS resistors, nodes, largest degree | Values on VDD (Ohm) |
|---|---|---|---|---|---|
| 12e39b6, rows fed at both ends | 179,423 | 39,256 | 132,698, 3,636, 692 | 14,673, 1,008, 108 | 0.066 to 9.2e14 |
| 1b20c1a, tree, separate wells, shared middle diffusion | 46,454 | 32,165 | 15,740, 6,329, 25 | 16,206, 1,043, 113 | 0.018 to 2.5e9 |
| 5741b41, round-robin placement | 46,569 | 34,314 | 15,804, 6,328, 29 | 16,206, 1,043, 113 | 0.018 to 3.6e9 |
| bias ground strap | 47,146 | 34,189 | 15,804, 6,328, 29 | 16,854, 1,034, 119 | 0.018 to 3.6e9 |

VDD is now sparse. VSS is not, because the substrate is one resistive
sheet in Magic's extraction that touches every p-tap of the switch row,
the bias cell and the outer ring, and it folds into dense blocks among
them. We found no drawing of the VSS taps that avoids it. It costs the
solver little: on a copy of the 5741b41 netlist with every VSS node joined
into one, a minimum-degree ordering of the matrix pattern (scipy's `splu`
on A + A') filled 0.86 million entries against 1.01 million, and KLU
factored the 29 iterations of a point in 2.23 s against 2.47 s
(Operating point below).

The drops that these wires leave are measured in Wiring drops below.

## Wiring drops

`benches/wiring_drops.py` holds the extracted array at one operating point
with every element on OUTP at 1.3 V and OUTN, TBUS and REF at 0.9 V, and
reads every node voltage back. Each unit is told apart by its cascode's
drain, which is a bus or REF for the array, VBP for the bias cell's master
and VDD for a dummy. It prints the mean and largest drop of VDD at the
array's unit sources below the pin, the mean at the master's, and for each
stage the largest drop from a unit's cascode drain to its switch on the
element bus, the largest rise of a switch's output above the OUTP pin, and
the least voltage across a unit's stack.

The figures below were made by running the script as the sign-off runs a
command bench, with SIGNOFF_HEADER set to the header that `signoff sim`
writes for the corner and SIGNOFF_NETLIST to the netlist of `signoff
extract signoff/dac.toml dac_array`, on the drawing of this commit. Each
run took about 21 s with KLU, reading included, where the same point took
15 minutes with Sparse 1.3 on the drawing before the bias ground strap.
Drops are in mV.

| Figure | tt | ss 85 C | ss -40 C |
|---|---|---|---|
| VDD below the pin, array units, mean | 0.421 | 0.420 | 0.410 |
| VDD below the pin, array units, largest | 0.450 | 0.449 | 0.438 |
| VDD below the pin, master units, mean | 0.401 | 0.400 | 0.390 |
| Master below the array | -0.021 | -0.021 | -0.020 |
| Stage-1 bus, cascode drain to switch, largest | 5.02 | 5.01 | 4.89 |
| Stage-2 bus, cascode drain to switch, largest | 2.22 | 2.21 | 2.16 |
| Stage-3 bus, cascode drain to switch, largest | 1.65 | 1.65 | 1.61 |
| Stage-4 bus, cascode drain to switch, largest | 0.85 | 0.85 | 0.82 |
| Stage-1 switch output above the OUTP pin, largest | 3.43 | 3.43 | 3.34 |
| Stage-2 switch output above the OUTP pin, largest | 3.09 | 3.08 | 3.00 |
| Stage-3 switch output above the OUTP pin, largest | 2.88 | 2.88 | 2.81 |
| Stage-4 switch output above the OUTP pin, largest | 2.13 | 2.12 | 2.07 |
| Stage-1 least stack (V) | 0.454 | 0.451 | 0.440 |
| Stage-2 least stack (V) | 0.455 | 0.452 | 0.441 |
| Stage-3 least stack (V) | 0.456 | 0.451 | 0.440 |
| Stage-4 least stack (V) | 0.481 | 0.479 | 0.475 |

The bench also prints the rise of the bias mirror's ground above the VSS
pin, and for each stage the least source-drain voltage of a cascode less
its saturation voltage. The extracted devices carry no names that ngspice
can probe, so the vdsat is the largest of the stage's cascodes in an
operating point of the schematic (`views/dac_array.spice`) at the same
corner and bias, which the bench runs after the extracted one. A
mirror unit's rail is the lowest VSS node that one wire joins to its
source.

| Figure | tt | ss 85 C | ss -40 C | ff 85 C | ff -40 C |
|---|---|---|---|---|---|
| Mirror's rail above the VSS pin (mV) | 0.38 | 0.38 | 0.37 | 0.39 | 0.39 |
| Mirror's sources above the VSS pin, largest (mV) | 2.02 | 2.02 | 1.97 | 2.06 | 2.02 |
| Mirror's sources above the VSS pin, mean (mV) | 1.78 | 1.78 | 1.73 | 1.81 | 1.78 |
| Stage-1 least cascode source-drain (V) | 0.177 | 0.145 | 0.200 | 0.158 | 0.216 |
| Stage-2 least cascode source-drain (V) | 0.178 | 0.146 | 0.200 | 0.159 | 0.217 |
| Stage-3 least cascode source-drain (V) | 0.180 | 0.145 | 0.199 | 0.162 | 0.221 |
| Stage-4 least cascode source-drain (V) | 0.204 | 0.172 | 0.234 | 0.182 | 0.244 |
| Cascode vdsat on the schematic, largest (V) | 0.080 | 0.090 | 0.068 | 0.089 | 0.067 |
| Stage-1 cascode margin (mV) | 97.5 | 54.5 | 132.2 | 69.0 | 149.1 |
| Stage-2 cascode margin (mV) | 98.5 | 55.2 | 132.7 | 70.3 | 150.3 |
| Stage-3 cascode margin (mV) | 100.1 | 54.8 | 131.6 | 72.9 | 154.0 |
| Stage-4 cascode margin (mV) | 124.9 | 81.5 | 166.3 | 92.9 | 177.3 |

Every cascode keeps at least 54.5 mV above saturation at OUTP = 1.3 V.
With the VBC diode at 4 um, as first drawn, the least stage-1 margin was
36.1 mV at ss 85 C and 51.0 mV at ff 85 C on the previous extraction, and
the diode is now 4.5 um wide (`doc/bias.md`).

The mirror's rail stands 0.38 mV above the pin at tt. As a check, the
bias cell's 427.6 uA (the run's VSS current) enters the 20 um strap evenly
along the 268 um rail and leaves at the pin, 16.8 um past the rail's right
end. At 125 mOhm per square the strap has 6.25 mOhm/um, so the rail's left
end sits 6.25 mOhm/um x 427.6 uA x (268/2 + 16.8) um = 0.40 mV above the
pin, and the run's strap node nearest it reads 0.38 mV. The mirror's
sources stand another 1.6 mV higher, across each unit's own source contact
of about 430 Ohm at the unit's 3.9 uA. That drop is alike for the IREF diode
and the feeds, whose units are the same, so it moves the mirror's ratio
little, but the sources stand 2.0 mV above the pin, not within 1 mV.

The master sits 0.021 mV above the array, which runs the array about
0.02 % below the master's current at gm/Id 9.2 /V. With the pin where the
trunk of the array meets the strap, as it was drawn before, the master's
421 uA would cross about 390 um of the 20 um strap, 0.56 Ohm, and the
master would sit about 0.24 mV below the array. That is an estimate from
the drawing, not a run, but the full scale of the first bench fell by
0.20 % when the pin moved (First bench below), close to the 0.22 % that
0.24 mV would cost.

At ss 85 C the least stack of a stage-1 unit is 0.451 V, against the
0.434 V that the unit's stack needs there (`doc/unit_sizing.md`), so the
wiring leaves 17 mV of room. The stacks stand 3 to 6 mV higher than on
the drawing before the bias ground strap, which was run with Sparse 1.3 at
reltol 1e-3. We have not traced the difference. Of the 3.4 mV by which a stage-1 switch
output stands above the pin, about 2 mV at 64 uA lie between the switch's
diffusion and the strap, in its drain contacts, its single vias and its
met2 rise, and the strap adds 0.4 to 1.4 mV from the stage-1 end onward.

As a check of the strap, the drop along it to the stage-4 end was
computed from the drawing, each element's current at tt crossing the
strap's 0.0188 Ohm/um (2.5 um of met3 at 47 mOhm per square) from the
pin to its switch: 1.46 mV. The run gives 1.70 mV from the pin's first
strap node to the stage-4 outputs, which carry 1 uA each.

## Sign-off

`dac_array` is listed in `signoff/dac.toml` with `parasitics = "rc"` and
passes lock, drc, lvs and pex in `signoff run`. The extracted netlist that
`signoff sim` hands ngspice holds 3,428 devices, 47,146 resistors and
34,189 capacitors (Supply above).

The unit's tap and the rings were first drawn with a contact every
0.34 um, then every 3 um, and the unit's tap now has one. Each contact is
a node of the extracted network, and with a contact every 0.34 um about
250 resistors of VDD sat in each unit's tap. The taps carry no current, so
these changes move no device.

## Operating point

Every binding row of the specification is measured on the extracted
array, so the cost of one of its operating points sets the cost of the
sign-off. This section records what that cost is made of and what was
tried to cut it (design review R7 and R14). Unless it says otherwise,
every run below used ngspice 45 on one thread with the sign-off's start-up
lines (`ngbehavior=hsa`), the header that `signoff sim` writes for the
corner, and the netlist that `signoff extract signoff/dac.toml dac_array`
wrote for the drawing of this commit: 33,747 equations, 298,647 entries
and 0.83 million entries of fill in KLU. Where a question concerned
Newton's path rather than the matrix it was asked of the schematic first,
whose iterations follow the extracted array's within one or two at tt.

### The recipe

The array's benches use KLU, the solver that the sign-off's header
selects, at a reltol of 1e-4, with the 35 first guesses of
`benches/array_currents.sp` (VBP, VBC, IREF and every element bus), and
plain voltage sources on every bit. `array_currents` takes its 16 points
in one run and changes the bits with `alter`, and `wiring_drops` takes its
one point with the buses guessed above OUTP. `benches/op_time.py` runs
the first six points of the `array_currents` deck with ngspice's own
timers, and made the run-time table of the README, two runs at a time.

At ff_cold, with and without mismatch, Newton fails from these guesses
and ngspice's dynamic gmin stepping finds the point in about 470
iterations. KLU does that in under a minute, where Sparse 1.3 took
72 minutes on the drawing before. R14's target, 3 s a point after the
read at every corner and 35 s for a Monte Carlo sample of six points with
its read, is missed: a first point takes 4.1 to 5.0 s at four corners and
in a tt sample and about 50 s at ff_cold, and a sample of six points takes
about 100 s at tt and 380 s at ff_cold. The recipe is not safe even at
tt: on a second extraction of the same drawing, whose counts differ by a
few tens of elements, the second point at tt fell into gmin stepping
(README).

### What a point costs

A Newton iteration costs about 0.07 s to load the 3,428 devices and the
35 nodesets and about 0.06 s to refactor, and a point takes 29 to 30 of
them.
ngspice applies a nodeset in every iteration that holds it, passing over
every column of the matrix to clear its row, which cost 1 to 6 ms a
nodeset and iteration here, the more with more runs on the machine.
Nodesets on all 16,677 nodes of a converged solution therefore took 174 to
250 s to load, though Newton then needed only 7 to 34 iterations (R14).

A second op in the same run costs 10 to 13 s more than the first, outside
the load, ordering, factoring and solving that ngspice reports. It grows
with the netlist: 1.0 s on the schematic, 1.4 s on a copy of the extracted
devices without parasitics, and 11.5 s on the extracted array. ngspice
sets each analysis up again and takes the devices' internal nodes out of
its node list one by one, which fits a cost that grows with the internal
nodes times all nodes, but the binary carries no symbols and we did not
trace it. Six points in one run therefore cost about what six runs of one
point cost, each with its own read.

### Start and solver

The first bench ran with Sparse 1.3 until this drawing, because KLU had
fallen into gmin stepping from the same guesses at tt. On this drawing KLU
converges from them in 29 to 30 iterations at every corner but ff_cold.
The old deck chose the steered elements with behavioural sources driven by
a point parameter. On the 5741b41 netlist that deck with KLU fell into
gmin stepping at tt, while a deck with plain sources converged in 29
iterations. Newton's path on this circuit turns on small changes of the
deck, which the attempts below show again and again, so the benches use
plain sources.

KLU and Sparse agree once reltol is tight. At tt, point 0, on the 5741b41
netlist:

| Solver, reltol | Iterations | Analysis | Full scale | s1_0 |
|---|---|---|---|---|
| Sparse 1.3, 1e-5 | 31 | 236 s | 648.4835 uA | 61.03362 uA |
| KLU, 1e-4 | 31 | 4.9 s | 648.4835 uA | 61.03362 uA |
| KLU, 1e-3 | 29 | 8.6 s | 648.5453 uA | 61.03944 uA |

At 1e-3 the full scale and every current stand 95 ppm above the tight
solution, and at 1e-4 they agree with it to the seventh digit, for two
more iterations. The benches use 1e-4.

### Attempts

Three lines of attack were followed. Each was run on the 5741b41 netlist
or on this drawing's, and on the schematic where the table says so.

| Attempt | What was run | Result |
|---|---|---|
| 1. Fewer or other guesses | VBP, VBC and IREF alone, KLU, five corners and sample 1 at ff_cold | 32 and 28 iterations, 4.3 s, at ss_hot and ff_hot; gmin stepping at tt, ss_cold, ff_cold and in the sample, 27 to 57 s |
| | the 35 guesses and the 32 output gates at their logic levels | 28 iterations at tt; gmin stepping at ff_cold and in the sample, as before |
| | schematic, ff_cold, VBP, VBC and IREF with exact values of groups of nets | every net: 7 iterations; every driver net: 30; the output gates alone, or the lift nodes alone: 30 to 32; both together, the stacks or the inverters: gmin stepping. The output gates at their logic levels failed at ff_hot, and every single group failed in the sample |
| | plain Newton with 400 iterations allowed, ff_cold and the sample, 5741b41 | gmin stepping after the 400 |
| 2. Continuation | a DC sweep of OUTP, schematic | every point a cold op of 29 iterations: under the HSPICE compatibility that the sign-off sets, ngspice runs a full op at every point of a sweep (a diode takes 8 iterations a point against 2 without it) |
| | the same sweep with `ngbehavior=spe`, which read the kit to the same full scale, schematic | about 10 iterations a point for steps of 1 to 10 mV of VDD, OUTP or REF, 66 with a test-selected element, and 90 for a step of the bits |
| | bits switched by voltage-controlled switches inside one DC sweep | schematic: six points in 282 iterations, 7.2 s; extracted array: gmin stepping at tt and in a tt sample |
| | the buses and the drivers' nets held near their guesses by behavioural clamps and released by a DC sweep, schematic | converged while held, then gmin stepping on release at tt, ff_cold and in the sample; 66 iterations at ss_cold |
| | `.ic` on every node and a transient with `uic`, schematic | BSIM4's internal body nodes take no initial condition, start at 0 V, and the full scale read 14 mA after 1 ns |
| 3. Homotopy | gmin stepping at once (`noopiter`), ff_cold and the sample, 5741b41 | 446 and 447 iterations, 42 s each; on this drawing gmin stepping after a failed Newton took 473 and 462 iterations and about 50 s |
| | gmin factors of 10, 100 and 1000 at tt, ff_cold and in the sample, and source stepping at ff_cold, schematic | 71 to 457 and 227 to 328 iterations |

The best reached is the recipe above: 4.1 to 5.0 s after the read at tt,
ss_cold, ss_hot and ff_hot and in a tt sample, about 50 s at ff_cold with
and without mismatch, and about 100 s for a sample of six points.

Two findings point at the drawing rather than the solver. With a 1 GOhm
shunt on each driver's lift and stack nodes, which float between two off
transistors, the schematic's cold op took 20 iterations instead of 29,
and with shunts on the units' middle nodes as well, 12. The shunts change
the circuit and are no recipe, and they did not save ff_cold. The VSS
sheet, the other candidate of R14, carries about 14 % of the fill (Supply
above). No drawing was found that takes a point below 3 s.

## First bench

`benches/array_currents.sp` reads every element current before the
matching benches are written. In point p, 0 to 15, it steers element 2p
to TBUS and element 2p + 1 to OUTN, with every other element on OUTP and
all outputs and REF held at 0.9 V, so that one operating point reads two
elements and the 16 points of one run read all 32. The full scale of
point 0 is the sum of the three outputs.

From ngspice's own start, Newton falls into a cycle of three in the unit
sources and the element buses, with the sources' middle nodes near 30 V,
so that every operating point needs gmin stepping. At point 5 of the
schematic that took 303 Newton iterations. With a first guess of every bus
near its operating value the same point converges in 29 iterations, and
its currents agree with the stepped solution to 6 ppm. VBP lies between
0.48 V at ss_cold and 0.65 V at ff_hot, and the bench guesses 0.55 V. The
solver, the reltol and the cost of a point are the subject of Operating
point above.

The schematic's figures at tt come from `signoff sim signoff/dac.toml
array_currents --corner tt --schematic`. Elements of one stage read the
same current to every printed digit, since the schematic carries no wiring
and no mismatch.

| Figure | Schematic at tt |
|---|---|
| Stage-1 element | 61.962 uA |
| Stage-2 element | 15.491 uA |
| Stage-3 element | 3.8728 uA |
| Stage-4 element | 0.96827 uA |
| Reference unit | 0.96829 uA |
| Full scale | 658.35 uA |
| Mean unit current (full scale over 680) | 0.96816 uA |

A stage-1 element is 64 times the reference unit less 0.01 %, which we
have not traced to its cause, and the ratios come to 3.9999, 3.9999 and
3.9997 from stage 1 down. The mean unit current of 0.968 uA follows from
the master's own current at tt, 387.4 uA instead of 400 uA
(`doc/bias.md`).

The extracted figures at tt below come from one run of the bench deck
with ngspice on one thread, the header that `signoff sim` writes at tt and
the netlist of `signoff extract signoff/dac.toml dac_array` on the drawing
of this commit. Currents are in uA.

| Element | Stage 1 | Stage 2 | Stage 3 | Stage 4 |
|---|---|---|---|---|
| 0 | 61.6333 | 15.4086 | 3.85223 | 0.963034 |
| 1 | 61.6334 | 15.4085 | 3.85224 | 0.963315 |
| 2 | 61.6332 | 15.4085 | 3.85220 | 0.963515 |
| 3 | 61.6334 | 15.4084 | 3.85217 | 0.963326 |
| 4 | 61.6334 | 15.4083 | 3.85217 | 0.963047 |
| 5 | 61.6335 | 15.4085 | 3.85220 | 0.962914 |
| 6 | 61.6334 | 15.4086 | 3.85224 | 0.962948 |
| 7 | 61.6335 | 15.4087 | 3.85223 | 0.962901 |
| Schematic, every element | 61.962 | 15.491 | 3.8728 | 0.96827 |

Every element of the extracted array carries 0.53 % less than on the
schematic, and the full scale is 654.86 uA against 658.35 uA. Before the
bias ground strap (Supply above) the bench read 648.55 uA with Sparse 1.3
at reltol 1e-3 and 648.48 uA with KLU at 1e-4, 1.5 % short, and the bias cell's own extracted netlist, fed 4 uA alone, drew
1.2 % less from VDD than its schematic, which pointed at the bias cell.
The strap took 1.0 % of the shortfall away, and widening the VBC diode to
4.5 um moved the full scale by less than 0.01 %. The rest is not traced
part by part. Within stages 1 to 3 the elements agree to 0.003 %, and the
ratios of the stage means come to 3.99996, 3.99991 and 3.99970 from stage
1 down. The
stage-4 elements spread by 0.064 %, since each is a single unit on the
ring and sees the small drops of VDD and of the bias lines where it sits.

### The shortfall

The extracted array's elements carry 0.53 % less than the schematic's. It
was traced as far as the runs below at tt. The first four put one unit on
VBP and VBC with its drain at 0.9 V, as `benches/bias_states.sp` does, on
the cells that `signoff sim signoff/dac.toml bias_states` extracted (the
bias cell and the unit cell alone), with the schematic cells of `views/`
swapped in one at a time in copies of the deck. The last two are the
array's own benches.

| Run at tt | Unit current (uA) | Against the schematic |
|---|---|---|
| schematic bias cell and unit cell | 0.96828 | |
| schematic bias cell, extracted unit cell | 0.96608 | -0.23 % |
| extracted bias cell, schematic unit cell | 0.95938 | -0.92 % |
| extracted bias cell and unit cell | 0.95721 | -1.14 % |
| schematic array, mean unit (`array_currents`) | 0.96816 | |
| extracted array, mean unit (`array_currents`) | 0.96303 | -0.53 % |

The two cells' shares add: the bias cell alone costs 0.92 %, and its
extracted netlist draws 421.85 uA from VDD against 426.87 uA on the
schematic. The unit cell alone costs 0.23 %. The bias cell's share lies in
its mirror. Read from the same runs' node voltages, the IREF diode's
source sits 0.98 mV above the bias cell's own VSS pin and the master
feeds' sources 3.02 mV on average, so that the feeds see 2.04 mV less gate
drive than the diode, which at the mirror's gm/Id of 4.8 /V is 0.98 % of
their current. In the array, where the strap grounds the rail, the diode's
source sits 1.21 mV above the VSS pin and the feeds' 1.86 mV on average
(0.62 to 2.02 mV), 0.65 mV apart, which is 0.31 %. The array's shortfall
then adds up as follows.

| Part | Share at tt | Run |
|---|---|---|
| Mirror: feeds' sources 0.65 mV above the diode's | -0.31 % | `wiring_drops` at tt, node voltages |
| Unit cell's own extraction | -0.23 % | schematic bias cell with the extracted unit cell |
| VDD: master 0.021 mV above the array's units | -0.02 % | `wiring_drops` at tt |
| Sum | -0.56 % | |
| Extracted array against the schematic | -0.53 % | `array_currents` at tt |

The parts come to 0.03 % more than the array shows, which is not traced.
Most of each mirror unit's source rise lies in its own source contact,
about 430 Ohm at 3.9 uA, and the diode's single unit sits where its
contact and the rail come to less than the feeds' average. A mirror whose
units reach the rail through lower and more even source resistance would
take most of the 0.31 % away. It is not drawn.

The same 16 points on the wedge placement with the VDD pin at the array's
trunk (commit 1b20c1a) gave a full scale of 649.86 uA, stage-1 elements
that spread by 0.02 % in a pattern symmetric about the middle element, and
stage-4 elements within 0.007 %. Moving the pin between the trunks
lowered the full scale by 0.20 %, close to the 0.22 % that the master's
estimated 0.24 mV would have cost at gm/Id 9.2 /V (Wiring drops above),
and the stage-1 spread is gone with the wedges.
