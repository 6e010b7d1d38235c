# Bias and power-down

## Design

The bias cell sets the gate VBP of every unit source and the gate VBC of
every cascode, and it holds the array in power-down. The chip's reference
sources IREF = 4 uA into the IREF pin while PD is low. An nfet diode takes
it, and an nfet mirror in 4 uA units feeds 400 uA into a master of 400 of
the array's own unit cells and 40 uA into a VBC diode. The master sets VBP
at 1 uA a unit. The VBC diode is one pfet of the cascode's length and
0.5 um wider, at 40 uA, so the cascode gate tracks the cascode's
threshold. The cell is
written by `clinch/cells/bias.py`, with the mirror of
`clinch/cells/current_mirror.py` and the resistor of
`clinch/cells/poly_resistor.py`.

| Device | Kind | W (um) | L (um) | Count | Gate | Drain |
|---|---|---|---|---|---|---|
| IREF diode | nfet_01v8 | 0.5 | 2 | 1 | ng | IREF |
| Master feed | nfet_01v8 | 0.5 | 2 | 100 | ng | VBP |
| VBC feed | nfet_01v8 | 0.5 | 2 | 10 | ng | VBC |
| Master source, cascode | unit_source | 9, 4 | 12, 0.5 | 400 | VBP, VBC | VBP |
| VBC diode | pfet_01v8 | 4.5 | 0.5 | 1 | VBC | VBC |
| VBC pull-up | pfet_01v8 | 0.42 | 0.35 | 1 | pdb | VBC |
| Keep-alive sources | pfet_01v8 | 9 | 12 | 5 in series | VBP | |
| Keep-alive cascode | pfet_01v8 | 4 | 0.5 | 1 | VSS | VBP |
| Keep-alive resistor | res_xhigh_po_0p35 | 0.35 | 12 | 40 in series | | VBP to VSS |
| Gate switch | nfet_01v8 | 1 | 0.15 | 1 | pdb | IREF to ng |
| IREF clamp, gate clamp | nfet_01v8 | 0.42 | 0.15 | 2 | PD | IREF, ng |
| PD inverter | pfet, nfet_01v8 | 0.42 | 0.35, 0.15 | 2 | PD | pdb |

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| IREF | input | 4 uA sourced into the pin by the chip's reference, which steps on as PD falls and puts at most 0.35 pF on the pin |
| PD | input | power-down, active high |
| VBP | output | gate of every unit source |
| VBC | output | gate of every cascode |

## Normal operation

IREF flows into the drain of the mirror's diode unit, and the gate switch
closes the diode onto the mirror's common gate ng. The switch carries no
current once ng is charged, so in steady state its small overdrive at the
diode's 0.9 to 1.0 V costs nothing. During the wake it sits inside the
diode's loop, and its resistance with capacitance on the IREF pin adds a
second pole, which is why the reference may put at most 0.35 pF on the pin
(`doc/dynamics.md`, Wake). As first drawn, a switch of 4 um carried the
diode's 4 uA in series, and at ss -40 C the ideal reference forced the pin
to 2.5 V through it (a run of `bias_states` on that netlist, not kept).
The mirror's unit is 0.5 um by 2 um, whose gm/Id is 4.8 at tt and 3.9 to
6.1 over the corners, so that the mirror runs in strong inversion (design
review O2). A unit of 1 um by 1.5 um ran at 7.2 to 10.2 (run
`bias_choice_mirror`).

The master is diode-connected through its cascodes, so each master unit
has its source at the same drain voltage as the array's units. The
master's 400 uA leave its drains on their own met3 wiring and join VBP only
at the mirror. A first layout tied each unit's drain to its gate in the
unit, so the master current flowed on the gate wiring. After extraction
each array unit carried 1.28 to 1.34 uA against the master's 1 uA (a run of
`bias_wake` on that layout, not kept), as if the master's gates sat about
30 mV above the VBP that the array saw.

