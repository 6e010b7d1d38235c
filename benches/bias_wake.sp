Bias wake: the bias cell loaded by 680 units of the array, from power-down to its operating point

* The load is 680 instances of the unit cell, which signoff supplies
* extracted, with their drains held at 0.9 V, so that the kick of their
* gates as the cascodes turn on is in the bench.

.param t_pd=200n t_stop=3.2u
.csparam t_pd = {t_pd}
.csparam t_stop = {t_stop}

* supplies and inputs
* PD falls at 200 ns and the reference steps on at the same instant. The
* transient starts from its operating point with PD high, which is the
* settled power-down state. The run lasts 3 us after PD falls, and the bias
* has no timer.
Vdd vdd 0 {vdd}
Vdd_array vdd_array 0 {vdd}
Vss vss 0 0
Vpd pd 0 dc 0 pwl(0 {vdd} {t_pd - 0.5n} {vdd} {t_pd + 0.5n} 0)
Iref 0 iref dc 4u pwl(0 0 {t_pd - 0.5n} 0 {t_pd + 0.5n} 4u)

Xdut vdd vss iref pd vbp vbc bias

* array stand-in
.subckt units_10 vdd vbp vbc drain
Xunit0 vdd vbp vbc drain unit_source
Xunit1 vdd vbp vbc drain unit_source
Xunit2 vdd vbp vbc drain unit_source
Xunit3 vdd vbp vbc drain unit_source
Xunit4 vdd vbp vbc drain unit_source
Xunit5 vdd vbp vbc drain unit_source
Xunit6 vdd vbp vbc drain unit_source
Xunit7 vdd vbp vbc drain unit_source
Xunit8 vdd vbp vbc drain unit_source
Xunit9 vdd vbp vbc drain unit_source
.ends units_10

.subckt units_100 vdd vbp vbc drain
Xten0 vdd vbp vbc drain units_10
Xten1 vdd vbp vbc drain units_10
Xten2 vdd vbp vbc drain units_10
Xten3 vdd vbp vbc drain units_10
Xten4 vdd vbp vbc drain units_10
Xten5 vdd vbp vbc drain units_10
Xten6 vdd vbp vbc drain units_10
Xten7 vdd vbp vbc drain units_10
Xten8 vdd vbp vbc drain units_10
Xten9 vdd vbp vbc drain units_10
.ends units_100

Xhundreds0 vdd_array vbp vbc array units_100
Xhundreds1 vdd_array vbp vbc array units_100
Xhundreds2 vdd_array vbp vbc array units_100
Xhundreds3 vdd_array vbp vbc array units_100
Xhundreds4 vdd_array vbp vbc array units_100
Xhundreds5 vdd_array vbp vbc array units_100
Xtens0 vdd_array vbp vbc array units_10
Xtens1 vdd_array vbp vbc array units_10
Xtens2 vdd_array vbp vbc array units_10
Xtens3 vdd_array vbp vbc array units_10
Xtens4 vdd_array vbp vbc array units_10
Xtens5 vdd_array vbp vbc array units_10
Xtens6 vdd_array vbp vbc array units_10
Xtens7 vdd_array vbp vbc array units_10
Varray array 0 0.9

* replica unit
* Kit devices of the unit's sizes on VBP and VBC, drain at 0.9 V, whose
* margin and gm/Id the extracted cells' renumbered devices can't give.
Xreplica_source replica_mid vbp vdd_array vdd_array sky130_fd_pr__pfet_01v8 w=9 l=12
Xreplica_cascode replica vbc replica_mid vdd_array sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vreplica replica 0 0.9

* first guesses of the operating point
* Without them the operating point of the extracted cells at ff_hot came
* out at VBP = 2.5 V, above the supply, with ngspice's default solver.
.nodeset v(vbp)=0.6 v(vbc)=0.5 v(xdut.ng)=0.9 v(iref)=0.9

* CPU budget: about 4 CPU-minutes a corner with the extracted cells

