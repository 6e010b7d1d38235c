switch pair: on-switch drop, gate crossing and bus excursion of the switch pairs of all four stages

* supplies and inputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Vd d 0 pulse(0 {vdd} 5n 0.1n 0.1n 20n 40n)
Vt t 0 0
Voutp outp 0 1.3
Voutn outn 0 1.3
Vtbus tbus 0 0.9

* element currents into the buses
Ibus1 vdd bus1 64u
Ibus2 vdd bus2 16u
Ibus3 vdd bus3 4u
Ibus4 vdd bus4 1u

X1 vdd vss bus1 d t outp outn tbus switch_pair_s1
X2 vdd vss bus2 d t outp outn tbus switch_pair_s2
X3 vdd vss bus3 d t outp outn tbus switch_pair_s3
X4 vdd vss bus4 d t outp outn tbus switch_pair_s4

* CPU budget: about 4 s a corner

.control

* settled buses at OUTP = OUTN = 1.3 V, bit high at 18 ns and low at 38 ns
tran 10p 45n
meas tran high_1 find v(bus1) at=18n
meas tran low_1 find v(bus1) at=38n
meas tran high_2 find v(bus2) at=18n
meas tran low_2 find v(bus2) at=38n
meas tran high_3 find v(bus3) at=18n
meas tran low_3 find v(bus3) at=38n
meas tran high_4 find v(bus4) at=18n
meas tran low_4 find v(bus4) at=38n

* gate crossings on the rising and the falling bit
meas tran rise_1 when v(x1.gp)=v(x1.gn) cross=1
meas tran fall_1 when v(x1.gp)=v(x1.gn) cross=2
meas tran rise_v1 find v(x1.gp) at=rise_1
meas tran fall_v1 find v(x1.gp) at=fall_1
meas tran rise_2 when v(x2.gp)=v(x2.gn) cross=1
meas tran fall_2 when v(x2.gp)=v(x2.gn) cross=2
meas tran rise_v2 find v(x2.gp) at=rise_2
meas tran fall_v2 find v(x2.gp) at=fall_2
meas tran rise_3 when v(x3.gp)=v(x3.gn) cross=1
meas tran fall_3 when v(x3.gp)=v(x3.gn) cross=2
meas tran rise_v3 find v(x3.gp) at=rise_3
meas tran fall_v3 find v(x3.gp) at=fall_3
meas tran rise_4 when v(x4.gp)=v(x4.gn) cross=1
meas tran fall_4 when v(x4.gp)=v(x4.gn) cross=2
meas tran rise_v4 find v(x4.gp) at=rise_4
meas tran fall_v4 find v(x4.gp) at=fall_4

* highest bus while the element is steered
meas tran peak_1 max v(bus1) from=4n to=45n
meas tran peak_2 max v(bus2) from=4n to=45n
meas tran peak_3 max v(bus3) from=4n to=45n
meas tran peak_4 max v(bus4) from=4n to=45n

* figures, each stage
let drop_s1_mv = (max(high_1, low_1) - 1.3) * 1e3
let cross_s1_v = max(rise_v1, fall_v1)
let glitch_s1_mv = (peak_1 - max(high_1, low_1)) * 1e3
print drop_s1_mv cross_s1_v glitch_s1_mv
let drop_s2_mv = (max(high_2, low_2) - 1.3) * 1e3
let cross_s2_v = max(rise_v2, fall_v2)
let glitch_s2_mv = (peak_2 - max(high_2, low_2)) * 1e3
print drop_s2_mv cross_s2_v glitch_s2_mv
let drop_s3_mv = (max(high_3, low_3) - 1.3) * 1e3
let cross_s3_v = max(rise_v3, fall_v3)
let glitch_s3_mv = (peak_3 - max(high_3, low_3)) * 1e3
print drop_s3_mv cross_s3_v glitch_s3_mv
let drop_s4_mv = (max(high_4, low_4) - 1.3) * 1e3
let cross_s4_v = max(rise_v4, fall_v4)
let glitch_s4_mv = (peak_4 - max(high_4, low_4)) * 1e3
print drop_s4_mv cross_s4_v glitch_s4_mv
.endc
.end
