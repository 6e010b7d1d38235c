Power-down: the supply current of the array with PD high and the reference off

* PD is high and IREF carries nothing, with OUTP, OUTN, TBUS and REF held
* at 0.9 V. Three states are solved: every bit low, every bit high, and
* every bit low with every test select high. The current of a state is
* all that leaves VDD and the inputs held at VDD, and i_pd_ua is the
* largest of the three.

* supplies, reference and held ports
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 {vdd}
Iref 0 iref 0
Voutp outp 0 0.9
Voutn outn 0 0.9
Vtbus tbus 0 0.9
Vref ref 0 0.9

* every bit alike, every test select alike
Vbits bits 0 0
Vselects selects 0 0

Xdut vdd vss iref pd outp outn tbus ref
+ bits bits bits bits bits bits bits bits
+ bits bits bits bits bits bits bits bits
+ bits bits bits bits bits bits bits bits
+ bits bits bits bits bits bits bits bits
+ selects selects selects selects selects selects selects selects
+ selects selects selects selects selects selects selects selects
+ selects selects selects selects selects selects selects selects
+ selects selects selects selects selects selects selects selects
+ dac_array

* first guesses of power-down
* VBC is pulled to VDD, VBP is held near its operating value by the
* keep-alive replica, and the unfed buses sit at the outputs.
.nodeset v(xdut.vbp)=0.55 v(xdut.vbc)=1.8 v(iref)=0
.nodeset v(xdut.bus1_0)=0.90 v(xdut.bus1_1)=0.90 v(xdut.bus1_2)=0.90 v(xdut.bus1_3)=0.90 v(xdut.bus1_4)=0.90 v(xdut.bus1_5)=0.90 v(xdut.bus1_6)=0.90 v(xdut.bus1_7)=0.90
.nodeset v(xdut.bus2_0)=0.90 v(xdut.bus2_1)=0.90 v(xdut.bus2_2)=0.90 v(xdut.bus2_3)=0.90 v(xdut.bus2_4)=0.90 v(xdut.bus2_5)=0.90 v(xdut.bus2_6)=0.90 v(xdut.bus2_7)=0.90
.nodeset v(xdut.bus3_0)=0.90 v(xdut.bus3_1)=0.90 v(xdut.bus3_2)=0.90 v(xdut.bus3_3)=0.90 v(xdut.bus3_4)=0.90 v(xdut.bus3_5)=0.90 v(xdut.bus3_6)=0.90 v(xdut.bus3_7)=0.90
.nodeset v(xdut.bus4_0)=0.90 v(xdut.bus4_1)=0.90 v(xdut.bus4_2)=0.90 v(xdut.bus4_3)=0.90 v(xdut.bus4_4)=0.90 v(xdut.bus4_5)=0.90 v(xdut.bus4_6)=0.90 v(xdut.bus4_7)=0.90

* CPU budget: see the README, Run time of the array's decks
.option reltol=1e-4

.control
let high = @vdd[dc]

* every bit low
op
let i_low_ua = -(i(vdd) + i(vpd)) * 1e6
print i_low_ua
set low_plot = $curplot

* every bit high
alter vbits dc = high
op
let i_high_ua = -(i(vdd) + i(vpd) + i(vbits)) * 1e6
print i_high_ua
set high_plot = $curplot

* every bit low and every test select high
alter vbits dc = 0
alter vselects dc = high
op
let i_test_ua = -(i(vdd) + i(vpd) + i(vselects)) * 1e6
print i_test_ua

let i_pd_ua = max(max({$low_plot}.i_low_ua, {$high_plot}.i_high_ua), i_test_ua)
print i_pd_ua
.endc

.end
