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
reference unit is at the centre and the eight stage-4 units are its eight
neighbours. The positions are then taken in order of distance from the
centre, in point-symmetric pairs: 16 pairs for stage 3, 64 for stage 2
and 256 for stage 1. Within a stage the pairs are dealt to the eight
elements by angle, so that each element is a wedge of the stage's ring and
its mirror. Every element of two or more units is therefore centred
exactly on the reference unit, and a linear gradient cancels in each
element and in each stage. The 44 positions of the grid left over lie in
its corners and hold dummies, in point-symmetric pairs as well. Two rows
and columns of dummies surround the grid.

Dealing by angle keeps the number of elements in a column small. The
busiest column of the common-centroid array holds 11 elements and that of
the row-ordered copy 17, against 22 spine slots.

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
  The VDD pin sits on the strap where the trunk joins it.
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
dac_array`, once at commit 12e39b6 and once on the drawing of this
section. Magic's counts vary by a few tens of elements from run to run.

| Netlist | Resistors | Capacitors | VDD resistors, nodes, largest degree | VSS resistors, nodes, largest degree | Values on VDD (Ohm) |
|---|---|---|---|---|---|
| 12e39b6, rows fed at both ends | 179,423 | 39,256 | 132,698, 3,636, 692 | 14,673, 1,008, 108 | 0.066 to 9.2e14 |
| tree, separate wells, shared middle diffusion | 46,454 | 32,165 | 15,740, 6,329, 25 | 16,206, 1,043, 113 | 0.018 to 2.5e9 |

VDD is now sparse. VSS is not, because the substrate is one resistive
sheet in Magic's extraction that touches every p-tap of the switch row,
the bias cell and the outer ring, and it folds into dense blocks among
them. We found no drawing of the VSS taps that avoids it.

We estimated the drop from the drawn widths and did not measure it on the
extracted network. The trunk is about 0.27 Ohm from the top strap to the
bottom row and carries the array's 681 uA, which the rows draw about
evenly, so the bottom active row sits about 80 uV below the top one. Half
a row's stripe is about 1.8 Ohm and carries at most about 12 uA, which
adds about 11 uV at the row's ends. The spread across the array is
therefore about 90 uV, nearly all of it linear in the row, which the
common centroid cancels. The master's current of 387 uA crosses about
400 um of the 20 um top strap to the bias cell's trunk, about 0.2 mV, so
the master sits about 0.2 mV below the array and runs the array about
0.2 % above the master's current. That gain error is the subject of the
next redraw of the feed.

## Sign-off

`dac_array` is listed in `signoff/dac.toml` with `parasitics = "rc"` and
passes lock, drc, lvs and pex in `signoff run`. The extracted netlist that
`signoff sim` hands ngspice holds 3,428 devices, 46,454 resistors and
32,165 capacitors (Supply above).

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
nets. The times are in the README.

The extracted figures at tt below come from the 16 points run with ngspice
on one thread each, six at a time, from the bench deck with its earlier
guess of 0.6 V on VBP, the header that
`signoff sim` writes at tt and the netlist of `signoff extract
signoff/dac.toml dac_array` on the drawing of the Supply section. Currents
are in uA.

| Element | Stage 1 | Stage 2 | Stage 3 | Stage 4 |
|---|---|---|---|---|
| 0 | 61.1577 | 15.2899 | 3.82267 | 0.955747 |
| 1 | 61.1606 | 15.2901 | 3.8227 | 0.955774 |
| 2 | 61.1654 | 15.2905 | 3.82274 | 0.955786 |
| 3 | 61.1691 | 15.2911 | 3.82278 | 0.955786 |
| 4 | 61.1693 | 15.2911 | 3.82278 | 0.95576 |
| 5 | 61.1663 | 15.2908 | 3.82279 | 0.955735 |
| 6 | 61.1615 | 15.2902 | 3.82274 | 0.955735 |
| 7 | 61.158 | 15.2899 | 3.8227 | 0.955722 |
| Schematic, every element | 61.968 | 15.492 | 3.8731 | 0.96835 |

Every element of the extracted array carries 1.30 % less than on the
schematic, the full scale is 649.86 uA against 658.41 uA, and the
reference unit 0.95579 uA. The bias cell's own extracted netlist, fed
4 uA alone, draws 420.8 uA from VDD against 425.8 uA on the schematic,
1.2 % less, which points at the bias cell. We have not traced it further. Within a stage
the elements agree to 0.02 %, and the ratios of the stage means come to
4.0001, 3.9999 and 3.9997 from stage 1 down, as on the schematic.