.control

* operating point, PD low
* dac.toml asks for KLU in every run, so the default solver is chosen here
* again for the two operating points (see the note at the transient).
option sparse
op
let margin_mv = (v(vdd_array) - v(replica_mid) - abs(@m.xreplica_source.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let unit_ua = i(vreplica) * 1e6
let array_ua = i(varray) * 1e6
let bias_ua = -i(vdd) * 1e6
let gm_id = @m.xreplica_source.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xreplica_source.msky130_fd_pr__pfet_01v8[id])
let vbp_op = v(vbp)
let vbc_op = v(vbc)
let gate_op = v(xdut.ng)
print margin_mv unit_ua array_ua bias_ua gm_id vbp_op vbc_op
set operating = $curplot

* power-down, the reference off
alter vpd dc = $&v(vdd)
alter iref dc = 0
op
let pd_ua = -i(vdd) * 1e6
let array_pd_na = i(varray) * 1e9
let vbp_held = v(vbp)
let vbp_pd_mv = (vbp_held - {$operating}.vbp_op) * 1e3
let vbp_pd_pct = vbp_pd_mv * 1e-3 * {$operating}.gm_id * 100
print pd_ua array_pd_na vbp_pd_mv vbp_pd_pct
set held = $curplot

* wake from power-down
* The operating points above run ngspice's default solver and the
* transient runs KLU, which is about ten times faster here. With KLU the
* operating point of the extracted cells at ff_hot came out at VBP = 0.23 V
* and 2.1 mA of supply, against 0.65 V and 0.43 mA with the default
* solver. So the transient's own start, which KLU solves, must agree with
* the held VBP within 1 mV, or the run gives no wake time.
option klu
tran 1n $&t_stop 0 5n
let start_mv = (v(vbp)[0] - {$held}.vbp_held) * 1e3
meas tran vbp_lowest min v(vbp) from=$&t_pd to=$&t_stop
let kick_mv = ({$operating}.vbp_op - vbp_lowest) * 1e3
print start_mv kick_mv

* the wake split
* The mirror's gate is charged once it is within 1 % of its operating
* value, VBC has fallen once it is within 10 mV of its own, and the kick is
* over when VBP is at its lowest.
let gate_done = 0.99 * {$operating}.gate_op
meas tran gate_at when v(xdut.ng)=$&gate_done rise=1
let t_gate_ns = (gate_at - t_pd) * 1e9
print t_gate_ns
let vbc_done = {$operating}.vbc_op + 10m
meas tran vbc_fall when v(vbc)=$&vbc_done fall=1
meas tran kick_at min_at v(vbp) from=$&t_pd to=$&t_stop
let t_vbc_ns = (vbc_fall - t_pd) * 1e9
let t_kick_ns = (kick_at - t_pd) * 1e9
print t_vbc_ns t_kick_ns

* wake time against the operating point
* The last crossing of the 0.1 % band counts only if the current ends
* inside it and has stayed there for the last 0.5 us of the run.
let array_now = i(varray)
let deviation = abs(array_now / {$operating}.array_ua * 1e6 - 1)
meas tran wake_end when deviation=1e-3 cross=last
let final = deviation[length(deviation) - 1]
let settled = (final lt 1e-3) and (wake_end le t_stop - 0.5u) and (abs(start_mv) lt 1)
if settled
  let t_wake_ns = (wake_end - t_pd) * 1e9
  let t_recovery_ns = (wake_end - kick_at) * 1e9
  print t_wake_ns t_recovery_ns
else
  echo the array current has not settled within 0.1 % by 0.5 us before the end, or the transient started apart from the held VBP
end

* recovery time constant
* The current's last decade, from 1 % to 0.1 % of its final value, takes
* ln(10) time constants of VBP.
meas tran decade_start when deviation=1e-2 cross=last
if settled
  let tau_ns = (wake_end - decade_start) / ln(10) * 1e9
  print tau_ns
end
.endc

.end
