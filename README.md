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
| `make model` | prints the behavioural model's SNR for ideal, corner and Monte Carlo weights of the sign-off run in `build/signoff/dac/spec` (another with `SPEC=`) and draws its spectrum to `build/model/spectrum.png` (`PLOT=`), as in `doc/model.md` |
| `python3 benches/unit_sizing.py` | reruns the unit sizing study and writes `doc/unit_sizing.md` |
| `python3 benches/supply_network.py NETLIST` | counts the resistors, nodes, largest node degree and value range of VDD and VSS in an extracted netlist |
| `python3 -m clinch.gradients` | prints the placement's sensitivity to linear and second-order threshold gradients, as tabled in `doc/dac_array.md` |
| `signoff sim signoff/dac.toml wiring_drops --corner ss_hot` | prints the supply, bus and strap drops of the extracted array with every element on OUTP at 1.3 V, the bias mirror's ground above the VSS pin, and each stage's least cascode margin over the schematic's vdsat |
| `signoff sim signoff/dac.toml mismatch --corner tt --samples 2` | prints every element current and the ratios of the extracted array from one operating point a sample, as does `weights` with the largest stage-1 deviation (`doc/matching.md`) |
| `signoff sim signoff/dac.toml weights --corner tt --schematic --at outputs=1.0` | prints the ratios, one element's current and each stage's bus voltage on the schematic with the outputs at 1.0 V in place of 0.9 V, for the split of the ratio error in `doc/matching.md` |
| `signoff sim signoff/dac.toml wake --corner tt` | runs the wake deck on the extracted array through `benches/array_deck.py`, as are `compliance`, `settling` and `powerdown` (`doc/dynamics.md`) |
| `signoff sim signoff/dac.toml op_time --corner tt` | prints the read time, and the analysis time and Newton iterations of each of six operating points of the extracted array in one run |

On a fresh machine `.ci/run` installs what the tests need and then calls
`make test`. It installs make and Python's venv from Debian where they are
missing, creates a virtual environment `.venv` in the clone, installs
klayout, numpy, scipy and pytest into it with pip, and puts it first on
PATH, since a Debian python3 refuses pip outside a virtual environment. It
fails when the sign-off says FAIL. The same environment outside CI:

    python3 -m venv .venv
    .venv/bin/python -m pip install klayout numpy scipy pytest
    PATH="$PWD/.venv/bin:$PATH" make test PYTHON=.venv/bin/python

## Tools

The project needs the machine's `signoff` command, the sky130A process kit
under `PDK_ROOT`, ngspice, Magic, Netgen and KLayout on `PATH`, and Python
3.11 or later with klayout, numpy, scipy and pytest. `make model` also needs
matplotlib (`python3 -m pip install matplotlib`) for its spectrum. It is
imported only there, CI does not install it, and `make model` says so when
it is missing. `signoff` is the project's sign-off. Its last line is one of
SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR, and only SIGNOFF PASS is signed
off. While `signoff/pending` holds a row, a run ends SIGNOFF OPEN at best.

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
| `clinch/model.py` | the behavioural model of the four modulators with DWA, its SNR from the sign-off's element weights, and the reader of a sign-off run |
| `benches/` | ngspice decks, one per bench, the unit sizing study with its wake stand-in, the bias study, the readers of the extracted array (supply network, wiring drops, matching), and the runner of the array's decks with its memory slots |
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

| Cores | Command | Wall time at 58f543a | Wall time at 3a0041a | Wall time at 5c32b57 | Wall time at 566c1f9 |
|---|---|---|---|---|---|
| 8 | `time env HOME=/tmp/emptyhome .ci/run` | 9 min 44 s | 6 min 3 s | 6 min 5 s | not run |
| 2 | `time env HOME=/tmp/emptyhome taskset -c 0,1 .ci/run` | 24 min 24 s | 9 min 0 s | 8 min 17 s | 7 min 11 s |

Each run was made with no other work on the machine, except that a
pytest run of about 20 s shared the 8-core run at 5c32b57. The run at
566c1f9 put Debian's python3 3.13 first on PATH (`PATH=/usr/bin:$PATH`),
so that `.ci/run` built its virtual environment from it, and shared the
machine with single ngspice runs. On two cores
the sign-off reported the times below, and its checks overlap. Pytest
took 16 to 21 s. These runs were made before the matching benches of the
array.

With the matching benches, `.ci/run` on a clean clone of 718c4b6 took
35 min 13 s on 8 cores (pytest 531 passed), while single ngspice runs
shared the machine. On a clean clone of 2edda1b under `taskset -c 0,1` it
took 61 min 34 s, 111 CPU-minutes, with spec at 3,610 s. Both ended
SIGNOFF OPEN on the pending rows only. The two-core run is 1.6 minutes over
the hour. It shared the machine with runs of the array's decks on the other
six cores, and its 125 matching runs were already down to one operating
point each, so no point a sample is left to cut. The ff_cold samples take
about 74 s each against 21 s at tt, about 37 of the 111 CPU-minutes.

