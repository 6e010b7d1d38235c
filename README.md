# clinch

clinch is the element array of a recursive multibit sigma-delta audio DAC
on SKY130 at 1.8 V. Thirty-two current-steering elements in four stages of
eight (64, 16, 4 and 1 unit current sources of 1 uA) are summed into two
current outputs. The array has its own bias and power-down circuit and a
StrongARM comparator that checks each element at wake-up. The Python
package `clinch` draws every cell with klayout.db and writes its SPICE
netlist beside its GDS from the same description.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist into `build/` and runs `signoff run signoff/dac.toml` |
| `make test` | runs pytest, the build and the sign-off, and prints `signoff/pending` |
| `make layout` | only builds the layouts and netlists |
| `make views` | copies the built netlists to `views/`, where `[[rebuilt]]` holds them equal |
| `python3 benches/unit_sizing.py` | reruns the unit sizing study and writes `doc/unit_sizing.md` |
| `python3 benches/supply_network.py NETLIST` | counts the resistors, nodes, largest node degree and value range of VDD and VSS in an extracted netlist |
| `python3 -m clinch.gradients` | prints the placement's sensitivity to linear and second-order threshold gradients, as tabled in `doc/dac_array.md` |
| `signoff sim signoff/dac.toml wiring_drops --corner ss_hot` | prints the supply, bus and strap drops of the extracted array with every element on OUTP at 1.3 V |

On a fresh machine `.ci/run` installs what the tests need (Python packages
with pip, and make from Debian where it is missing) and then calls
`make test`. It fails when the sign-off says FAIL.

## Tools

The project needs the machine's `signoff` command, the sky130A process kit
under `PDK_ROOT`, ngspice, Magic, Netgen and KLayout on `PATH`, and Python
3.11 with klayout, numpy, scipy and pytest. `signoff` is the project's
sign-off. Its last line is one of SIGNOFF PASS, OPEN, PARTIAL, FAIL or
ERROR, and only SIGNOFF PASS is signed off. While `signoff/pending` holds a
row, a run ends SIGNOFF OPEN at best.

## Layout of the repository

| Path | Contents |
|---|---|
| `clinch/tech.py` | SKY130 layers and the rule values used, named after the kit's rules |
| `clinch/device.py` | MOS rows and tap strips drawn with klayout.db |
| `clinch/netlist.py` | SPICE subcircuits of kit devices and of our cells |
| `clinch/wire.py` | vias and straight wires for routing inside a cell |
| `clinch/cells/` | unit source, switch pair, guard ring, element slice, current mirror, poly resistor, bias, unit array |
| `clinch/blocks/` | the element array `dac_array` |
| `clinch/placement.py` | common-centroid and row-ordered placement of the array's units |
| `clinch/gradients.py` | the placement's sensitivity to threshold gradients, from the placed coordinates |
| `clinch/route.py` | the array's router on fixed tracks |
| `benches/` | ngspice decks, one per bench, the unit sizing study with its wake stand-in, the bias study, and the readers of the extracted array (supply network, wiring drops) |
| `signoff/` | `dac.toml`, the locked limits copy, `pending` |
| `views/` | committed netlists, held equal to the built ones |
| `tests/` | pytest, with own inputs in `tests/cases/` |
| `doc/` | design notes and `design_review.rst` |

## Cells

| Cell | Contents | Notes |
|---|---|---|
| `unit_source` | pfet source 9/12 um and pfet cascode 4/0.5 um on one diffusion, in its own n-well | `doc/unit_sizing.md` |
| `switch_pair_s1` to `s4` | OUTP, OUTN and test switches with their driver | `doc/switch_pair.md` |
| `guard_ring` | n-tap and p-tap rings around one unit source | `doc/element_slice.md` |
| `element_slice` | one stage-4 element inside both rings | `doc/element_slice.md` |
| `current_mirror` | nfet mirror of unit W = 0.5 um, L = 2 um in the ratio 1 : 100 : 10, in one common-centroid row with dummies | the mirror of `bias` |
| `current_mirror_p` | pfet mirror of unit W = 2 um, L = 1 um in the ratio 2 : 4 | the primitive's pfet form |
| `poly_resistor` | the poly resistor primitive, signed off alone: twelve xhigh poly bodies 0.35 by 40 um in series, in a p-tap ring | 3.54 MOhm at tt. The bias cell draws its keep-alive resistor `bias_keep_alive` with the same generator as 40 bodies of 12 um |
| `bias` | IREF mirror, a master of 400 units, the VBC diode and the power-down keep-alive | `doc/bias.md` |
| `dac_array` | the element array: 681 units in a common-centroid grid with 276 dummies, 32 switch pairs, the bias cell and the rings | `doc/dac_array.md` |
| `dac_array_rows` | the same array with its units in row order, for the gradient study; built, never signed off | `doc/dac_array.md` |

## CI wall time

The whole of `.ci/run` was timed in a fresh clone with an empty HOME, once
with all of this machine's cores and once restricted to two of them. Both
runs ended SIGNOFF OPEN with the same items.

| Cores | Command | Wall time at 58f543a | Wall time at 3a0041a | Wall time at 5c32b57 |
|---|---|---|---|---|
| 8 | `time env HOME=/tmp/emptyhome .ci/run` | 9 min 44 s | 6 min 3 s | 6 min 5 s |
| 2 | `time env HOME=/tmp/emptyhome taskset -c 0,1 .ci/run` | 24 min 24 s | 9 min 0 s | 8 min 17 s |

