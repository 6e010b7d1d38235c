Array currents: every element's current, two elements to an operating point

* The parameter point, 0 to 15, steers element 2 point to TBUS, element
* 2 point + 1 to OUTN and every other element to OUTP, with OUTP, OUTN,
* TBUS and REF held at 0.9 V, and the run prints those two elements.
* Elements are counted stage first, s1_0 at 0 to s4_7 at 31. The full
* scale is the sum of OUTP, OUTN and TBUS. Each point is a run of its own,
* signoff sim ... --at point=0,1,...,15, so that the points of the
* extracted array can run side by side.

.param point=0
.csparam point = {point}

* supplies and inputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 4u
Voutp outp 0 0.9
Voutn outn 0 0.9
Vtbus tbus 0 0.9
Vref ref 0 0.9
Vpoint selected 0 {point}

* bits, low for the odd element of the pair at its index
Vd1_0 d1_0 0 {vdd}
Bd1_1 d1_1 0 V = {vdd} * (abs(v(selected) - 0) > 0.5)
Vd1_2 d1_2 0 {vdd}
Bd1_3 d1_3 0 V = {vdd} * (abs(v(selected) - 1) > 0.5)
Vd1_4 d1_4 0 {vdd}
Bd1_5 d1_5 0 V = {vdd} * (abs(v(selected) - 2) > 0.5)
Vd1_6 d1_6 0 {vdd}
Bd1_7 d1_7 0 V = {vdd} * (abs(v(selected) - 3) > 0.5)
Vd2_0 d2_0 0 {vdd}
Bd2_1 d2_1 0 V = {vdd} * (abs(v(selected) - 4) > 0.5)
Vd2_2 d2_2 0 {vdd}
Bd2_3 d2_3 0 V = {vdd} * (abs(v(selected) - 5) > 0.5)
Vd2_4 d2_4 0 {vdd}
Bd2_5 d2_5 0 V = {vdd} * (abs(v(selected) - 6) > 0.5)
Vd2_6 d2_6 0 {vdd}
Bd2_7 d2_7 0 V = {vdd} * (abs(v(selected) - 7) > 0.5)
Vd3_0 d3_0 0 {vdd}
Bd3_1 d3_1 0 V = {vdd} * (abs(v(selected) - 8) > 0.5)
Vd3_2 d3_2 0 {vdd}
Bd3_3 d3_3 0 V = {vdd} * (abs(v(selected) - 9) > 0.5)
Vd3_4 d3_4 0 {vdd}
Bd3_5 d3_5 0 V = {vdd} * (abs(v(selected) - 10) > 0.5)
Vd3_6 d3_6 0 {vdd}
Bd3_7 d3_7 0 V = {vdd} * (abs(v(selected) - 11) > 0.5)
Vd4_0 d4_0 0 {vdd}
Bd4_1 d4_1 0 V = {vdd} * (abs(v(selected) - 12) > 0.5)
Vd4_2 d4_2 0 {vdd}
Bd4_3 d4_3 0 V = {vdd} * (abs(v(selected) - 13) > 0.5)
Vd4_4 d4_4 0 {vdd}
Bd4_5 d4_5 0 V = {vdd} * (abs(v(selected) - 14) > 0.5)
Vd4_6 d4_6 0 {vdd}
Bd4_7 d4_7 0 V = {vdd} * (abs(v(selected) - 15) > 0.5)

