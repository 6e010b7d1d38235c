# Compliance, settling, wake and power-down of the element array

## Design

Four locked rows decide whether the array works as a converter output and as
a duty-cycled block. The full scale may change by at most 0.2 % while an
output moves from 0.5 to 1.3 V. A full-scale step must settle within 0.05 %
in 100 ns into the termination of 1.1 kOhm to 0.5 V with 1 pF. The array
must wake from power-down to within 0.1 % of full scale in 2 us, and draw at
most 1 uA in power-down. Every row holds on the extracted `dac_array` at the
five corners with a reference that sources 4 uA into IREF, steps on as PD
falls and puts at most 0.35 pF on the pin. The circuits that set these
figures are described in `doc/bias.md` (wake-up and power-down),
`doc/switch_pair.md` (the drivers) and `doc/dac_array.md` (the array and its
wiring).

## Benches

Each bench is an ngspice deck in `benches/`. The sign-off runs it through
`benches/array_deck.py`, which puts the sign-off's header and extracted
netlist in front of the deck, waits for one of the memory slots that the
matching bench also uses (`benches/memory_slots.py`), and prints the
deck's figures.

| Bench | Stimulus | Figure |
|---|---|---|
| `compliance` | every element on one output, which steps from 0.5 to 1.3 V in steps of 0.2 V held 2 us each, the other output, TBUS and REF at 0.9 V, then the same on the other output | `fs_change_pct`, the larger change of an output's current over its steps, in % of the full scale at 0.9 V |
| `settling` | 1 pF and 1.1 kOhm to 0.5 V on each output, every bit from low to high at 20 ns and back at 170 ns through gates of kit devices | `t_settle_ns`, the longest time from a bit edge to the last moment an output leaves its band, over both edges and both outputs |
| `wake` | the settling load, the array in power-down with IREF off until PD falls and IREF steps on at 200 ns with 0.35 pF on the pin, run for 3 us more, once with every bit high and once with every bit low | `t_wake_ns`, the longer time from PD falling to the last moment OUTP (bits high) or OUTN (bits low) leaves its band |
| `powerdown` | PD high, IREF off, outputs at 0.9 V, with every bit low, every bit high, and every bit low with every test select high | `i_pd_ua`, the largest current of the three states that leaves VDD and the inputs held at VDD |

The settling and wake bands follow the locked rows and design review R5.
Each final value is an operating point of the same circuit, with the code
held for settling and with PD low for wake, and each band is 0.05 % or
0.1 % of that operating point's full-scale current across the 1.1 kOhm
termination. A run whose output is outside its band at the end of its
window, 150 ns after a settling edge or 3 us after PD falls, prints no
figure and so fails its row. The bias cell has no timer, so 3 us is past
its settling.

The transients start from operating points solved with the guesses of
`benches/array_currents.sp`. The wake starts from ngspice's own start
with PD high, which converged at every corner. The compliance steps are a
transient with Gear's method because a DC sweep of the extracted array fell
into gmin stepping at every point (about 25 s a point at tt), and because
the trapezoidal rule left the output sources' currents ringing by 0.1 % for
microseconds after each step. On the schematic at tt the stepped transient
met the DC sweep within 0.1 ppm.

## Results

The figures below are from runs of the four decks as the sign-off runs
them (`benches/array_deck.py`), with the header of each corner. The
compliance, settling and power-down runs took the extracted netlist of the
sign-off run of 718c4b6, whose drawing is fdea9e0's. The settling run at
ss_cold was made with the deck's earlier largest step of 0.5 ns, and the
others with the present 2 ns. At tt the larger step moved the settling
time by 0.17 ns. The wake runs took the netlist that `signoff sim
signoff/dac.toml wake --corner ss_cold` extracted from e8c724f, whose
drawing is also fdea9e0's, and the present deck with 0.35 pF on the IREF
pin. The sign-off run of each commit measures every row again.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Full-scale change, 0.5 to 1.3 V (%) | 0.2 | 0.035 | 0.026 | 0.039 | 0.035 | 0.044 |
| Settling (ns) | 100 | 75.4 | 62.2 | 77.9 | 72.2 | 79.2 |
| Wake (ns) | 2000 | 1645 | 1966 | 1706 | 1560 | 1706 |
| Power-down current (uA) | 1 | 0.167 | 0.127 | 0.164 | 0.170 | 0.220 |
| Full scale, every bit high (uA) | | 654.7 | 637.2 | 653.2 | 655.4 | 666.0 |

Every row holds at every corner. The wake leaves the least margin, 34 ns
at ss_cold.

### Settling

The slow edge is always the output that receives the full scale, OUTP on
the rising bits and OUTN on the falling bits. The output that lets go
settles in 14 to 19 ns.

| Edge and output | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Bits rise, OUTP (ns) | 70.7 | 58.5 | 72.8 | 67.8 | 74.1 |
| Bits rise, OUTN (ns) | 15.2 | 14.7 | 15.9 | 14.2 | 15.9 |
| Bits fall, OUTP (ns) | 17.9 | 17.0 | 18.6 | 16.9 | 18.4 |
| Bits fall, OUTN (ns) | 75.4 | 62.2 | 77.9 | 72.2 | 79.2 |

