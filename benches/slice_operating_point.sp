slice operating point: small-signal parameters of the unit for the hand calculation of its output conductance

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

* Device parameters are named as in the schematic, so this bench runs with
* signoff sim --schematic only. CPU budget: under a second a corner.

.control
op
let unit_ua = i(voutp) * 1e6
let source_gds_ns = @m.xdut.xunit.xsource.msky130_fd_pr__pfet_01v8[gds] * 1e9
let cascode_gm_us = @m.xdut.xunit.xcascode.msky130_fd_pr__pfet_01v8[gm] * 1e6
let cascode_gmbs_us = @m.xdut.xunit.xcascode.msky130_fd_pr__pfet_01v8[gmbs] * 1e6
let cascode_gds_ns = @m.xdut.xunit.xcascode.msky130_fd_pr__pfet_01v8[gds] * 1e9
print unit_ua source_gds_ns cascode_gm_us cascode_gmbs_us cascode_gds_ns
.endc
.end
