Unit source sizing: mismatch, gate load and headroom of identical units on one bias

.param ws=4 ls=3

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
isink vbp 0 1u
vcascode vbc 0 0.3

* replica, diode-connected through its cascode
xreplica_source rmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xreplica_cascode vbp vbc rmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5

* gate load probe
* A copy of VBP feeds the gates of unit 1 and of the drawn cell, each through
* its own AC source, so that each gate's current is read alone.
eprobe vbp_copy 0 vbp 0 1
vprobe_unit gate1 vbp_copy dc 0 ac 1
vprobe_cell gate_cell vbp_copy dc 0 ac 1

* units, drains held at 0.9 V
xsource1 mid1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode1 drain1 vbc mid1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain1 drain1 0 0.9
xsource2 mid2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode2 drain2 vbc mid2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain2 drain2 0 0.9
xsource3 mid3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode3 drain3 vbc mid3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain3 drain3 0 0.9
xsource4 mid4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode4 drain4 vbc mid4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain4 drain4 0 0.9
xsource5 mid5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode5 drain5 vbc mid5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain5 drain5 0 0.9
xsource6 mid6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode6 drain6 vbc mid6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain6 drain6 0 0.9
xsource7 mid7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode7 drain7 vbc mid7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain7 drain7 0 0.9
xsource8 mid8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode8 drain8 vbc mid8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain8 drain8 0 0.9
xsource9 mid9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode9 drain9 vbc mid9 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain9 drain9 0 0.9
xsource10 mid10 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode10 drain10 vbc mid10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain10 drain10 0 0.9
xsource11 mid11 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode11 drain11 vbc mid11 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain11 drain11 0 0.9
xsource12 mid12 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode12 drain12 vbc mid12 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain12 drain12 0 0.9
xsource13 mid13 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode13 drain13 vbc mid13 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain13 drain13 0 0.9
xsource14 mid14 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode14 drain14 vbc mid14 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain14 drain14 0 0.9
xsource15 mid15 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode15 drain15 vbc mid15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain15 drain15 0 0.9
xsource16 mid16 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l={ls}
xcascode16 drain16 vbc mid16 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdrain16 drain16 0 0.9

* drawn cell on the same bias
* signoff runs only decks that hold a cell of the library. At the committed size
* the cell also carries the units' mean current, which ties the cell to the sweep.
xcell vdd gate_cell vbc drain_cell unit_source
vdrain_cell drain_cell 0 0.9

* switch pairs with OUTP at 1.3 V, D high, fed their element currents
vhigh outp 0 1.3
vmiddle outn 0 0.9
vtest tbus 0 0.9
vbit bit 0 {vdd}
vselect select 0 0
ifeed1 vdd bus1 64u
xpair1 vdd vss bus1 bit select outp outn tbus switch_pair_s1
ifeed2 vdd bus2 16u
xpair2 vdd vss bus2 bit select outp outn tbus switch_pair_s2
ifeed3 vdd bus3 4u
xpair3 vdd vss bus3 bit select outp outn tbus switch_pair_s3
ifeed4 vdd bus4 1u
xpair4 vdd vss bus4 bit select outp outn tbus switch_pair_s4

* CPU budget: about 0.3 s a run

.control

* cascode gate for 100 mV above saturation
* VBC starts low, where both devices saturate. The replica's mid node follows VBC
* with a slope near 0.8, so each pass cuts the error about fivefold.
set vbc_now = 0.3
repeat 8
  op
  let excess = v(vdd) - v(rmid) - abs(@m.xreplica_source.msky130_fd_pr__pfet_01v8[vdsat]) - 0.1
  let vbc_next = $vbc_now + excess
  set vbc_now = "$&vbc_next"
  alter vcascode dc = $vbc_now
end
op

* source operating point
let gm_id = abs(@m.xreplica_source.msky130_fd_pr__pfet_01v8[gm] / @m.xreplica_source.msky130_fd_pr__pfet_01v8[id])
let vdsat = abs(@m.xreplica_source.msky130_fd_pr__pfet_01v8[vdsat])
let margin = v(vdd) - v(rmid) - vdsat
let cascode_gate = v(vbc)
print gm_id vdsat margin cascode_gate

* stack at OUTP = 1.3 V
let source_vsd = v(vdd) - v(rmid)
let cascode_vdsat = abs(@m.xcascode1.msky130_fd_pr__pfet_01v8[vdsat])
let drop_s1 = v(bus1) - v(outp)
let drop_s2 = v(bus2) - v(outp)
let drop_s3 = v(bus3) - v(outp)
let drop_s4 = v(bus4) - v(outp)
print source_vsd cascode_vdsat drop_s1 drop_s2 drop_s3 drop_s4

* unit currents over their mean
let total = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let total = total + i(vdrain$n)
end
let mean_current = total / 16
let unit_ua = mean_current * 1e6
print unit_ua
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let unit$n = i(vdrain$n) / mean_current
  print unit$n
end
let cell_ratio = i(vdrain_cell) / mean_current
print cell_ratio

* gate load at 100 kHz
* The source current of a gate probe is minus j omega C, so the load is taken
* with its sign, and a probe that reads inductive fails in the generator.
ac lin 1 100k 100k
let gate_ff = -imag(i(vprobe_unit)) / (2 * pi * 100e3) * 1e15
let cell_gate_ff = -imag(i(vprobe_cell)) / (2 * pi * 100e3) * 1e15
print gate_ff cell_gate_ff
.endc

.end
