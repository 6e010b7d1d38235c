driver leakage: supply current of each switch pair with its bit and test select static

* supplies, one for each stage so that its current is read alone
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}
Vss vss 0 0

* inputs and outputs as in power-down, outputs on their termination
Vd d 0 0
Vt t 0 0
Voutp outp 0 0.5
Voutn outn 0 0.5
Vtbus tbus 0 0.5

* the cascodes are off in power-down, so the buses are fed by nothing
X1 vdd1 vss bus1 d t outp outn tbus switch_pair_s1
X2 vdd2 vss bus2 d t outp outn tbus switch_pair_s2
X3 vdd3 vss bus3 d t outp outn tbus switch_pair_s3
X4 vdd4 vss bus4 d t outp outn tbus switch_pair_s4

* CPU budget: under a second a corner

.control
op
let low_1 = abs(i(vdd1))
let low_2 = abs(i(vdd2))
let low_3 = abs(i(vdd3))
let low_4 = abs(i(vdd4))
alter vd dc = 1.8
op
let leak_s1_na = max(op1.low_1, abs(i(vdd1))) * 1e9
let leak_s2_na = max(op1.low_2, abs(i(vdd2))) * 1e9
let leak_s3_na = max(op1.low_3, abs(i(vdd3))) * 1e9
let leak_s4_na = max(op1.low_4, abs(i(vdd4))) * 1e9
print leak_s1_na leak_s2_na leak_s3_na leak_s4_na
.endc
.end
