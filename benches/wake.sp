Wake: the array from power-down to full scale into the terminated outputs

* The array is held in power-down with the reference off, and the
* transient starts from that operating point. At 200 ns PD falls and IREF
* steps on at the same instant. The reference puts 0.35 pF on the pin, the
* most under which the wake holds its row at every corner (doc/dynamics.md).
* The run goes on 3 us after PD falls, past the bias cell's settling (the
* cell has no timer). The final value of each output is the operating point
* with PD low and the same code (design review R5), and its band is 0.1 % of
* that operating point's full-scale current across the 1.1 kOhm termination.
* The wake is run twice, every bit high with OUTP read and every bit low
* with OUTN read, and t_wake_ns is the worse. A run that ends outside the
* band gives no figure.

.param t_pd=200n t_stop=3.2u
.csparam t_pd = {t_pd}
.csparam t_stop = {t_stop}

* supplies and held ports
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 dc 0 pwl(0 {vdd} {t_pd - 0.5n} {vdd} {t_pd + 0.5n} 0)
Vtbus tbus 0 0.9
Vref ref 0 0.9

* the chip's reference
.param c_iref=0.35p
Iref 0 iref dc 4u pwl(0 0 {t_pd - 0.5n} 0 {t_pd + 0.5n} 4u)
Ciref iref 0 {c_iref}

* terminated outputs
Rtermp outp termp 1.1k
Vtermp termp 0 0.5
Cloadp outp 0 1p
Rtermn outn termn 1.1k
Vtermn termn 0 0.5
Cloadn outn 0 1p

* every bit alike, every test select low
Vbits bits 0 {vdd}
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

* first guesses of the operating point with PD low and every bit high
* The transients start from power-down, where ngspice's own start serves.
.nodeset v(xdut.vbp)=0.55 v(xdut.vbc)=0.45 v(iref)=0.9

* CPU budget: see the README, Run time of the array's decks
.option reltol=1e-4

.control
let high = @vdd[dc]

* final values with PD low, every bit high and every bit low
op
let final_p = v(outp)
let fs_p = (v(outp) + v(outn) - v(termp) - v(termn)) / 1.1k
let vbc_op = v(xdut.vbc)
let vbp_op = v(xdut.vbp)
set high_plot = $curplot
alter vbits dc = 0
op
let final_n = v(outn)
let fs_n = (v(outp) + v(outn) - v(termp) - v(termn)) / 1.1k
set low_plot = $curplot
let fs_p_ua = {$high_plot}.fs_p * 1e6
let fs_n_ua = fs_n * 1e6
print fs_p_ua fs_n_ua

* wake with every bit high, OUTP read
alter vbits dc = high
tran 1n $&t_stop 0 20n
let band = 1e-3 * {$high_plot}.fs_p * 1.1k
let away_p = abs(v(outp) - {$high_plot}.final_p) - band
let last_p = 1e30
meas tran last_p when away_p=0 cross=last from=$&t_pd to=$&t_stop
let end_p = away_p[length(away_p) - 1]
let t_wake_p_ns = (last_p - t_pd) * 1e9
set wake_p_plot = $curplot

* the wake split
* VBC has fallen once it is within 10 mV of its operating value, and the
* kick of VBP is over when VBP is at its lowest.
let vbc_done = {$high_plot}.vbc_op + 10m
let vbc_fall = 1e30
meas tran vbc_fall when v(xdut.vbc)=$&vbc_done fall=1
meas tran vbp_lowest min v(xdut.vbp) from=$&t_pd to=$&t_stop
meas tran kick_at min_at v(xdut.vbp) from=$&t_pd to=$&t_stop
let vbp_start_mv = (v(xdut.vbp)[0] - {$high_plot}.vbp_op) * 1e3
let kick_mv = ({$high_plot}.vbp_op - vbp_lowest) * 1e3
let t_kick_ns = (kick_at - t_pd) * 1e9
print vbp_start_mv kick_mv t_kick_ns
if vbc_fall lt 1e29
  let t_vbc_ns = (vbc_fall - t_pd) * 1e9
  print t_vbc_ns
end

* wake with every bit low, OUTN read
alter vbits dc = 0
tran 1n $&t_stop 0 20n
let band = 1e-3 * {$low_plot}.fs_n * 1.1k
let away_n = abs(v(outn) - {$low_plot}.final_n) - band
let last_n = 1e30
meas tran last_n when away_n=0 cross=last from=$&t_pd to=$&t_stop
let end_n = away_n[length(away_n) - 1]
let t_wake_n_ns = (last_n - t_pd) * 1e9

* figure
* The mark 1e30 is left where an output never crossed its band.
let marked = ({$wake_p_plot}.last_p gt 1e29) or (last_n gt 1e29)
let inside = ({$wake_p_plot}.end_p lt 0) and (end_n lt 0)
if inside and not marked
  let t_wake_p_ns = {$wake_p_plot}.t_wake_p_ns
  print t_wake_p_ns t_wake_n_ns
  let t_wake_ns = max(t_wake_p_ns, t_wake_n_ns)
  print t_wake_ns
else
  echo an output is outside its band at the end of the run, or never crossed it
end
.endc

.end
