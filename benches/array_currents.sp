Array currents: every element's current, two elements to an operating point

* Sixteen operating points in one run. In point p, element 2p is steered to
* TBUS, element 2p + 1 to OUTN and every other element to OUTP, with OUTP,
* OUTN, TBUS and REF held at 0.9 V, and the run reads those two elements.
* Elements are counted stage first, s1_0 at 0 to s4_7 at 31. The full
* scale of point 0 is the sum of OUTP, OUTN and TBUS. The bits are changed
* with alter between points, so that the netlist is read once. Each op
* starts again from ngspice's junction guesses and the nodesets below,
* since ngspice's op keeps no earlier solution.

* supplies and outputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 4u
Voutp outp 0 0.9
Voutn outn 0 0.9
Vtbus tbus 0 0.9
Vref ref 0 0.9

* bits, every element on OUTP
Vd1_0 d1_0 0 {vdd}
Vd1_1 d1_1 0 {vdd}
Vd1_2 d1_2 0 {vdd}
Vd1_3 d1_3 0 {vdd}
Vd1_4 d1_4 0 {vdd}
Vd1_5 d1_5 0 {vdd}
Vd1_6 d1_6 0 {vdd}
Vd1_7 d1_7 0 {vdd}
Vd2_0 d2_0 0 {vdd}
Vd2_1 d2_1 0 {vdd}
Vd2_2 d2_2 0 {vdd}
Vd2_3 d2_3 0 {vdd}
Vd2_4 d2_4 0 {vdd}
Vd2_5 d2_5 0 {vdd}
Vd2_6 d2_6 0 {vdd}
Vd2_7 d2_7 0 {vdd}
Vd3_0 d3_0 0 {vdd}
Vd3_1 d3_1 0 {vdd}
Vd3_2 d3_2 0 {vdd}
Vd3_3 d3_3 0 {vdd}
Vd3_4 d3_4 0 {vdd}
Vd3_5 d3_5 0 {vdd}
Vd3_6 d3_6 0 {vdd}
Vd3_7 d3_7 0 {vdd}
Vd4_0 d4_0 0 {vdd}
Vd4_1 d4_1 0 {vdd}
Vd4_2 d4_2 0 {vdd}
Vd4_3 d4_3 0 {vdd}
Vd4_4 d4_4 0 {vdd}
Vd4_5 d4_5 0 {vdd}
Vd4_6 d4_6 0 {vdd}
Vd4_7 d4_7 0 {vdd}

* test selects, all low
Vt1_0 t1_0 0 0
Vt1_1 t1_1 0 0
Vt1_2 t1_2 0 0
Vt1_3 t1_3 0 0
Vt1_4 t1_4 0 0
Vt1_5 t1_5 0 0
Vt1_6 t1_6 0 0
Vt1_7 t1_7 0 0
Vt2_0 t2_0 0 0
Vt2_1 t2_1 0 0
Vt2_2 t2_2 0 0
Vt2_3 t2_3 0 0
Vt2_4 t2_4 0 0
Vt2_5 t2_5 0 0
Vt2_6 t2_6 0 0
Vt2_7 t2_7 0 0
Vt3_0 t3_0 0 0
Vt3_1 t3_1 0 0
Vt3_2 t3_2 0 0
Vt3_3 t3_3 0 0
Vt3_4 t3_4 0 0
Vt3_5 t3_5 0 0
Vt3_6 t3_6 0 0
Vt3_7 t3_7 0 0
Vt4_0 t4_0 0 0
Vt4_1 t4_1 0 0
Vt4_2 t4_2 0 0
Vt4_3 t4_3 0 0
Vt4_4 t4_4 0 0
Vt4_5 t4_5 0 0
Vt4_6 t4_6 0 0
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
* Each nodeset costs the extracted array about 6 ms in every iteration
* that holds it (doc/dac_array.md, Operating point), so they are kept few.
.nodeset v(xdut.vbp)=0.55 v(xdut.vbc)=0.45 v(iref)=0.9
.nodeset v(xdut.bus1_0)=1.07 v(xdut.bus1_1)=1.07 v(xdut.bus1_2)=1.07 v(xdut.bus1_3)=1.07 v(xdut.bus1_4)=1.07 v(xdut.bus1_5)=1.07 v(xdut.bus1_6)=1.07 v(xdut.bus1_7)=1.07
.nodeset v(xdut.bus2_0)=1.06 v(xdut.bus2_1)=1.06 v(xdut.bus2_2)=1.06 v(xdut.bus2_3)=1.06 v(xdut.bus2_4)=1.06 v(xdut.bus2_5)=1.06 v(xdut.bus2_6)=1.06 v(xdut.bus2_7)=1.06
.nodeset v(xdut.bus3_0)=1.03 v(xdut.bus3_1)=1.03 v(xdut.bus3_2)=1.03 v(xdut.bus3_3)=1.03 v(xdut.bus3_4)=1.03 v(xdut.bus3_5)=1.03 v(xdut.bus3_6)=1.03 v(xdut.bus3_7)=1.03
.nodeset v(xdut.bus4_0)=0.97 v(xdut.bus4_1)=0.97 v(xdut.bus4_2)=0.97 v(xdut.bus4_3)=0.97 v(xdut.bus4_4)=0.97 v(xdut.bus4_5)=0.97 v(xdut.bus4_6)=0.97 v(xdut.bus4_7)=0.97