The VBC diode puts the cascode gate one cascode threshold and overdrive
below VDD. The array's cascodes carry 1 uA at a 45th of the diode's
current density, so the unit source keeps its drain at its saturation
voltage plus the difference of the two gate voltages. The 40 uA flow all
the time, so the 12 pF of cascode gates are pulled down at 40 uA at
wake-up.

Operating point of the schematic with one unit on VBP and VBC, from
`benches/bias_states.sp` (run `bias_states`, `signoff sim signoff/dac.toml
bias_states --schematic`):

| Corner | IREF (V) | VBP (V) | VBC (V) | Unit mid (V) | Master (uA) | VBC branch (uA) | Keep-alive (uA) | Supply (uA) | Unit (uA) | Mirror gm/Id |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.943 | 0.570 | 0.489 | 1.523 | 387.4 | 38.3 | 0.188 | 426.9 | 0.968 | 4.8 |
| ss_cold | 0.981 | 0.479 | 0.393 | 1.559 | 377.4 | 37.1 | 0.179 | 415.7 | 0.943 | 5.4 |
| ss_hot | 0.995 | 0.634 | 0.541 | 1.492 | 386.2 | 38.1 | 0.190 | 425.5 | 0.965 | 3.9 |
| ff_cold | 0.901 | 0.497 | 0.428 | 1.561 | 388.2 | 38.5 | 0.185 | 427.9 | 0.970 | 6.1 |
| ff_hot | 0.902 | 0.654 | 0.581 | 1.496 | 393.8 | 39.1 | 0.194 | 434.1 | 0.984 | 4.5 |

The mirror's outputs sit at VBP and VBC, 0.38 to 0.65 V, against the
diode's 0.90 to 1.0 V, so the master gets 377 to 394 uA instead of 400 uA.
There is no room for an nfet cascode under VBP, whose pfets have
thresholds near 1 V, and a strong-inversion nfet needs about 0.4 V of its
own. The error is common to every unit and is a gain error of the full
scale.

## Power-down

With PD high, the pull-up takes VBC to VDD and turns every cascode off, so
the unit sources carry no current. The gate switch opens the reference
path, and the two clamps hold the IREF pin and the mirror's gate at VSS.
VBP is held by the keep-alive replica: five unit sources in series, whose
stack carries a fifth of a unit's current at the unit's gate voltage, with
a cascode whose gate is at VSS. It is fed by the 3.5 MOhm resistor from
VBP to VSS. The stack's lowest node, replica5, sits at 0.94 to 1.16 V,
not at the 1.47 to 1.55 V of a unit source's drain, since the replica's
cascode has no bias but VSS in power-down. The replica and the resistor
stay in place with PD low, where the replica's 0.19 uA run at the master's
current density and do not move VBP.

Every node in power-down, from the same run:

