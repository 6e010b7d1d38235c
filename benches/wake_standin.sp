Wake stand-in: the array of 680 units on a master diode of nmaster units, VBC slewing at 40 uA, VBP held in power-down by a replica

* The array and the master are lumped, k units into one pfet of width k*W
* and k fingers, so that each finger keeps the unit's width and model bin.
* At tt, lumped pairs were compared with k separate units on the same VBP,
* VBC and drain, at ws=4 ls=3 with k = 32 and 680 and at ws=15 ls=11.25
* with k = 180, 360 and 680. Current and the small-signal capacitance of
* VBP and of VBC agree within 0.01 %, with VBC at its operating value, at
* 1.0 V and at VDD. This deck with separate array and master units, at
* ws=4 ls=3 with 32 master units and at ws=15 ls=11.25 with 360, gave wake
* times within 0.2 %, kicks within 0.4 mV and peaks within 1.1 % of its
* lumped runs. ngspice's gmin across each junction does not scale with the
* fingers. It moves the held VBP by 0.2 mV with 360 separate master units
* and adds about 1 pA a unit to the array's power-down current, which no
* figure uses.

.param ws=4 ls=3 nmaster=32
.param t_pd=200n t_stop=4.2u
.csparam t_pd = {t_pd}
.csparam t_stop = {t_stop}

* supply and power-down
* The transient starts from its operating point with PD high, which is the
* settled power-down state, so VBP needs no long first segment. PD falls
* at 200 ns and the run lasts 4 us after it.
Vdd vdd 0 {vdd}
Vpd pd 0 dc 0 pwl(0 {vdd} {t_pd - 0.5n} {vdd} {t_pd + 0.5n} 0)

* array, drains held at 0.9 V
Xarray_source array_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w={680 * ws} l={ls} nf=680
Xarray_cascode array vbc array_mid vdd sky130_fd_pr__pfet_01v8 w={680 * 4} l=0.5 nf=680
Varray array 0 0.9

* drawn cell on the same bias
* signoff runs only decks that hold a cell of the library. Run at the size
* that clinch/cells/unit_source.py draws, the cell is exactly the array's
* 681st unit.
Xcell vdd vbp vbc cell unit_source
Vcell cell 0 0.9

* master diode and its reference
* The ideal sink stands in for the nfet mirror, which is off in power-down.
Xmaster_source master_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w={nmaster * ws} l={ls} nf={nmaster}
Xmaster_cascode vbp vbc master_mid vdd sky130_fd_pr__pfet_01v8 w={nmaster * 4} l=0.5 nf={nmaster}
Imaster vbp 0 dc {nmaster * 1u} pwl(0 0 {t_pd - 0.5n} 0 {t_pd + 0.5n} {nmaster * 1u})

* keep-alive replica
* Five unit sources in series at 0.2 uA run at the unit's current density.
* The replica's cascode gate is at ground, because VBC is at VDD in
* power-down.
Xhold_source1 hold1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
Xhold_source2 hold2 vbp hold1 vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
Xhold_source3 hold3 vbp hold2 vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
Xhold_source4 hold4 vbp hold3 vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
Xhold_source5 hold5 vbp hold4 vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
Xhold_cascode vbp 0 hold5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Ihold vbp 0 0.2u

* cascode gate drive
* A current of at most 40 uA pulls VBC towards VDD while PD is high and
* towards the servo's value once PD is low. VBC carries only the devices'
* own capacitance.
Vvbc_set vbc_set 0 0
Bvbc_target vbc_target 0 v = v(vbc_set) + (v(vdd) - v(vbc_set)) * v(pd) / v(vdd)
Bvbc 0 vbc i = 40u * tanh((v(vbc_target) - v(vbc)) / 10m)

* Device parameters are named as in the schematic, so this bench runs with
* signoff sim --schematic only. CPU budget: about a second a corner.

.control

* cascode gate for 100 mV above saturation
* As in replica_bias.sp, the servo starts with VBC at ground, below the
* answer, and eight passes settle it.
let target = 0.1
repeat 8
  op
  let margin = v(vdd) - v(array_mid) - abs(@m.xarray_source.msky130_fd_pr__pfet_01v8[vdsat])
  let vbc_next = v(vbc) + margin - target
  alter vvbc_set dc = $&vbc_next
end

* operating point, PD low
* The lumped master's gm is nmaster times a unit's.
op
let margin_mv = (v(vdd) - v(array_mid) - abs(@m.xarray_source.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let vbc_v = v(vbc)
let array_ua = i(varray) * 1e6
let vbp_op = v(vbp)
let gm_master_us = @m.xmaster_source.msky130_fd_pr__pfet_01v8[gm] * 1e6
print margin_mv vbc_v array_ua gm_master_us
set operating = $curplot

* wake from power-down
tran 0.1n $&t_stop 0 0.2n
let before = t_pd - 1n
let array_now = i(varray) * 1e6
meas tran vbp_held find v(vbp) at=$&before
meas tran vbp_lowest min v(vbp) from=$&t_pd to=$&t_stop
meas tran array_peak max array_now from=$&t_pd to=$&t_stop
let vbp_pd_mv = (vbp_held - {$operating}.vbp_op) * 1e3
let kick_mv = ({$operating}.vbp_op - vbp_lowest) * 1e3
let peak_ua = array_peak
print vbp_pd_mv kick_mv peak_ua

* wake time against the operating point
* The last crossing of the 0.1 % band counts only if the current ends
* inside it and has stayed there for the last 0.5 us of the run.
let deviation = abs(array_now / {$operating}.array_ua - 1)
meas tran wake_end when deviation=1e-3 cross=last
let final = deviation[length(deviation) - 1]
let settled = (final lt 1e-3) and (wake_end le t_stop - 0.5u)
if settled
  let t_wake_ns = (wake_end - t_pd) * 1e9
  print t_wake_ns
else
  echo the array current has not settled within 0.1 % by 0.5 us before the end
end
.endc

.end
