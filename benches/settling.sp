Settling: a full-scale step of the bits both ways into the terminated outputs

* Each output carries 1 pF to VSS and 1.1 kOhm to 0.5 V. The bits step
* from all low to all high at 20 ns and back at 170 ns, each bit driven by
* a gate of kit devices of a standard cell's sizes. The final value of
* each output is the operating point with that code held (design review
* R5), and its band is 0.05 % of the full-scale current of that operating
* point across the termination. The figure is the longest time from a bit
* edge to the last moment an output leaves its band, over both edges and
* both outputs. An output still outside its band 150 ns after an edge
* gives no figure.

.param t_rise=20n t_fall=170n t_stop=320n
.csparam t_rise = {t_rise}
.csparam t_fall = {t_fall}
.csparam t_stop = {t_stop}

* supplies, reference and held ports
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 4u
Vtbus tbus 0 0.9
Vref ref 0 0.9

* terminated outputs
Rtermp outp termp 1.1k
Vtermp termp 0 0.5
Cloadp outp 0 1p
Rtermn outn termn 1.1k
Vtermn termn 0 0.5
Cloadn outn 0 1p

* the bits through gates
* nbits is every bit inverted, so the bits are low while it is high.
.subckt bit_gate in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends bit_gate
Vnbits nbits 0 dc {vdd} pwl(0 {vdd} {t_rise - 50p} {vdd} {t_rise + 50p} 0 {t_fall - 50p} 0 {t_fall + 50p} {vdd})
Xgate1_0 nbits d1_0 vdd vss bit_gate
Xgate1_1 nbits d1_1 vdd vss bit_gate
Xgate1_2 nbits d1_2 vdd vss bit_gate
Xgate1_3 nbits d1_3 vdd vss bit_gate
Xgate1_4 nbits d1_4 vdd vss bit_gate
Xgate1_5 nbits d1_5 vdd vss bit_gate
Xgate1_6 nbits d1_6 vdd vss bit_gate
Xgate1_7 nbits d1_7 vdd vss bit_gate
Xgate2_0 nbits d2_0 vdd vss bit_gate
Xgate2_1 nbits d2_1 vdd vss bit_gate
Xgate2_2 nbits d2_2 vdd vss bit_gate
Xgate2_3 nbits d2_3 vdd vss bit_gate
Xgate2_4 nbits d2_4 vdd vss bit_gate
Xgate2_5 nbits d2_5 vdd vss bit_gate
Xgate2_6 nbits d2_6 vdd vss bit_gate
Xgate2_7 nbits d2_7 vdd vss bit_gate
Xgate3_0 nbits d3_0 vdd vss bit_gate
Xgate3_1 nbits d3_1 vdd vss bit_gate
Xgate3_2 nbits d3_2 vdd vss bit_gate
Xgate3_3 nbits d3_3 vdd vss bit_gate
Xgate3_4 nbits d3_4 vdd vss bit_gate
Xgate3_5 nbits d3_5 vdd vss bit_gate
Xgate3_6 nbits d3_6 vdd vss bit_gate
Xgate3_7 nbits d3_7 vdd vss bit_gate
Xgate4_0 nbits d4_0 vdd vss bit_gate
Xgate4_1 nbits d4_1 vdd vss bit_gate
Xgate4_2 nbits d4_2 vdd vss bit_gate
Xgate4_3 nbits d4_3 vdd vss bit_gate
Xgate4_4 nbits d4_4 vdd vss bit_gate
Xgate4_5 nbits d4_5 vdd vss bit_gate
Xgate4_6 nbits d4_6 vdd vss bit_gate
Xgate4_7 nbits d4_7 vdd vss bit_gate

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