* test selects, high for the even element of the pair at its index
Bt1_0 t1_0 0 V = {vdd} * (abs(v(selected) - 0) < 0.5)
Vt1_1 t1_1 0 0
Bt1_2 t1_2 0 V = {vdd} * (abs(v(selected) - 1) < 0.5)
Vt1_3 t1_3 0 0
Bt1_4 t1_4 0 V = {vdd} * (abs(v(selected) - 2) < 0.5)
Vt1_5 t1_5 0 0
Bt1_6 t1_6 0 V = {vdd} * (abs(v(selected) - 3) < 0.5)
Vt1_7 t1_7 0 0
Bt2_0 t2_0 0 V = {vdd} * (abs(v(selected) - 4) < 0.5)
Vt2_1 t2_1 0 0
Bt2_2 t2_2 0 V = {vdd} * (abs(v(selected) - 5) < 0.5)
Vt2_3 t2_3 0 0
Bt2_4 t2_4 0 V = {vdd} * (abs(v(selected) - 6) < 0.5)
Vt2_5 t2_5 0 0
Bt2_6 t2_6 0 V = {vdd} * (abs(v(selected) - 7) < 0.5)
Vt2_7 t2_7 0 0
Bt3_0 t3_0 0 V = {vdd} * (abs(v(selected) - 8) < 0.5)
Vt3_1 t3_1 0 0
Bt3_2 t3_2 0 V = {vdd} * (abs(v(selected) - 9) < 0.5)
Vt3_3 t3_3 0 0
Bt3_4 t3_4 0 V = {vdd} * (abs(v(selected) - 10) < 0.5)
Vt3_5 t3_5 0 0
Bt3_6 t3_6 0 V = {vdd} * (abs(v(selected) - 11) < 0.5)
Vt3_7 t3_7 0 0
Bt4_0 t4_0 0 V = {vdd} * (abs(v(selected) - 12) < 0.5)
Vt4_1 t4_1 0 0
Bt4_2 t4_2 0 V = {vdd} * (abs(v(selected) - 13) < 0.5)
Vt4_3 t4_3 0 0
Bt4_4 t4_4 0 V = {vdd} * (abs(v(selected) - 14) < 0.5)
Vt4_5 t4_5 0 0
Bt4_6 t4_6 0 V = {vdd} * (abs(v(selected) - 15) < 0.5)
Vt4_7 t4_7 0 0

Xdut vdd vss iref pd outp outn tbus ref
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7
+ d4_0 d4_1 d4_2 d4_3 d4_4 d4_5 d4_6 d4_7
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7
+ t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t4_7
+ dac_array

* first guesses of the bias and of every element's bus
* From ngspice's own start, Newton falls into a cycle of three in the unit
* sources and the buses, with the sources' middle nodes near 30 V, and
* every point needs gmin stepping: 303 iterations at point 5 of the
* schematic. With the buses set near their operating values it takes 29.
* VBP lies between 0.48 V at ss_cold and 0.65 V at ff_hot. A guess of
* 0.6 V took the extracted array at both cold corners into gmin stepping,
* and one of 0.55 V converges without it at every corner but ff_cold.
* Newton stops once every node moves less than reltol of its voltage, so
* two runs from different guesses differ by up to about 80 ppm in every
* current alike, which leaves ratios and currents referred to the full
* scale unchanged.
.nodeset v(xdut.vbp)=0.55 v(xdut.vbc)=0.45 v(iref)=0.9
.nodeset v(xdut.bus1_0)=1.07 v(xdut.bus1_1)=1.07 v(xdut.bus1_2)=1.07 v(xdut.bus1_3)=1.07 v(xdut.bus1_4)=1.07 v(xdut.bus1_5)=1.07 v(xdut.bus1_6)=1.07 v(xdut.bus1_7)=1.07
.nodeset v(xdut.bus2_0)=1.06 v(xdut.bus2_1)=1.06 v(xdut.bus2_2)=1.06 v(xdut.bus2_3)=1.06 v(xdut.bus2_4)=1.06 v(xdut.bus2_5)=1.06 v(xdut.bus2_6)=1.06 v(xdut.bus2_7)=1.06
.nodeset v(xdut.bus3_0)=1.03 v(xdut.bus3_1)=1.03 v(xdut.bus3_2)=1.03 v(xdut.bus3_3)=1.03 v(xdut.bus3_4)=1.03 v(xdut.bus3_5)=1.03 v(xdut.bus3_6)=1.03 v(xdut.bus3_7)=1.03
.nodeset v(xdut.bus4_0)=0.97 v(xdut.bus4_1)=0.97 v(xdut.bus4_2)=0.97 v(xdut.bus4_3)=0.97 v(xdut.bus4_4)=0.97 v(xdut.bus4_5)=0.97 v(xdut.bus4_6)=0.97 v(xdut.bus4_7)=0.97


