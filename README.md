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
| `clinch/route.py` | the array's router on fixed tracks |
| `benches/` | ngspice decks, one per bench, the unit sizing study with its wake stand-in, and the bias study |
| `signoff/` | `dac.toml`, the locked limits copy, `pending` |
| `views/` | committed netlists, held equal to the built ones |
| `tests/` | pytest, with own inputs in `tests/cases/` |
| `doc/` | design notes and `design_review.rst` |

## Cells

| Cell | Contents | Notes |
|---|---|---|
| `unit_source` | pfet source 9/12 um under a pfet cascode 4/0.5 um | `doc/unit_sizing.md` |
| `switch_pair_s1` to `s4` | OUTP, OUTN and test switches with their driver | `doc/switch_pair.md` |
| `guard_ring` | n-tap and p-tap rings around one unit source | `doc/element_slice.md` |
| `element_slice` | one stage-4 element inside both rings | `doc/element_slice.md` |
| `current_mirror` | nfet mirror of unit W = 0.5 um, L = 2 um in the ratio 1 : 100 : 10, in one common-centroid row with dummies | the mirror of `bias` |
| `current_mirror_p` | pfet mirror of unit W = 2 um, L = 1 um in the ratio 2 : 4 | the primitive's pfet form |
| `poly_resistor` | keep-alive resistor of the bias cell: twelve xhigh poly bodies 0.35 by 40 um in series, in a p-tap ring | 3.54 MOhm at tt |
| `bias` | IREF mirror, a master of 400 units, the VBC diode and the power-down keep-alive | `doc/bias.md` |
| `dac_array` | the element array: 681 units in a common-centroid grid with 276 dummies, 32 switch pairs, the bias cell and the rings | `doc/dac_array.md` |
| `dac_array_rows` | the same array with its units in row order, for the gradient study; built, never signed off | `doc/dac_array.md` |

## CI wall time

The whole of `.ci/run` was timed in a fresh clone with an empty HOME, once
with all of this machine's cores and once restricted to two of them. Both
runs ended SIGNOFF OPEN with the same items.

| Cores | Command | Wall time |
|---|---|---|
| 8 | `time env HOME=/tmp/emptyhome .ci/run` | 9 min 44 s |
| 2 | `time env HOME=/tmp/emptyhome taskset -c 0,1 .ci/run` | 24 min 24 s |

Both runs were made at commit 58f543a, with no other work on the machine.
On two cores the sign-off reported the times below, and its checks
overlap. Pytest took 19 s. No bench of the array is in CI yet. The unit
sizing study is not part of CI: it took 6 minutes on 8 cores
(`python3 benches/unit_sizing.py`).

| Check | Two cores, before the array (2b318b7) | Two cores, with the array (58f543a) |
|---|---|---|
| drc | 26 s | 130 s |
| lvs | 26 s | 193 s |
| pex | 101 s | 720 s |
| spec | 781 s | 1436 s |
| whole `.ci/run` | 13 min 15 s | 24 min 24 s |

`signoff extract signoff/dac.toml dac_array` alone took 7 min 15 s on one
core.

## Run time of the array's bench

The first bench of the array, `benches/array_currents.sp`, reads two
elements in each of 16 operating points, one run a point. It was run at tt
with `signoff sim signoff/dac.toml array_currents --corner tt --at
point=...`, once with `--schematic`. The reading time was taken from the
same deck with its control section cut to one echo. Each run was timed on
one thread with the deck, header and netlist that `signoff sim` wrote,
while other runs held other cores.

| Netlist | Devices, resistors, capacitors | Reading | One point, reading included | 16 points |
|---|---|---|---|---|
| schematic | 3,428, 0, 0 | 9.5 s, 2.8 GB | 11.9 s | 1 min 3 s on 8 cores |
| extracted | 3,428, 179,446, 38,937 | 40 s, 3.0 GB | not converged after 45 min | none |

The extracted array gives no element current yet (`doc/dac_array.md`).
