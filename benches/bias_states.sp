Bias states: the nodes and branches of the bias cell with PD low and with PD high

* One unit of the array sits on VBP and VBC with its drain at 0.9 V. The
* array's other units carry no DC gate current and are left out.

* supplies and inputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 4u

Xdut vdd vss iref pd vbp vbc bias
Xunit vdd vbp vbc unit unit_source
Vunit unit 0 0.9

* a unit source in triode, drain and source at VDD, for its gate charge
Xtriode vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=12

* Device currents are read by their schematic names, so this bench runs
* with signoff sim --schematic only. CPU budget: a few seconds a corner.

.control

* operating point, PD low
op
let on_iref_v = v(iref)
let on_gate_v = v(xdut.ng)
let on_pdb_v = v(xdut.pdb)
let on_vbp_v = v(vbp)
let on_vbc_v = v(vbc)
let on_replica1_v = v(xdut.replica1)
let on_replica3_v = v(xdut.replica3)
let on_replica5_v = v(xdut.replica5)
let on_master_mid_v = v(xdut.xmaster0.mid)
let on_unit_mid_v = v(xunit.mid)
let on_diode_ua = @m.xdut.xmirror.xin_0.msky130_fd_pr__nfet_01v8[id] * 1e6
let on_feed_ua = @m.xdut.xmirror.xout1_0.msky130_fd_pr__nfet_01v8[id] * 100 * 1e6
let on_master_ua = abs(@m.xdut.xmaster0.xsource.msky130_fd_pr__pfet_01v8[id]) * 400 * 1e6
let on_vbc_branch_ua = abs(@m.xdut.xvbc_diode.msky130_fd_pr__pfet_01v8[id]) * 1e6
let on_keep_alive_ua = abs(@m.xdut.xreplica_source1.msky130_fd_pr__pfet_01v8[id]) * 1e6
let on_supply_ua = -i(vdd) * 1e6
let on_unit_ua = i(vunit) * 1e6
let on_mirror_gm_id = @m.xdut.xmirror.xin_0.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xmirror.xin_0.msky130_fd_pr__nfet_01v8[id]
let on_qg_saturated_fc = @m.xunit.xsource.msky130_fd_pr__pfet_01v8[qg] * 1e15
let on_qg_triode_fc = @m.xtriode.msky130_fd_pr__pfet_01v8[qg] * 1e15
print on_mirror_gm_id on_qg_saturated_fc on_qg_triode_fc
print on_iref_v on_gate_v on_pdb_v on_vbp_v on_vbc_v on_replica1_v on_replica3_v on_replica5_v on_master_mid_v on_unit_mid_v
print on_diode_ua on_feed_ua on_master_ua on_vbc_branch_ua on_keep_alive_ua on_supply_ua on_unit_ua

* power-down, the reference off
alter vpd dc = $&v(vdd)
alter iref dc = 0
op
let pd_iref_v = v(iref)
let pd_gate_v = v(xdut.ng)
let pd_pdb_v = v(xdut.pdb)
let pd_vbp_v = v(vbp)
let pd_vbc_v = v(vbc)
let pd_replica1_v = v(xdut.replica1)
let pd_replica3_v = v(xdut.replica3)
let pd_replica5_v = v(xdut.replica5)
let pd_master_mid_v = v(xdut.xmaster0.mid)
let pd_unit_mid_v = v(xunit.mid)
let pd_keep_alive_ua = abs(@m.xdut.xreplica_source1.msky130_fd_pr__pfet_01v8[id]) * 1e6
let pd_supply_na = -i(vdd) * 1e9
let pd_unit_pa = i(vunit) * 1e12
print pd_iref_v pd_gate_v pd_pdb_v pd_vbp_v pd_vbc_v pd_replica1_v pd_replica3_v pd_replica5_v pd_master_mid_v pd_unit_mid_v
print pd_keep_alive_ua pd_supply_na pd_unit_pa
.endc

.end
