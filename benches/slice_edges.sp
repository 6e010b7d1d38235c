slice edges: drain bus excursion and cascode margin of the element slice on bit and test-select edges

* Supplies and inputs, the bit and test select as in benches/switch_pair.sp.
* The test bus sits at the outputs' 1.3 V, above the check's 0.7 to 1.1 V,
* so that the bus has no step of its own to climb on a T edge. From 0.9 V
* it climbs 0.4 V as T falls, and a test switch that let go first showed
* 4 mV at tt, against 121 mV from 1.3 V.
Vdd vdd 0 {vdd}
Vss vss 0 0
Voutp outp 0 1.3
Voutn outn 0 1.3
Vtbus tbus 0 1.3
Vd d 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 85n 0 85.1n {vdd} 145n {vdd} 145.1n 0
+ 165n 0 165.1n {vdd} 185n {vdd} 185.1n 0 205n 0 205.1n {vdd})
Vt t 0 pwl(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0
+ 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0 185n 0 185.1n {vdd} 205n {vdd} 205.1n 0)

* bias
.include benches/replica_bias.sp

Xdut vdd vss vbp vbc d t outp outn tbus element_slice

* CPU budget: about 10 s a corner

.control

* The slice's devices are renumbered after extraction, so the cascode's
* saturation voltage is read from the replica's cascode, which carries the
* same current at the same gate and source. It is taken at the operating
* point and held through the edges.
op
let vdsat = abs(@m.xreplica_cascode.msky130_fd_pr__pfet_01v8[vdsat])
let slice_margin_mv = (v(xdut.xunit.mid) - v(xdut.bus) - vdsat) * 1e3
set plot_op = $curplot
print slice_margin_mv

tran 10p 225n
let margin = v(xdut.xunit.mid) - v(xdut.bus) - {$plot_op}.vdsat

* bit edges: the highest bus from 4 to 44 ns above its settled levels
meas tran high find v(xdut.bus) at=18n
meas tran low find v(xdut.bus) at=38n
meas tran peak max v(xdut.bus) from=4n to=44n
meas tran lowest min margin from=4n to=44n
let slice_d_glitch_mv = (peak - max(high, low)) * 1e3
let slice_d_margin_mv = lowest * 1e3
print slice_d_glitch_mv slice_d_margin_mv

* T edges: the highest bus from 1 ns before an edge to 19 ns after it,
* above the higher of its settled levels 1 ns before and 18 ns after, and
* the least cascode margin over the same span. A failed measure keeps the
* vector of the edge before, so each is first set to a mark, and no figure
* is printed while one still holds it.
let worst = 0
let least = 1
let missing = 0
foreach edge 45 85 125 185 65 105 145 205
  let before = ($edge - 1) * 1e-9
  let settled = ($edge + 18) * 1e-9
  let stop = ($edge + 19) * 1e-9
  let level_before = 1e30
  let level_after = 1e30
  let level_peak = 1e30
  let margin_low = 1e30
  meas tran level_before find v(xdut.bus) at=$&before
  meas tran level_after find v(xdut.bus) at=$&settled
  meas tran level_peak max v(xdut.bus) from=$&before to=$&stop
  meas tran margin_low min margin from=$&before to=$&stop
  let missing = missing + (level_before gt 1e29) + (level_after gt 1e29) + (level_peak gt 1e29) + (margin_low gt 1e29)
  let worst = max(worst, level_peak - max(level_before, level_after))
  let least = min(least, margin_low)
end
if missing = 0
  let slice_t_glitch_mv = worst * 1e3
  let slice_t_margin_mv = least * 1e3
  print slice_t_glitch_mv slice_t_margin_mv
else
  echo T-edge figures withheld: $&missing measures failed
end
.endc
.end