* The sign-off's KLU, at a reltol of 1e-4. At tt a run at 1e-3 read the
* full scale 95 ppm above a run of Sparse 1.3 at 1e-5, and one at 1e-4 met
* it within 1 ppm. At ff_cold and in Monte Carlo samples Newton fails from
* these guesses and ngspice's gmin stepping follows, which KLU finishes in
* about a minute where Sparse 1.3 took 72 (doc/dac_array.md, Operating point).
.option reltol=1e-4

.control
let high = @vdd[dc]

* point 0
alter vt1_0 dc = high
alter vd1_1 dc = 0
op
let s1_0_ua = i(vtbus) * 1e6
let s1_1_ua = i(voutn) * 1e6
print s1_0_ua s1_1_ua

* full scale and the reference unit
let fs_ua = (i(voutp) + i(voutn) + i(vtbus)) * 1e6
let unit_ua = fs_ua / 680
let ref_ua = i(vref) * 1e6
print fs_ua unit_ua ref_ua

* point 1
alter vt1_0 dc = 0
alter vd1_1 dc = high
alter vt1_2 dc = high
alter vd1_3 dc = 0
op
let s1_2_ua = i(vtbus) * 1e6
let s1_3_ua = i(voutn) * 1e6
print s1_2_ua s1_3_ua

* point 2
alter vt1_2 dc = 0
alter vd1_3 dc = high
alter vt1_4 dc = high
alter vd1_5 dc = 0
op
let s1_4_ua = i(vtbus) * 1e6
let s1_5_ua = i(voutn) * 1e6
print s1_4_ua s1_5_ua

* point 3
alter vt1_4 dc = 0
alter vd1_5 dc = high
alter vt1_6 dc = high
alter vd1_7 dc = 0
op
let s1_6_ua = i(vtbus) * 1e6
let s1_7_ua = i(voutn) * 1e6
print s1_6_ua s1_7_ua

* point 4
alter vt1_6 dc = 0
alter vd1_7 dc = high
alter vt2_0 dc = high
alter vd2_1 dc = 0
op
let s2_0_ua = i(vtbus) * 1e6
let s2_1_ua = i(voutn) * 1e6
print s2_0_ua s2_1_ua

* point 5
alter vt2_0 dc = 0
alter vd2_1 dc = high
alter vt2_2 dc = high
alter vd2_3 dc = 0
op
let s2_2_ua = i(vtbus) * 1e6
let s2_3_ua = i(voutn) * 1e6
print s2_2_ua s2_3_ua

* point 6
alter vt2_2 dc = 0
alter vd2_3 dc = high
alter vt2_4 dc = high
alter vd2_5 dc = 0
op
let s2_4_ua = i(vtbus) * 1e6
let s2_5_ua = i(voutn) * 1e6
print s2_4_ua s2_5_ua

* point 7
alter vt2_4 dc = 0
alter vd2_5 dc = high
alter vt2_6 dc = high
alter vd2_7 dc = 0
op
let s2_6_ua = i(vtbus) * 1e6
let s2_7_ua = i(voutn) * 1e6
print s2_6_ua s2_7_ua

* point 8
alter vt2_6 dc = 0
alter vd2_7 dc = high
alter vt3_0 dc = high
alter vd3_1 dc = 0
op
let s3_0_ua = i(vtbus) * 1e6
let s3_1_ua = i(voutn) * 1e6
print s3_0_ua s3_1_ua

* point 9
alter vt3_0 dc = 0
alter vd3_1 dc = high
alter vt3_2 dc = high
alter vd3_3 dc = 0
op
let s3_2_ua = i(vtbus) * 1e6
let s3_3_ua = i(voutn) * 1e6
print s3_2_ua s3_3_ua

* point 10
alter vt3_2 dc = 0
alter vd3_3 dc = high
alter vt3_4 dc = high
alter vd3_5 dc = 0
op
let s3_4_ua = i(vtbus) * 1e6
let s3_5_ua = i(voutn) * 1e6
print s3_4_ua s3_5_ua

* point 11
alter vt3_4 dc = 0
alter vd3_5 dc = high
alter vt3_6 dc = high
alter vd3_7 dc = 0
op
let s3_6_ua = i(vtbus) * 1e6
let s3_7_ua = i(voutn) * 1e6
print s3_6_ua s3_7_ua

* point 12
alter vt3_6 dc = 0
alter vd3_7 dc = high
alter vt4_0 dc = high
alter vd4_1 dc = 0
op
let s4_0_ua = i(vtbus) * 1e6
let s4_1_ua = i(voutn) * 1e6
print s4_0_ua s4_1_ua

* point 13
alter vt4_0 dc = 0
alter vd4_1 dc = high
alter vt4_2 dc = high
alter vd4_3 dc = 0
op
let s4_2_ua = i(vtbus) * 1e6
let s4_3_ua = i(voutn) * 1e6
print s4_2_ua s4_3_ua

* point 14
alter vt4_2 dc = 0
alter vd4_3 dc = high
alter vt4_4 dc = high
alter vd4_5 dc = 0
op
let s4_4_ua = i(vtbus) * 1e6
let s4_5_ua = i(voutn) * 1e6
print s4_4_ua s4_5_ua

* point 15
alter vt4_4 dc = 0
alter vd4_5 dc = high
alter vt4_6 dc = high
alter vd4_7 dc = 0
op
let s4_6_ua = i(vtbus) * 1e6
let s4_7_ua = i(voutn) * 1e6
print s4_6_ua s4_7_ua
.endc

.end