### Wake

The wake is split as in `doc/bias.md`. VBC has fallen once it is within
10 mV of its operating value, the kick is the lowest VBP after PD falls,
and the rest is VBP's recovery through the master. VBP starts from the
value that the keep-alive replica holds in power-down.

| Part of the wake | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VBC fall (ns) | 683 | 736 | 695 | 676 | 667 |
| VBP at its lowest (ns after PD falls) | 518 | 581 | 522 | 517 | 486 |
| Kick of VBP (mV) | 115.2 | 101.8 | 108.4 | 122.2 | 133.2 |
| Recovery, lowest VBP to the band (ns) | 1127 | 1385 | 1184 | 1043 | 1220 |
| Held VBP against its operating value (mV) | 14.0 | 31.4 | 20.3 | 8.5 | -12.3 |
| Wake (ns) | 1645 | 1966 | 1706 | 1560 | 1706 |

The bias cell's own bench with 680 extracted units (`bias_wake`) wakes in
1.27 to 1.41 us. It carries none of the array's VBC and VBP wiring (design
review R12) and nothing on the IREF pin. Every bit high and every bit low
gave the same wake within 0.2 ns.

More capacitance on the IREF pin slows the wake, most at ss -40 C. The
gate switch that closes the mirror's diode onto its gate lies inside the
diode's loop, and with capacitance on the pin the pin overshoots while the
mirror's gate lags behind it through the switch. The wake deck with other
capacitances on the pin gave these figures on the same netlist.

| Capacitance on IREF (pF) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | | 1503 | | | |
| 0.2 | | 1684 | | | |
| 0.3 | 1633 | 1873 | 1694 | 1549 | 1695 |
| 0.35 | 1645 | 1966 | 1706 | 1560 | 1706 |
| 0.375 | | 2011 | | | |
| 0.4 | | 2055 | | | |

At 0.4 pF and ss_cold the pin rose 291 mV above its final value, 628 ns
after PD fell, while the mirror's gate overshot by 16 mV at 1078 ns. OUTP
then rang with a period of about 0.7 us, from -0.47 % of full scale 1.6 us
after PD fell to +0.27 % at 1.9 us, and stayed in its band only from
2.05 us.

### Power-down

At ff_hot the array draws 0.220 uA in power-down. The bias cell with its
keep-alive takes 0.214 uA of it (`bias_wake`, `pd_ua`), the 32 drivers
4.7 nA (`driver_leakage`, 0.144 to 0.154 nA each) and the 680 off units
1.5 nA (`bias_wake`, `array_pd_na`). The three states differ by at most
1.8 nA, every bit low being the largest at ff_hot and the test selects high
at the other corners.

## Hand checks

`tests/test_dynamics.py` holds recorded runs at tt and ff_hot
(`tests/cases/dynamics/`) against these estimates. They are the settling
and power-down runs above and a wake run of 718c4b6's netlist with nothing
on the IREF pin, since the estimates leave the pin out.

| Figure | Estimate | Estimate | Run | Tolerance |
|---|---|---|---|---|
| Settling at tt | 1.1 kOhm x 10.5 pF x ln(85 mV / 0.357 mV), design review R13 | 63 ns | 75.4 ns | 30 % |
| VBC fall at tt | (12 pF of cascode gates + 3.0 pF of wiring) x (1.8 - 0.489 - 0.010) V / 38.3 uA | 510 ns | 600 ns | 30 % |
| Wake at tt | lowest VBP at 435 ns, then (626 + 14.4) pF / (400 x 9.2 /V x 0.963 uA) x ln(9.2 /V x 115.6 mV / 0.1 %) | 1695 ns | 1563 ns | 30 % |
| Power-down at ff_hot | bias cell 0.2138 uA + 32 drivers 4.7 nA + 680 units 1.5 nA | 0.2200 uA | 0.2199 uA | 10 % |

The settling estimate takes R13's charge-sharing step of 85 mV. A single
pole carrying the whole 0.72 V step from 0.5 V into the band would take
1.1 kOhm x 10.5 pF x ln(2000) = 88 ns, and the run lies between the two.
The wake estimate refers the kick to current with the unit's gm/Id and
lets it decay with VBP's capacitance over the master's gm. The capacitances
are those of `doc/bias.md` and design review R12, and the VBC operating
point and branch current are the schematic's at tt (`doc/bias.md`,
Normal operation).

## Tests

`tests/test_dynamics.py` runs each deck on stand-ins of `dac_array`, made
of behavioural sources with known time constants, output conductances
and supply currents. The settling and wake figures meet tau ln(step / band)
within 1 %, a slow tail of 0.2 % through 300 ns and a held boost of 0.5 %
give no figure, and the worse of two unequal outputs is taken in both
orders. The compliance figure meets the conductance times 0.8 V over the
full scale, and the power-down figure takes the largest state and the
currents of the inputs at VDD. A case just inside and one just outside each
limit are run. The same file tests `benches/array_deck.py` on error lines,
failed measures and missing inputs.
