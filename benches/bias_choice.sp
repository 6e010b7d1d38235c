Bias choice: the bias circuit lumped on the kit's models, with a master of nmaster units and an optional kick-cancelling capacitor

* The bias of clinch/cells/bias.py with its master and the array lumped, k
* units into one pfet of width k*W and k fingers, as in wake_standin.sp, so
* that master sizes and kick remedies can be compared in seconds. The
* cancelling capacitor ccancel runs from VBP to the inverted PD, which rises
* as PD falls. mirror_w and mirror_l size the mirror's unit, vbc_w is the
* VBC diode's width, and pass_w is the width of the switch from IREF's
* diode to the mirror's gate. No row uses this bench, so signoff run skips
* it, and doc/bias.md names each run of it with its command.

.param nmaster=400 ccancel=1f mirror_w=0.5 mirror_l=2 vbc_w=4.5 pass_w=1
.param t_pd=200n t_stop=4.2u
.csparam t_pd = {t_pd}
.csparam t_stop = {t_stop}

* supplies and inputs
Vdd vdd 0 {vdd}
Vpd pd 0 dc 0 pwl(0 {vdd} {t_pd - 0.5n} {vdd} {t_pd + 0.5n} 0)
Iref 0 iref dc 4u pwl(0 0 {t_pd - 0.5n} 0 {t_pd + 0.5n} 4u)

* power-down logic and the reference path
Xinverter_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
Xinverter_n pdb pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xiref_clamp iref pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgate_pass ng pdb iref 0 sky130_fd_pr__nfet_01v8 w={pass_w} l=0.15
Xgate_clamp ng pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* nfet mirror, 4 uA units
Xdiode iref ng 0 0 sky130_fd_pr__nfet_01v8 w={mirror_w} l={mirror_l}
Xfeed vbp ng 0 0 sky130_fd_pr__nfet_01v8 w={nmaster / 4 * mirror_w} l={mirror_l} nf={nmaster / 4}
Xvbc_feed vbc ng 0 0 sky130_fd_pr__nfet_01v8 w={10 * mirror_w} l={mirror_l} nf=10

* master
Xmaster_source master_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w={nmaster * 9} l=12 nf={nmaster}
Xmaster_cascode vbp vbc master_mid vdd sky130_fd_pr__pfet_01v8 w={nmaster * 4} l=0.5 nf={nmaster}

* cascode gate
Xvbc_diode vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w={vbc_w} l=0.5
Xvbc_pullup vbc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35

* keep-alive replica and resistor
Xreplica1 replica1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=12
Xreplica2 replica2 vbp replica1 vdd sky130_fd_pr__pfet_01v8 w=9 l=12
Xreplica3 replica3 vbp replica2 vdd sky130_fd_pr__pfet_01v8 w=9 l=12
Xreplica4 replica4 vbp replica3 vdd sky130_fd_pr__pfet_01v8 w=9 l=12
Xreplica5 replica5 vbp replica4 vdd sky130_fd_pr__pfet_01v8 w=9 l=12
Xreplica_cascode vbp 0 replica5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xkeep_alive vbp 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=480

* kick-cancelling capacitor
Ccancel vbp pdb {ccancel}

* array, drains held at 0.9 V
Xarray_source array_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w={680 * 9} l=12 nf=680
Xarray_cascode array vbc array_mid vdd sky130_fd_pr__pfet_01v8 w={680 * 4} l=0.5 nf=680
Varray array 0 0.9

* drawn cell on the same bias
* signoff runs only decks that hold a cell of the library.
Xcell vdd vbp vbc cell unit_source
Vcell cell 0 0.9

* Device parameters are named as in the schematic, so this bench runs with
* signoff sim --schematic only. CPU budget: about a second a corner.

.control

* operating point, PD low
op
let margin_mv = (v(vdd) - v(array_mid) - abs(@m.xarray_source.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let array_ua = i(varray) * 1e6
let supply_ua = -i(vdd) * 1e6
let vbp_op = v(vbp)
let gate_op = v(ng)
let iref_v = v(iref)
let mirror_gm_id = @m.xdiode.msky130_fd_pr__nfet_01v8[gm] / @m.xdiode.msky130_fd_pr__nfet_01v8[id]
print margin_mv array_ua supply_ua iref_v mirror_gm_id
set operating = $curplot

* wake from power-down
tran 1n $&t_stop 0 5n
let before = t_pd - 1n
meas tran vbp_held find v(vbp) at=$&before
meas tran vbp_lowest min v(vbp) from=$&t_pd to=$&t_stop
meas tran supply_held find i(vdd) at=$&before
let pd_ua = -supply_held * 1e6
let vbp_pd_mv = (vbp_held - {$operating}.vbp_op) * 1e3
let kick_mv = ({$operating}.vbp_op - vbp_lowest) * 1e3
print pd_ua vbp_pd_mv kick_mv

* mirror gate charged by IREF alone
let gate_done = 0.99 * {$operating}.gate_op
meas tran gate_at when v(ng)=$&gate_done rise=1
let t_gate_ns = (gate_at - t_pd) * 1e9
print t_gate_ns

* wake time against the operating point
let deviation = abs(i(varray) / {$operating}.array_ua * 1e6 - 1)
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