* first guesses of the bias and of every element's bus, as in array_currents.sp
.nodeset v(xdut.vbp)=0.55 v(xdut.vbc)=0.45 v(iref)=0.9
.nodeset v(xdut.bus1_0)=1.07 v(xdut.bus1_1)=1.07 v(xdut.bus1_2)=1.07 v(xdut.bus1_3)=1.07 v(xdut.bus1_4)=1.07 v(xdut.bus1_5)=1.07 v(xdut.bus1_6)=1.07 v(xdut.bus1_7)=1.07
.nodeset v(xdut.bus2_0)=1.06 v(xdut.bus2_1)=1.06 v(xdut.bus2_2)=1.06 v(xdut.bus2_3)=1.06 v(xdut.bus2_4)=1.06 v(xdut.bus2_5)=1.06 v(xdut.bus2_6)=1.06 v(xdut.bus2_7)=1.06
.nodeset v(xdut.bus3_0)=1.03 v(xdut.bus3_1)=1.03 v(xdut.bus3_2)=1.03 v(xdut.bus3_3)=1.03 v(xdut.bus3_4)=1.03 v(xdut.bus3_5)=1.03 v(xdut.bus3_6)=1.03 v(xdut.bus3_7)=1.03
.nodeset v(xdut.bus4_0)=0.97 v(xdut.bus4_1)=0.97 v(xdut.bus4_2)=0.97 v(xdut.bus4_3)=0.97 v(xdut.bus4_4)=0.97 v(xdut.bus4_5)=0.97 v(xdut.bus4_6)=0.97 v(xdut.bus4_7)=0.97

* CPU budget: see the README, Run time of the array's decks
.option reltol=1e-4

.control
let high = @vdd[dc]

* final values, every bit high and every bit low
alter vnbits dc = 0
op
let high_p = v(outp)
let high_n = v(outn)
let high_fs = (v(outp) + v(outn) - v(termp) - v(termn)) / 1.1k
set high_plot = $curplot
alter vnbits dc = high
op
let low_p = v(outp)
let low_n = v(outn)
let low_fs = (v(outp) + v(outn) - v(termp) - v(termn)) / 1.1k
set low_plot = $curplot
let fs_high_ua = {$high_plot}.high_fs * 1e6
let fs_low_ua = low_fs * 1e6
print fs_high_ua fs_low_ua

* the step both ways
tran 0.1n $&t_stop 0 2n
let half = high / 2
meas tran edge_rise when v(d1_0)=$&half rise=1
meas tran edge_fall when v(d1_0)=$&half fall=1

* last moment outside the band after each edge
* Each deviation is read as its excess over the band, so the last crossing
* of zero is the last moment the output leaves its band. A window without
* a crossing leaves its mark of 1e30.
let band_high = 5e-4 * {$high_plot}.high_fs * 1.1k
let band_low = 5e-4 * {$low_plot}.low_fs * 1.1k
let away_rise_p = abs(v(outp) - {$high_plot}.high_p) - band_high
let away_rise_n = abs(v(outn) - {$high_plot}.high_n) - band_high
let away_fall_p = abs(v(outp) - {$low_plot}.low_p) - band_low
let away_fall_n = abs(v(outn) - {$low_plot}.low_n) - band_low
let last_rise_p = 1e30
let last_rise_n = 1e30
let last_fall_p = 1e30
let last_fall_n = 1e30
let end_rise = t_fall - 1n
meas tran last_rise_p when away_rise_p=0 cross=last from=$&edge_rise to=$&end_rise
meas tran last_rise_n when away_rise_n=0 cross=last from=$&edge_rise to=$&end_rise
meas tran last_fall_p when away_fall_p=0 cross=last from=$&edge_fall to=$&t_stop
meas tran last_fall_n when away_fall_n=0 cross=last from=$&edge_fall to=$&t_stop
meas tran rise_end_p find away_rise_p at=$&end_rise
meas tran rise_end_n find away_rise_n at=$&end_rise
meas tran fall_end_p find away_fall_p at=$&t_stop
meas tran fall_end_n find away_fall_n at=$&t_stop
let inside = (rise_end_p lt 0) and (rise_end_n lt 0) and (fall_end_p lt 0) and (fall_end_n lt 0)
let marked = (last_rise_p gt 1e29) or (last_rise_n gt 1e29) or (last_fall_p gt 1e29) or (last_fall_n gt 1e29)
let t_rise_p_ns = (last_rise_p - edge_rise) * 1e9
let t_rise_n_ns = (last_rise_n - edge_rise) * 1e9
let t_fall_p_ns = (last_fall_p - edge_fall) * 1e9
let t_fall_n_ns = (last_fall_n - edge_fall) * 1e9
if inside and not marked
  print t_rise_p_ns t_rise_n_ns t_fall_p_ns t_fall_n_ns
  let t_settle_ns = max(max(t_rise_p_ns, t_rise_n_ns), max(t_fall_p_ns, t_fall_n_ns))
  print t_settle_ns
else
  echo an output is outside its band at the end of its window, or never crossed it
end
.endc

.end
