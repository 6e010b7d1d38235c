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
| IREF | input | 4 uA sourced into the pin by the chip's reference |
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
row at a pitch of 16.9 um with their tops aligned, so that their n-taps
share one VDD rail. The bias cell sits to the right of the array, and its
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

The counts below were read by `python3 benches/supply_network.py
build/extracted/dac_array.spice` from `signoff extract signoff/dac.toml
dac_array`, at commit 12e39b6, at commit 1b20c1a, which first drew the
tree, and on the round-robin placement of this commit. Magic's counts vary
by a few tens of elements from run to run.

| Netlist | Resistors | Capacitors | VDD resistors, nodes, largest degree | VSS resistors, nodes, largest degree | Values on VDD (Ohm) |
|---|---|---|---|---|---|
| 12e39b6, rows fed at both ends | 179,423 | 39,256 | 132,698, 3,636, 692 | 14,673, 1,008, 108 | 0.066 to 9.2e14 |
| 1b20c1a, tree, separate wells, shared middle diffusion | 46,454 | 32,165 | 15,740, 6,329, 25 | 16,206, 1,043, 113 | 0.018 to 2.5e9 |
| tree, round-robin placement | 46,569 | 34,314 | 15,804, 6,328, 29 | 16,206, 1,043, 113 | 0.018 to 3.6e9 |