* Sparse 1.3 in place of the sign-off's KLU. On the extracted array, Newton
* with KLU wanders from these guesses until the keep-alive resistor's model
* makes the matrix singular, and gmin stepping follows. With Sparse the same
* guesses converge in 29 iterations (doc/dac_array.md, First bench).
.option sparse

* CPU budget: a point of the schematic takes 12 s of one core, 9.5 s of it
* reading the netlist. A point of the extracted array takes about 7 minutes,
* 40 s of it reading and the rest Sparse's first ordering and its factoring,
* so the 16 points take about 110 CPU-minutes a corner. At ff_cold Newton
* gives way to gmin stepping, and a point took 72 minutes.

.control
op
let tbus_ua = i(vtbus) * 1e6
let outn_ua = i(voutn) * 1e6

* the two elements of this point
if $&point = 0
  let s1_0_ua = tbus_ua
  let s1_1_ua = outn_ua
  print s1_0_ua s1_1_ua
end
if $&point = 1
  let s1_2_ua = tbus_ua
  let s1_3_ua = outn_ua
  print s1_2_ua s1_3_ua
end
if $&point = 2
  let s1_4_ua = tbus_ua
  let s1_5_ua = outn_ua
  print s1_4_ua s1_5_ua
end
if $&point = 3
  let s1_6_ua = tbus_ua
  let s1_7_ua = outn_ua
  print s1_6_ua s1_7_ua
end
if $&point = 4
  let s2_0_ua = tbus_ua
  let s2_1_ua = outn_ua
  print s2_0_ua s2_1_ua
end
if $&point = 5
  let s2_2_ua = tbus_ua
  let s2_3_ua = outn_ua
  print s2_2_ua s2_3_ua
end
if $&point = 6
  let s2_4_ua = tbus_ua
  let s2_5_ua = outn_ua
  print s2_4_ua s2_5_ua
end
if $&point = 7
  let s2_6_ua = tbus_ua
  let s2_7_ua = outn_ua
  print s2_6_ua s2_7_ua
end
if $&point = 8
  let s3_0_ua = tbus_ua
  let s3_1_ua = outn_ua
  print s3_0_ua s3_1_ua
end
if $&point = 9
  let s3_2_ua = tbus_ua
  let s3_3_ua = outn_ua
  print s3_2_ua s3_3_ua
end
if $&point = 10
  let s3_4_ua = tbus_ua
  let s3_5_ua = outn_ua
  print s3_4_ua s3_5_ua
end
if $&point = 11
  let s3_6_ua = tbus_ua
  let s3_7_ua = outn_ua
  print s3_6_ua s3_7_ua
end
if $&point = 12
  let s4_0_ua = tbus_ua
  let s4_1_ua = outn_ua
  print s4_0_ua s4_1_ua
end
if $&point = 13
  let s4_2_ua = tbus_ua
  let s4_3_ua = outn_ua
  print s4_2_ua s4_3_ua
end
if $&point = 14
  let s4_4_ua = tbus_ua
  let s4_5_ua = outn_ua
  print s4_4_ua s4_5_ua
end
if $&point = 15
  let s4_6_ua = tbus_ua
  let s4_7_ua = outn_ua
  print s4_6_ua s4_7_ua
end

* full scale and the reference unit
let fs_ua = (i(voutp) + i(voutn) + i(vtbus)) * 1e6
let unit_ua = fs_ua / 680
let ref_ua = i(vref) * 1e6
print fs_ua unit_ua ref_ua
.endc

.end
