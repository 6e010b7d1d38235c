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
bias cell's supply column, so that the master and the array take VDD from
one point. A mesh of met4 and met5 over the whole array was drawn first. It
passed DRC and LVS, but after extraction VDD held 398,000 resistors among
5,948 nodes, because signoff folds each star of the network into a mesh,
and one operating point of the extracted block ran for more than ten
minutes without converging. Rows fed from their ends keep the network a
chain.

## Sign-off