Each run was made with no other work on the machine, except that a
pytest run of about 20 s shared the 8-core run at 5c32b57. On two cores
the sign-off reported the times below, and its checks overlap. Pytest
took 16 to 21 s. No bench of the array is in CI yet, since no row of the
specification uses one. The unit sizing study is not part of CI: it took
6 minutes on 8 cores (`python3 benches/unit_sizing.py`).

| Check | Two cores, before the array (2b318b7) | Two cores, rows fed at both ends (58f543a) | Two cores, tree supply (3a0041a) | Two cores, round-robin placement (5c32b57) |
|---|---|---|---|---|
| drc | 26 s | 130 s | 93 s | 84 s |
| lvs | 26 s | 193 s | 135 s | 132 s |
| pex | 101 s | 720 s | 435 s | 402 s |
| spec | 781 s | 1436 s | 515 s | 473 s |
| whole `.ci/run` | 13 min 15 s | 24 min 24 s | 9 min 0 s | 8 min 17 s |

`signoff extract signoff/dac.toml dac_array` alone took 7 min 15 s on one
core at 12e39b6, 6 min 13 s on the tree supply and 5 min 9 s on the
round-robin placement, with other runs on the machine.

## Run time of the array's bench

The first bench of the array, `benches/array_currents.sp`, reads two
elements in each of 16 operating points, one run a point. On the
schematic it was run at tt with `signoff sim signoff/dac.toml
array_currents --corner tt --schematic --at point=...`. On the extracted
array every run used ngspice on one thread, with the bench deck, the
header that `signoff sim signoff/dac.toml array_currents --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at point=0` wrote for each corner, and
the netlist of `signoff extract signoff/dac.toml dac_array`, five or six
runs at a time. The Monte Carlo sample's header is the one that `signoff
sim ... --samples 2` writes for sample 1, with the kit's mismatch switched
on and seed 1. The reading time is ngspice's own report, which grows when
other runs share the machine.

| Netlist | Devices, resistors, capacitors | Reading | One point after reading |
|---|---|---|---|
| schematic | 3,428, 0, 0 | 9.5 s, 2.8 GB | 2.4 s, 29 Newton iterations |
| extracted at 12e39b6, KLU | 3,428, 179,446, 38,937 | 40 s, 3.0 GB | not converged after 45 min |
| extracted, tree at 1b20c1a, KLU | 3,428, 46,454, 32,165 | 23 to 47 s, 3 GB | Newton fails after 41 s, gmin stepping not done after 8 min |
| extracted, tree at 1b20c1a, Sparse 1.3 | 3,428, 46,454, 32,165 | 23 to 47 s, 3 GB | 163 to 193 s, 29 Newton iterations |
| extracted, round-robin placement, KLU | 3,428, 46,569, 34,314 | about 40 s, 3 GB | singular matrix at a node of the keep-alive resistor, gmin stepping not done after 18 min |
| extracted, round-robin placement, Sparse 1.3 | 3,428, 46,569, 34,314 | about 40 s, 3 GB | 442 s, 29 Newton iterations |

The round-robin placement doubled the time of a point. Run side by side
with `rusage all`, the netlist of 1b20c1a took 193 s after reading, 118 s
of it in Sparse's first ordering and 53 s factoring, and that of the
round-robin placement 442 s, 196 s ordering and 223 s factoring. Without
their capacitors the two took 36 s and 163 s. Each element's bus now
reaches units in every column, which joins the rows' VDD, VBP and VBC
pieces across the whole array. A minimum-degree ordering of the same
matrix pattern (scipy's `splu`, MMD on A + A') fills 0.42 million entries
for 1b20c1a and 0.68 million for the round-robin placement without
capacitors, and 0.30 million for either with the bus resistors left out.
Loosening Sparse's pivot rule to `pivrel=1e-5` made the point slower, 458 s.

| Corner of the extracted array, point 0 | Tree at 1b20c1a | Round-robin placement | How it converged |
|---|---|---|---|
| tt | 2 min 51 s | 6 min 19 s | Newton |
| ss_cold | 3 min 23 s | 10 min 16 s | Newton |
| ss_hot | 2 min 49 s | 6 min 42 s | Newton |
| ff_hot | 2 min 37 s | 6 min 29 s | Newton |
| ff_cold | not converged after 18 min, when it was stopped | 71 min 46 s | Newton fails, then gmin stepping |
| tt, Monte Carlo sample 1 | not run | 6 min 53 s | Newton |
| ff_cold, Monte Carlo sample 1 | 17 min 38 s | not run | Newton fails, then gmin stepping |

The 16 points at tt on the round-robin placement took 6 min 16 s to
6 min 53 s each, six at a time. The targets of design review R7, 5 s for
one point after reading and 40 s for a Monte Carlo sample of six points,
are missed by a factor of about 80 (`doc/dac_array.md`, First bench). At
ff_cold the bench's first guesses are too far from the operating point,
and Newton gives way to gmin stepping. Its 72 minutes on the round-robin
placement are past the bench's allowance of 30 minutes in
`signoff/dac.toml`, so `signoff sim` would stop that run. With the earlier guess of 0.6 V,
`signoff sim` itself took 19 min 42 s for ff_cold and 9 min 53 s for
ss_cold on the netlist of 1b20c1a, both through gmin stepping, and
29 min 16 s for the five corners three at a time, its extraction of 6 to
7 minutes included.
