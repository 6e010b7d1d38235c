Compliance: the full scale on one output stepped from 0.5 to 1.3 V, each output in turn

* Every element is steered to OUTP while OUTP steps from 0.5 to 1.3 V in
* steps of 0.2 V, each held 2 us, with OUTN, TBUS and REF at 0.9 V. At
* 10 us every bit falls, OUTP returns to 0.9 V, and OUTN takes the same
* steps. The currents are read 0.1 us before the end of each hold. The
* change of an output's current over its steps is referred to the full
* scale at 0.9 V, the sum of the three outputs, and fs_change_pct is the
* larger of the two.
*
* The steps are a transient because a DC sweep of the extracted array fell
* into gmin stepping at every point, about 25 s a point at tt and more at
* ff_cold, from its neighbour's solution and with or without the guesses.
* At the end of each hold the outputs are still, so no capacitive current
* is read. The trapezoidal rule left the output sources' currents ringing
* by 0.1 % for microseconds after each step, so the run uses Gear's method,
* which met the DC sweep of the schematic within 0.1 ppm.

* supplies, reference and held ports
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 4u
Voutp outp 0 pwl(0u 0.5 2u 0.5 2.01u 0.7 4u 0.7 4.01u 0.9 6u 0.9 6.01u 1.1 8u 1.1 8.01u 1.3 10u 1.3 10.01u 0.9)
Voutn outn 0 pwl(0u 0.9 10u 0.9 10.01u 0.5 12u 0.5 12.01u 0.7 14u 0.7 14.01u 0.9 16u 0.9 16.01u 1.1 18u 1.1 18.01u 1.3 20u 1.3)
Vtbus tbus 0 0.9
Vref ref 0 0.9

* every bit high until 10 us, every test select low
Vbits bits 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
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

* first guesses of the bias and of every element's bus at the start of
* 0.5 V on OUTP, the buses standing above it as in array_currents.sp
.nodeset v(xdut.vbp)=0.55 v(xdut.vbc)=0.45 v(iref)=0.9
.nodeset v(xdut.bus1_0)=0.67 v(xdut.bus1_1)=0.67 v(xdut.bus1_2)=0.67 v(xdut.bus1_3)=0.67 v(xdut.bus1_4)=0.67 v(xdut.bus1_5)=0.67 v(xdut.bus1_6)=0.67 v(xdut.bus1_7)=0.67
.nodeset v(xdut.bus2_0)=0.66 v(xdut.bus2_1)=0.66 v(xdut.bus2_2)=0.66 v(xdut.bus2_3)=0.66 v(xdut.bus2_4)=0.66 v(xdut.bus2_5)=0.66 v(xdut.bus2_6)=0.66 v(xdut.bus2_7)=0.66
.nodeset v(xdut.bus3_0)=0.63 v(xdut.bus3_1)=0.63 v(xdut.bus3_2)=0.63 v(xdut.bus3_3)=0.63 v(xdut.bus3_4)=0.63 v(xdut.bus3_5)=0.63 v(xdut.bus3_6)=0.63 v(xdut.bus3_7)=0.63
.nodeset v(xdut.bus4_0)=0.57 v(xdut.bus4_1)=0.57 v(xdut.bus4_2)=0.57 v(xdut.bus4_3)=0.57 v(xdut.bus4_4)=0.57 v(xdut.bus4_5)=0.57 v(xdut.bus4_6)=0.57 v(xdut.bus4_7)=0.57

* CPU budget: see the README, Run time of the array's decks
.option reltol=1e-4 method=gear

.control
tran 10n 20u 0 200n

* currents at the end of each hold
meas tran p05 find i(voutp) at=1.9u
meas tran p07 find i(voutp) at=3.9u
meas tran p09 find i(voutp) at=5.9u
meas tran p11 find i(voutp) at=7.9u
meas tran p13 find i(voutp) at=9.9u
meas tran n05 find i(voutn) at=11.9u
meas tran n07 find i(voutn) at=13.9u
meas tran n09 find i(voutn) at=15.9u
meas tran n11 find i(voutn) at=17.9u
meas tran n13 find i(voutn) at=19.9u
let outputs = i(voutp) + i(voutn) + i(vtbus)
meas tran fs_p find outputs at=5.9u
meas tran fs_n find outputs at=15.9u

* change over each output's steps
compose outp_steps values p05 p07 p09 p11 p13
compose outn_steps values n05 n07 n09 n11 n13
let fs_p_ua = fs_p * 1e6
let fs_n_ua = fs_n * 1e6
let outp_05_ua = p05 * 1e6
let outp_13_ua = p13 * 1e6
let outn_05_ua = n05 * 1e6
let outn_13_ua = n13 * 1e6
let change_p_pct = (vecmax(outp_steps) - vecmin(outp_steps)) / fs_p * 100
let change_n_pct = (vecmax(outn_steps) - vecmin(outn_steps)) / fs_n * 100
print fs_p_ua outp_05_ua outp_13_ua change_p_pct
print fs_n_ua outn_05_ua outn_13_ua change_n_pct
let fs_change_pct = max(change_p_pct, change_n_pct)
print fs_change_pct
.endc

.end