The compliance, settling, wake and powerdown decks add about 65
CPU-minutes at five corners (Run time of the array's decks below). On two
cores that is about 32 minutes more, some 94 minutes in all, an estimate
from the CPU times and not a run. The unit sizing study is not part of CI:
it took 6 minutes on 8 cores (`python3 benches/unit_sizing.py`).

| Check | Two cores, before the array (2b318b7) | Two cores, rows fed at both ends (58f543a) | Two cores, tree supply (3a0041a) | Two cores, round-robin placement (5c32b57) | Two cores, bias ground strap (566c1f9) |
|---|---|---|---|---|---|
| drc | 26 s | 130 s | 93 s | 84 s | 83 s |
| lvs | 26 s | 193 s | 135 s | 132 s | 83 s |
| pex | 101 s | 720 s | 435 s | 402 s | 352 s |
| spec | 781 s | 1436 s | 515 s | 473 s | 403 s |
| whole `.ci/run` | 13 min 15 s | 24 min 24 s | 9 min 0 s | 8 min 17 s | 7 min 11 s |

`signoff extract signoff/dac.toml dac_array` alone took 7 min 15 s on one
core at 12e39b6, 6 min 13 s on the tree supply and 5 min 9 s on the
round-robin placement, with other runs on the machine.

## Run time of the array's bench

The array's benches run ngspice on the extracted netlist of `dac_array`
with KLU at reltol 1e-4, from 35 first guesses, on one thread
(`doc/dac_array.md`, Operating point). The figures below were printed by
`benches/op_time.py`, which runs the first six points of
`benches/array_currents.sp` in one ngspice run with ngspice's own timers.
It was run as the sign-off runs a command bench, with the header that
`signoff sim` writes for each corner and the netlist of `signoff extract
signoff/dac.toml dac_array` of this commit, two runs at a time. The Monte
Carlo samples use the header that `signoff sim ... --samples 2` writes for
sample 1, with the kit's mismatch on and seed 1. `signoff sim
signoff/dac.toml op_time --corner tt`, which extracted the array again
(47,162 resistors and 34,261 capacitors against 47,146 and 34,189), ran the
same script in 147 s: its first point took 6.9 s in 30 iterations, but its
second fell into gmin stepping, 303 iterations in 54 s, where the table's
run converged in 30.

| Corner | Read | First point | Its iterations | Each later point | Six points, one run |
|---|---|---|---|---|---|
| tt | 13.3 s | 4.58 s | 30 | 15.9 to 17.7 s | 102 s |
| ss_cold | 13.4 s | 4.12 s | 30 | 15.2 to 15.6 s | 96 s |
| ss_hot | 14.7 s | 4.46 s | 29 | 14.7 to 17.2 s | 98 s |
| ff_hot | 12.8 s | 5.00 s | 29 | 15.5 to 16.6 s | 100 s |
| ff_cold | 13.0 s | 52.6 s | 473, gmin stepping | 58.4 to 68.7 s | 380 s |
| tt, Monte Carlo sample 1 | 15.3 s | 4.69 s | 30 | 14.4 to 15.7 s | 96 s |
| ff_cold, Monte Carlo sample 1 | 13.0 s | 48.8 s | 462, gmin stepping | 59.6 to 72.1 s | 381 s |

Design review R14 asks for 3 s a point after the read at every corner and
in a Monte Carlo sample, and 35 s for a sample of six points with its read.
Both are missed. Each op after the first in a run costs about 11 s more,
outside the solver, so six runs of one point cost about what one run of
six does.

The first point at tt on the drawings so far:

| Netlist | Devices, resistors, capacitors | Solver | First point at tt after the read |
|---|---|---|---|
| schematic | 3,428, 0, 0 | KLU | 1.4 s, 29 iterations |
| extracted at 12e39b6 | 3,428, 179,446, 38,937 | KLU | not converged after 45 min |
| extracted, tree at 1b20c1a | 3,428, 46,454, 32,165 | Sparse 1.3 | 163 to 193 s, 29 iterations |
| extracted, round-robin placement at 5741b41 | 3,428, 46,569, 34,314 | Sparse 1.3 | 442 s, 29 iterations |
| the same, from plain sources | 3,428, 46,569, 34,314 | KLU, reltol 1e-4 | 4.9 s, 31 iterations |
| extracted, bias ground strap | 3,428, 47,146, 34,189 | KLU, reltol 1e-4 | 4.6 s, 30 iterations |

With Sparse 1.3 the 5741b41 netlist took 72 minutes at ff_cold, through
gmin stepping, past the bench's allowance of 30 minutes in
`signoff/dac.toml`. KLU takes under a minute for the same point.
`benches/wiring_drops.py` now takes about 21 s a corner, its read
included.

## Run time of the array's decks

The compliance, settling, wake and powerdown decks were run as the
sign-off runs them, through `benches/array_deck.py`, with the header of
each corner. The compliance, settling and powerdown runs took the
extracted netlist of the sign-off run of 718c4b6, two or three runs at a
time on this machine. The wake runs took the netlist that `signoff sim`
extracted from e8c724f, five runs at a time, with 0.35 pF on the
IREF pin, each holding a memory slot from its start. The times are wall
times of one run, its read of about 15 s included, and for the other three
decks the CPU time is within 3 % of them. The run marked with an asterisk
was made with the deck's earlier and smaller largest step of 0.5 ns.

| Deck | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| compliance | 134 s | 141 s | 163 s | 174 s | 143 s |
| settling | 162 s | 319 s * | 163 s | 333 s | 156 s |
| wake | 310 s | 367 s | 230 s | 411 s | 264 s |
| powerdown | 59 s | 63 s | 64 s | 167 s | 55 s |

The four decks come to about 65 CPU-minutes at five corners. The
compliance deck took 448 s at tt as a DC sweep of 0.1 V steps, every
point of which fell into gmin stepping. The matching bench takes about
21 s a run at tt and 74 s at ff_cold (`doc/matching.md`).
