slice compliance: output current of one element over the output range 0.5 to 1.3 V

* supplies and inputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Vd d 0 {vdd}
Vt t 0 0
Voutp outp 0 0.9
Voutn outn 0 0.9
Vtbus tbus 0 0.9

* bias
.include benches/replica_bias.sp

Xdut vdd vss vbp vbc d t outp outn tbus element_slice

* CPU budget: about 0.5 s a corner

.control

* operating point, D high, OUTP at 0.9 V
op
let slice_ua = i(voutp) * 1e6
let margin_mv = (v(vdd) - v(replica_mid) - abs(@m.xreplica_source.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
set slice_a = "$&i(voutp)"
print slice_ua margin_mv

* OUTP sweep
dc voutp 0.5 1.3 0.01
let fs_change_pct = (vecmax(i(voutp)) - vecmin(i(voutp))) / $slice_a * 100
let bus_swing_mv = (vecmax(v(xdut.bus)) - vecmin(v(xdut.bus))) * 1e3
print fs_change_pct bus_swing_mv

* OUTN sweep, D low
alter vd dc = 0
op
let slice_n_ua = i(voutn) * 1e6
set slice_n_a = "$&i(voutn)"
print slice_n_ua
dc voutn 0.5 1.3 0.01
let fs_change_n_pct = (vecmax(i(voutn)) - vecmin(i(voutn))) / $slice_n_a * 100
print fs_change_n_pct

.endc
.end