| Node | tt | ss_cold | ss_hot | ff_cold | ff_hot | Held by |
|---|---|---|---|---|---|---|
| pdb (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | PD inverter |
| IREF (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | IREF clamp |
| ng (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | gate clamp |
| VBC (V) | 1.800 | 1.800 | 1.800 | 1.800 | 1.800 | pull-up |
| VBP (V) | 0.584 | 0.510 | 0.654 | 0.506 | 0.641 | keep-alive replica |
| replica1 (V) | 1.782 | 1.786 | 1.780 | 1.784 | 1.778 | keep-alive replica |
| replica3 (V) | 1.734 | 1.749 | 1.727 | 1.743 | 1.720 | keep-alive replica |
| replica5 (V) | 1.037 | 1.155 | 0.953 | 1.140 | 0.939 | keep-alive replica |
| Master and unit mid (V) | 1.800 | 1.800 | 1.800 | 1.800 | 1.800 | unit sources in triode |
| Keep-alive (uA) | 0.165 | 0.125 | 0.161 | 0.168 | 0.213 | resistor |
| Supply (nA) | 165.5 | 125.7 | 161.4 | 168.6 | 214.0 | |
| One unit (pA) | 0.91 | 0.91 | 0.91 | 0.91 | 0.92 | |

The resistor's inner nodes divide VBP. The bias cell draws 0.21 uA at
ff 85 C, almost all of it the keep-alive, so the array and its drivers keep
0.79 uA of the 1 uA row.

The held VBP is not within a few millivolts at every corner. The
resistor's sheet resistance spreads by 15 % with the corners, and VBP,
which sets its current, moves from 0.48 to 0.65 V, so the keep-alive runs
from 0.125 to 0.213 uA against the 0.18 to 0.19 uA of the master's
density. A held VBP above its operating value starts the array low and
partly cancels the kick, and one below adds to it, so the resistor is
sized long. An accurate keep-alive current needs a reference that runs in
power-down, which this cell does not have. The stretch row
`bias_vbp_held_aim` prints the architecture's aim of 5 mV. The gating row
`bias_vbp_held` is set at 40 mV either way, to catch a broken keep-alive:
a current off by a factor of two moves VBP by about ln 2 over the unit's
gm/Id of 9 to 11, which is 65 to 75 mV. That is an estimate, not a run.

## Wake-up

PD falls as the reference steps on. IREF charges the mirror's gate through
the diode, the VBC feed pulls VBC down from VDD at up to 40 uA, and as the
cascodes turn on the unit sources leave triode. Their gate charge moves
from drain to source and kicks VBP down, so the array current overshoots,
and the master recovers it with the time constant of VBP's capacitance
over its gm. The cell has no timer.

The wake bench `benches/bias_wake.sp` runs the extracted bias cell with 680
instances of the extracted unit cell on VBP and VBC, drains at 0.9 V, so
the kick is in the bench. It takes the operating points with PD low and
with PD high, then runs 3 us from PD falling and finds the last moment the
array current leaves 0.1 % of the operating point. The table comes from
`signoff sim signoff/dac.toml bias_wake --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` on the drawing of this commit, with the
VBC diode at 4.5 um, extracted. The unit current of 0.959 uA at tt lies
within 0.4 % of the array's 0.963 uA (`doc/dac_array.md`, First bench); the table
it replaces read 0.982 uA on a drawing before the array's tree supply.

| Corner | Gate charged (ns) | VBC within 10 mV (ns) | Kick lowest at (ns) | Kick (mV) | Recovery (ns) | Wake (ns) | Time constant (ns) | Held VBP (mV) | Held VBP in current (%) | PD supply (uA) | Margin (mV) | Unit (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 404 | 443 | 389 | 106.2 | 970 | 1359 | 141.5 | 13.1 | 12.3 | 0.165 | 105.4 | 0.959 |
| ss_cold | 455 | 480 | 428 | 91.0 | 891 | 1319 | 128.4 | 30.5 | 33.4 | 0.126 | 93.1 | 0.933 |
| ss_hot | 429 | 451 | 389 | 102.0 | 1021 | 1410 | 148.9 | 19.5 | 16.5 | 0.161 | 118.0 | 0.958 |
| ff_cold | 344 | 442 | 388 | 110.5 | 882 | 1270 | 122.4 | 7.6 | 8.2 | 0.168 | 89.9 | 0.959 |
| ff_hot | 394 | 428 | 365 | 127.5 | 1043 | 1408 | 147.3 | -13.1 | -11.0 | 0.214 | 113.3 | 0.976 |

The mirror's gate is charged once it is within 1 % of its operating
value, and VBC has fallen once it is within 10 mV of its own. VBC gets
there 0.43 to 0.48 us after PD falls. That is inside half a microsecond,
but not well inside as planned, because VBC waits for the mirror's gate,
which IREF's 4 uA charge through the one diode unit. The gate charges more
slowly in the extracted cell than in the lumped study below (161 to
236 ns). The wiring of the mirror's 268 um row is the likely cause, but no
run separated it. At four corners the kick is lowest before the gate has
fully charged. The recovery runs from the kick's lowest point to the end
of the wake. The held VBP in current terms is the held offset times the
unit's gm/Id, positive for a current below its operating value. The wake
stays 90 ns or more inside the bias row's 1.5 us, and the 2 us of the
specification's wake row leave 0.59 us at ss 85 C for the array's wiring
and settling.

The bench's 680 units carry none of the array's VBC and VBP wiring, about
3 pF and 14 pF by design review R12's count. As an estimate, not a run,
3 pF more on VBC at the 40 uA feed over VBC's 1.26 V fall at ss 85 C adds
about 95 ns before the cascodes turn on, and 14 pF more on VBP's 626 pF
adds 2.2 % to the recovery's time constant, about 20 ns over the wake. The
array should then wake in about 1.53 us at ss 85 C, 0.47 us inside the
specification's row, which the wake bench of the array has still to
measure.

## Choice of the remedy for the kick

`benches/bias_choice.sp` is the same circuit on the kit's models with the
master and the array lumped, so that remedies can be compared in seconds.
Run `bias_choice_master` (`signoff sim signoff/dac.toml bias_choice
--schematic --at nmaster=240,320,360,400,480`) and run
`bias_choice_cancel` (`--at ccancel=20p,40p`) gave:

| Remedy | Wake over five corners (us) | Active current at tt (uA) | Master area (mm²) |
|---|---|---|---|
| Master of 240 units | 1.53 to 1.85 | 930 | 0.036 |
| Master of 320 units | 1.32 to 1.57 | 1008 | 0.048 |
| Master of 360 units | 1.26 to 1.48 | 1046 | 0.054 |
| Master of 400 units (chosen) | 1.21 to 1.41 | 1085 | 0.060 |
| Master of 480 units | 1.15 to 1.32 | 1163 | 0.072 |
| 400 units and 20 pF from VBP to pdb | 2.23 to 3.01 | 1085 | 0.060 and the capacitor |
| 400 units and 40 pF from VBP to pdb | not settled 3.5 us after PD falls | 1085 | 0.060 and the capacitor |

The active current is the whole supply of the lumped bias and array, and
the area is the master's unit cells at the 149.3 um² outline of one cell.
A capacitor on the inverted PD lifts VBP as soon as PD falls, while the
kick comes 350 to 400 ns later, when VBC has fallen, so it adds an error of
the other sign instead of cancelling one. A cancelling charge would have to
be timed by VBC itself. A buffer that drives VBP during wake-up was not
simulated. To hold VBP's 0.6 nF it needs a transconductance like the
master's, so its saving lies in a bias current that is turned off after
wake-up, and it needs a timer and leaves its offset to the master when it
lets go. The master of 400 units keeps 90 ns of margin at the lumped worst
corner, where 360 units keep 20 ns, and it needs no timer.

The same deck sized the rest of the cell (runs `bias_choice_vbc`,
`--at vbc_w=3.5,4.5`, `bias_choice_pass`, `--at pass_w=0.42,4`, and
`bias_choice_mirror`, `--at mirror_w=1 --at mirror_l=1.5`):

| Choice | Figure over five corners |
|---|---|
| VBC diode 3.5 um | margin 116 to 157 mV |
| VBC diode 4 um (chosen first) | margin 100 to 135 mV |
| VBC diode 4.5 um (chosen) | margin 86 to 116 mV |
| Gate switch 0.42 um | wake 1.21 to 1.70 us, the gate charged in 0.54 us at ss_cold |
| Gate switch 1 um (chosen) | wake 1.21 to 1.41 us |
| Gate switch 4 um | wake 1.22 to 1.44 us |
| Mirror unit 1 um by 1.5 um | gm/Id 7.2 to 10.2 |
| Mirror unit 0.5 um by 2 um (chosen) | gm/Id 3.9 to 6.1 |

The margin here is the unit source's, its source-drain voltage less its
saturation voltage. A wider diode lifts VBC, which gives the cascode room
and takes it from the source. The diode was first drawn at 4 um. On the
extracted array at OUTP = 1.3 V and ss 85 C that left the least stage-1
cascode 36 mV above saturation (`benches/wiring_drops.py`,
`doc/dac_array.md`, Wiring drops), not the 50 mV that the unit's sizing
promises (design review R11). On the schematic at OUTP = 1.3 V a stage-1
cascode kept 47 mV at 4 um, 65 mV at 4.5 um and 81 mV at 5 um at ss 85 C,
and the unit source 84 mV at 4.5 um and 72 mV at 5 um at ff -40 C, below
the 80 mV floor of the row `bias_vbc_margin` (runs of the schematic with
the diode's width edited in a copy of the view, not kept). The diode is
now 4.5 um.

## Hand checks

The recovery's time constant at tt is compared with C/gm. VBP carries
1086 unit gates: the array's 680, the master's 400, the bench's replica
unit and the five keep-alive sources. At the 576 fF of an extracted unit's
gate (`doc/unit_sizing.md`) that is 626 pF. The master's gm is 400 times
the unit's gm/Id of 9.30 times its 0.982 uA, 3.65 mS (the sign-off run
above). C/gm is 171 ns, and the bench's last decade of recovery gives
139 ns, 0.81 of the hand figure.

The kick at tt is compared with the gate charge that moves as the sources
leave triode. At the operating VBP a unit source holds 467.9 fC on its
gate with its drain at VDD and 418.8 fC at its operating drain voltage, a
difference of 49.1 fC (run `bias_states`, the model's qg of a kit device
of the unit's size and of the unit cell's source). For the 1081 sources
that turn on, that is 53.1 pC, or 85 mV on 626 pF. The bench's kick is
107.4 mV, 1.26 times the hand figure. The master's feed, which pulls VBP
down before the cascodes conduct, is a likely part of the rest, but no run
separated it.

## Solver

The operating points of the wake bench run ngspice's default solver and
its transient runs KLU, which is about ten times faster here. Since the
array's landing `signoff/dac.toml` asks for KLU in every run, so the deck
chooses the default solver again with `option sparse` before its first
operating point. With KLU
the operating point of the extracted cells at ff_hot came out at
VBP = 0.23 V and 2.1 mA of supply, against 0.65 V and 0.43 mA with the
default solver (runs of `bias_wake` on an earlier netlist, not kept). With
KLU, a stand-in deck of the tests also read 9 A of supply current through
a 9 MOhm load. The bench therefore checks the first point of its KLU
transient against the power-down operating point of the default solver
and gives no wake time when they differ by 1 mV or more. The default
solver has its own weakness here: on the final netlist it put VBP at 2.5 V
at ff_hot (a run of `bias_wake` without first guesses, not kept), so the
deck sets first guesses of VBP, VBC, ng and IREF with `.nodeset`.

At tt the whole deck was run once more with the default solver for the
transient too, on the unit cell as it was before its tap contacts were
thinned. The wake of 1360.3 ns, the kick of 107.47 mV and the time
constant of 139.2 ns agree with the KLU run to every printed digit. The
KLU run took about 3 minutes and the default solver 36 minutes, while
other runs shared the machine.

## Layout

The master's 400 unit cells sit on a grid of 20 by 20 at the array's pitch
of 15.6 um by 11.36 um, each in its own n-well, inside an n-tap ring. Each
row carries the gates on met2 to a collector on the right, the cascode
gates on met2 to a collector on the left and the drains on met3 to a third
collector. The supply is drawn as in the array (`doc/dac_array.md`,
Supply): a via stack from each unit's tap to a met4 stripe along its row,
and a met5 trunk over the middle of the master that meets every stripe and
reaches down to a stripe over the band's n-tap. Below the master a band
holds the keep-alive replica, the VBC diode, the logic and the resistor,
and a channel of met3 tracks below the band joins them with met2 drops.
The mirror's row lies under the channel, centred under the master. The
cell is 318.3 um by 266.6 um and passes DRC, LVS and extraction in
`signoff run`.
