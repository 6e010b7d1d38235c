test release: share of a selected element's current on the test bus, and the test bus of a dead element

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

set supply = "$&v(vdd)"

* good element under test, D high, OUTP at 0.5 and 1.3 V
alter vt dc = $supply
dc voutp 0.5 1.3 0.8
let share_p = vecmin(i(vtbus) / (i(vtbus) + i(voutp) + i(voutn)))
set plot_p = $curplot

* good element under test, D low, OUTN at 0.5 and 1.3 V
alter vd dc = 0
dc voutn 0.5 1.3 0.8
let share_n = vecmin(i(vtbus) / (i(vtbus) + i(voutp) + i(voutn)))
* A scalar passed through a string keeps only six digits, so the first
* sweep's share is read from its own plot by name.
let tbus_share = min({$plot_p}.share_p, share_n)
print tbus_share

* dead element, cascode off, D high, OUTP at 1.25 and 1.3 V
alter vbc dc = $supply
alter vd dc = $supply
dc voutp 1.25 1.3 0.05
let tbus_dead_na = vecmax(abs(i(vtbus))) * 1e9
print tbus_dead_na

.endc
.end
