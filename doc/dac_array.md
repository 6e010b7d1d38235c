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

The active grid has 25 columns and 29 rows at the bias master's pitch of
14.73 by 10.62 um, which makes it about square. The reference unit is at
the centre and the eight stage-4 units are its eight neighbours. The
positions are then taken in order of distance from the centre, in point-
symmetric pairs: 16 pairs for stage 3, 64 for stage 2 and 256 for stage 1.
Within a stage the pairs are dealt to the eight elements by angle, so that
each element is a wedge of the stage's ring and its mirror. Every element
of two or more units is therefore centred exactly on the reference unit,
and a linear gradient cancels in each element and in each stage. The 44
positions of the grid left over lie in its corners and hold dummies, in
point-symmetric pairs as well. Two rows and columns of dummies surround the
grid.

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

Every active unit has a via stack from its tap rail to a met4 stripe along
its row, and met5 straps over the dummy columns at both ends feed the
stripes. The met5 strap along the top joins them and a met4 stripe over the
bias cell's supply column, so that the master and the array are fed from
one strap. A mesh of met4 and met5 over the whole array was drawn first. It
passed DRC and LVS, but after extraction VDD held 398,000 resistors among
5,948 nodes, because signoff folds each star of the network into a mesh,
and one operating point of the extracted block ran for more than ten
minutes without converging. Rows fed from their ends were drawn to keep
the network a chain. With fewer tap contacts as well (Sign-off below) VDD
came to a third of the mesh's resistors, but the extracted block still
does not converge (First bench below).

## Supply drop

The supply drop across the array was estimated from the drawn stripes. A
row's met4 stripe of 6 um is about 2.5 Ohm end to end and carries about
25 uA fed from both ends, which leaves about 8 uV at its middle. Each met5
end strap of 20 um carries half the array's current down about 310 um from
the top strap, about 0.44 Ohm, so the bottom rows sit about 75 uV below the
top ones. That part is nearly linear in the row and cancels in the common
centroid, and what does not cancel is about 20 uV, 0.02 % of a unit's
current at gm/Id = 10. We have not checked the estimate against the
extracted network. The design review's fourth round (R9) solved that
network with the bias and found VDD within 6 uV between stages, but the
bias master 1.3 mV below the array, which runs the array about 1.2 % above
the master's current. That gain error is not answered yet.

## Sign-off

`dac_array` is listed in `signoff/dac.toml` with `parasitics = "rc"` and
passes lock, drc, lvs and pex in `signoff run`. The extracted netlist that
`signoff sim` hands ngspice holds 3,428 devices, 179,446 resistors and
38,937 capacitors, 132,698 of the resistors on VDD and 14,673 on VSS.

The unit's tap and the rings were first drawn with a contact every
0.34 um. The extracted VDD then held 372,736 resistors after the row
stripes had replaced the mesh, because each contact is a node of the
network, and about 250 of them sat in each unit's tap. A contact every
3 um in the unit's tap and in both rings halved the extraction's time and
cut VDD to the figure above. The taps carry no current, so the change
moves no device, and the sign-off of the changed cells passed with the
rest. ngspice still does not solve the extracted block, as the next
section shows.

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
its currents agree with the stepped solution to 6 ppm, the size of
ngspice's default vntol of 1 uV on VBP.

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

The extracted array gives no figure yet. `signoff sim ... --corner tt --at
point=0` read the netlist and went into gmin stepping on its first
operating point, and the same deck run alone with ngspice had not
converged after 45 minutes, when it was stopped. The comparison of
one element between the extracted and the schematic netlist is therefore
missing. The design review's fourth round (R7) traced the same failure to
the conditioning of the extracted supply networks and to benches whose
every point needs gmin stepping, and the redraw of the supply that it asks
for comes before any row is measured on the array.