VDD is now sparse. VSS is not, because the substrate is one resistive
sheet in Magic's extraction that touches every p-tap of the switch row,
the bias cell and the outer ring, and it folds into dense blocks among
them. We found no drawing of the VSS taps that avoids it.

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
extract signoff/dac.toml dac_array`, on the drawing of this commit.
`signoff sim signoff/dac.toml wiring_drops --corner ss_hot`, which
extracts the array again, printed the same ss 85 C figures to every digit
it prints, in 15 minutes. Drops are in mV.

| Figure | tt | ss 85 C |
|---|---|---|
| VDD below the pin, array units, mean | 0.417 | 0.416 |
| VDD below the pin, array units, largest | 0.445 | 0.444 |
| VDD below the pin, master units, mean | 0.397 | 0.395 |
| Master below the array | -0.021 | -0.021 |
| Stage-1 bus, cascode drain to switch, largest | 4.97 | 4.96 |
| Stage-2 bus, cascode drain to switch, largest | 2.19 | 2.19 |
| Stage-3 bus, cascode drain to switch, largest | 1.63 | 1.63 |
| Stage-4 bus, cascode drain to switch, largest | 0.84 | 0.84 |
| Stage-1 switch output above the OUTP pin, largest | 3.40 | 3.39 |
| Stage-2 switch output above the OUTP pin, largest | 3.06 | 3.05 |
| Stage-3 switch output above the OUTP pin, largest | 2.86 | 2.85 |
| Stage-4 switch output above the OUTP pin, largest | 2.11 | 2.10 |
| Stage-1 least stack (V) | 0.448 | 0.446 |
| Stage-2 least stack (V) | 0.449 | 0.447 |
| Stage-3 least stack (V) | 0.451 | 0.447 |
| Stage-4 least stack (V) | 0.479 | 0.476 |

The master sits 0.021 mV above the array, which runs the array about
0.02 % below the master's current at gm/Id 9.2 /V. With the pin where the
trunk of the array meets the strap, as it was drawn before, the master's
421 uA would cross about 390 um of the 20 um strap, 0.56 Ohm, and the
master would sit about 0.24 mV below the array. That is an estimate from
the drawing, not a run, but the full scale of the first bench fell by
0.20 % when the pin moved (First bench below), close to the 0.22 % that
0.24 mV would cost.

At ss 85 C the least stack of a stage-1 unit is 0.446 V, against the
0.434 V that the unit's stack needs there (`doc/unit_sizing.md`), so the
wiring leaves 12 mV of room. Of the 3.4 mV by which a stage-1 switch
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
`signoff sim` hands ngspice holds 3,428 devices, 46,569 resistors and
34,314 capacitors (Supply above).

The unit's tap and the rings were first drawn with a contact every
0.34 um, then every 3 um, and the unit's tap now has one. Each contact is
a node of the extracted network, and with a contact every 0.34 um about
250 resistors of VDD sat in each unit's tap. The taps carry no current, so
these changes move no device.

## First bench

`benches/array_currents.sp` reads every element current before the
matching benches are written. Its parameter `point`, 0 to 15, steers
element 2 point to TBUS and element 2 point + 1 to OUTN, with every other
element on OUTP and all outputs and REF held at 0.9 V, so that one
operating point reads two elements and 16 runs read all 32. The full scale
is the sum of the three outputs. Each point is a run of its own, so that
the points of the extracted array can run side by side.

From ngspice's own start, Newton falls into a cycle of three in the unit
sources and the element buses, with the sources' middle nodes near 30 V,
so that every operating point needs gmin stepping. At point 5 of the
schematic that took 303 Newton iterations. A DC sweep gave no relief,
since each of its points started afresh. With a first guess of every bus
near its operating value the same point converges in 29 iterations, and
its currents agree with the stepped solution to 6 ppm. Newton stops once
every node moves less than ngspice's reltol of its voltage, so runs from
different guesses can differ more. On the extracted array at tt, guesses
of VBP at 0.6 V and at 0.55 V gave stage-1 currents 77 ppm apart, alike
for every element of a run, so that ratios and currents referred to the
full scale keep them out. VBP lies between 0.48 V at ss_cold and 0.65 V at
ff_hot, and the bench now guesses 0.55 V, with which every corner but
ff_cold converges without gmin stepping (README).

The schematic's figures at tt come from `signoff sim signoff/dac.toml
array_currents --corner tt --schematic --at point=0,1,...,15`. Elements
of one stage read the same current to every printed digit, since the
schematic carries no wiring and no mismatch.

| Figure | Schematic at tt |
|---|---|
| Stage-1 element | 61.968 uA |
| Stage-2 element | 15.492 uA |
| Stage-3 element | 3.8731 uA |
| Stage-4 element | 0.96835 uA |
| Reference unit | 0.96835 uA |
| Full scale | 658.41 uA |
| Mean unit current (full scale over 680) | 0.96825 uA |

A stage-1 element is 64 times the reference unit less 0.01 %, which we
have not traced to its cause, and the ratios come to 4.0000,
3.9999 and 3.9997 from stage 1 down. The mean unit current of 0.968 uA
follows from the master's own current at tt, 387.4 uA instead of 400 uA
(`doc/bias.md`).

The extracted array was first run with KLU, the sign-off's solver. From
the same first guesses Newton wandered until the keep-alive resistor's
model, whose resistance falls as the voltage across a segment grows, made
the matrix singular, and gmin stepping followed. It was still stepping
after eight minutes, when it was stopped. Sparse 1.3 converges from the
same guesses in 29 iterations, as on the schematic, so the bench selects
it with `.option sparse`. An operating point then takes about 3 minutes
after a read of 20 to 45 s. With the point parameter at 99, which puts
every element on OUTP, the analysis took 163 s, of which 93 s went to Sparse's first ordering of the
matrix and 49 s to its factoring. The capacitors are no part of a DC
solution but stay in the matrix. On the netlist of the tree before the
middle node lost its metal, the same point took 450 s with its capacitors,
370 s of it ordering, and 34 s on a copy without them, 8 s of it
ordering. The coupling capacitors of the units' middle nodes to VBP, VBC
and VDD, which the sign-off spreads over four nodes of each net, make the
ordering slow. Without its middle-node metal each unit still couples a
few attofarads, and each of the four VBP nodes still meets about 1,330
nets. These times were taken on the wedge placement of commit 1b20c1a.
On the round-robin placement (Placement above) a point takes about
7 minutes after reading, 196 s of it ordering and 223 s factoring, and
163 s without the capacitors. Every element's bus now reaches every
column, which ties the rows' supply and bias pieces together across the
array and adds fill to the factors. The times are in the README.

The extracted figures at tt below come from the 16 points run with ngspice
on one thread each, six at a time, from the bench deck, the header that
`signoff sim` writes at tt and the netlist of `signoff extract
signoff/dac.toml dac_array` on the drawing of this commit. Currents are in
uA.

| Element | Stage 1 | Stage 2 | Stage 3 | Stage 4 |
|---|---|---|---|---|
| 0 | 61.0394 | 15.2600 | 3.81510 | 0.953751 |
| 1 | 61.0395 | 15.2600 | 3.81511 | 0.954027 |
| 2 | 61.0392 | 15.2600 | 3.81507 | 0.954227 |
| 3 | 61.0394 | 15.2598 | 3.81505 | 0.954040 |
| 4 | 61.0394 | 15.2598 | 3.81505 | 0.953763 |
| 5 | 61.0394 | 15.2600 | 3.81507 | 0.953632 |
| 6 | 61.0393 | 15.2601 | 3.81511 | 0.953666 |
| 7 | 61.0395 | 15.2601 | 3.81510 | 0.953619 |
| Schematic, every element | 61.968 | 15.492 | 3.8731 | 0.96835 |

Every element of the extracted array carries 1.50 % less than on the
schematic, the full scale is 648.55 uA against 658.41 uA, and the
reference unit 0.95386 uA. The bias cell's own extracted netlist, fed
4 uA alone, draws 420.8 uA from VDD against 425.8 uA on the schematic,
1.2 % less, which points at the bias cell. We have not traced it further.
Within stages 1 to 3 the elements agree to 0.002 %, and the ratios of the
stage means come to 3.99997, 3.99990 and 3.99971 from stage 1 down. The
stage-4 elements spread by 0.064 %, since each is a single unit on the
ring and sees the small drops of VDD and of the bias lines where it sits.

The same 16 points on the wedge placement with the VDD pin at the array's
trunk (commit 1b20c1a, guess of 0.6 V on VBP) gave a full scale of
649.86 uA, stage-1 elements that spread by 0.02 % in a pattern symmetric
about the middle element, and stage-4 elements within 0.007 %. The full
scale fell by 0.20 % with the new pin, close to the 0.22 % that the
master's estimated 0.24 mV would have cost at gm/Id 9.2 /V (Wiring drops
above), and the stage-1 spread is gone with the wedges.
