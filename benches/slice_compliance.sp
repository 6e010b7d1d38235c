slice compliance: output current of one element over the output range 0.5 to 1.3 V

* supplies and inputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Vd d 0 {vdd}
Vt t 0 0
Voutp outp 0 0.9
Voutn outn 0 0.9
Vtbus tbus 0 0.9

* replica unit, diode-connected across source and cascode so that its source sits at the slice source's VSD
Xreplica_source replica_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3
Xreplica_cascode vbp vbc replica_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Ibias vbp 0 1u
Vbc vbc 0 0

Xdut vdd vss vbp vbc d t outp outn tbus element_slice

* CPU budget: about 0.5 s a corner

.control

* cascode bias servo on the slice's own source, D high and OUTP at 0.9 V
* VBC starts at ground, where the source is deep in saturation and its margin
* falls almost volt for volt as VBC rises. From there eight steps settle the
* margin within 0.1 mV at every corner, while a start above the answer puts
* the source in triode, where vdsat means nothing and the servo runs away.
let target = 0.1
repeat 8
  op
  let margin = v(vdd) - v(xdut.xunit.mid) - abs(@m.xdut.xunit.xsource.msky130_fd_pr__pfet_01v8[vdsat])
  let vbc_next = v(vbc) + margin - target
  alter vbc dc = $&vbc_next
end

* operating point, D high, OUTP at 0.9 V
op
let slice_ua = i(voutp) * 1e6
let margin_mv = (v(vdd) - v(xdut.xunit.mid) - abs(@m.xdut.xunit.xsource.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let source_gm_us = @m.xdut.xunit.xsource.msky130_fd_pr__pfet_01v8[gm] * 1e6
let source_gds_ns = @m.xdut.xunit.xsource.msky130_fd_pr__pfet_01v8[gds] * 1e9
let cascode_gm_us = @m.xdut.xunit.xcascode.msky130_fd_pr__pfet_01v8[gm] * 1e6
let cascode_gmbs_us = @m.xdut.xunit.xcascode.msky130_fd_pr__pfet_01v8[gmbs] * 1e6
let cascode_gds_ns = @m.xdut.xunit.xcascode.msky130_fd_pr__pfet_01v8[gds] * 1e9
set slice_a = "$&i(voutp)"
print slice_ua margin_mv source_gm_us source_gds_ns cascode_gm_us cascode_gmbs_us cascode_gds_ns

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
