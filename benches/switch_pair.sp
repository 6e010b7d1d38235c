switch pair: on-switch drop, gate crossing and bus excursion of the switch pairs of all four stages

* supplies and inputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Voutp outp 0 1.3
Voutn outn 0 1.3
Vtbus tbus 0 0.9

* Bit edges at 5 and 25 ns, then T edges every 20 ns from 45 ns: T rises
* at 45, 85, 125 and 185 ns and falls at 65, 105, 145 and 205 ns. D is low
* on the first pair of T edges and high on the third and fourth. It rises
* with T at 85 and 205 ns and falls with it at 145 and 185 ns, and rises
* alone at 165 ns.
Vd d 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 85n 0 85.1n {vdd} 145n {vdd} 145.1n 0
+ 165n 0 165.1n {vdd} 185n {vdd} 185.1n 0 205n 0 205.1n {vdd})
Vt t 0 pwl(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0
+ 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0 185n 0 185.1n {vdd} 205n {vdd} 205.1n 0)

* element currents into the buses
Ibus1 vdd bus1 64u
Ibus2 vdd bus2 16u
Ibus3 vdd bus3 4u
Ibus4 vdd bus4 1u

X1 vdd vss bus1 d t outp outn tbus switch_pair_s1
X2 vdd vss bus2 d t outp outn tbus switch_pair_s2
X3 vdd vss bus3 d t outp outn tbus switch_pair_s3
X4 vdd vss bus4 d t outp outn tbus switch_pair_s4

* CPU budget: about 20 s a corner

.control

tran 10p 225n

* settled buses at OUTP = OUTN = 1.3 V, bit high at 18 ns and low at 38 ns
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

* highest bus while the bit changes
meas tran peak_1 max v(bus1) from=4n to=44n
meas tran peak_2 max v(bus2) from=4n to=44n
meas tran peak_3 max v(bus3) from=4n to=44n
meas tran peak_4 max v(bus4) from=4n to=44n

* bit-edge figures, each stage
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

* T-edge excursion: the highest bus from 1 ns before an edge to 19 ns after
* it, above the higher of its settled levels 1 ns before and 18 ns after.
* A failed measure keeps the vector of the edge before, so each is first
* set to a mark, and no figure is printed while one still holds it.
let missing = 0
foreach stage 1 2 3 4
  let t_rise_$stage = 0
  let t_fall_$stage = 0
  foreach edge 45 85 125 185 65 105 145 205
    let before = ($edge - 1) * 1e-9
    let settled = ($edge + 18) * 1e-9
    let stop = ($edge + 19) * 1e-9
    let level_before = 1e30
    let level_after = 1e30
    let level_peak = 1e30
    meas tran level_before find v(bus$stage) at=$&before
    meas tran level_after find v(bus$stage) at=$&settled
    meas tran level_peak max v(bus$stage) from=$&before to=$&stop
    let missing = missing + (level_before gt 1e29) + (level_after gt 1e29) + (level_peak gt 1e29)
    let excursion = level_peak - max(level_before, level_after)
    if $edge = 45 or $edge = 85 or $edge = 125 or $edge = 185
      let t_rise_$stage = max(t_rise_$stage, excursion)
    else
      let t_fall_$stage = max(t_fall_$stage, excursion)
    end
  end
end

* T-edge figures, each stage, only when every edge was measured
if missing = 0
  let t_rise_s1_mv = t_rise_1 * 1e3
  let t_fall_s1_mv = t_fall_1 * 1e3
  let t_glitch_s1_mv = max(t_rise_s1_mv, t_fall_s1_mv)
  print t_rise_s1_mv t_fall_s1_mv t_glitch_s1_mv
  let t_rise_s2_mv = t_rise_2 * 1e3
  let t_fall_s2_mv = t_fall_2 * 1e3
  let t_glitch_s2_mv = max(t_rise_s2_mv, t_fall_s2_mv)
  print t_rise_s2_mv t_fall_s2_mv t_glitch_s2_mv
  let t_rise_s3_mv = t_rise_3 * 1e3
  let t_fall_s3_mv = t_fall_3 * 1e3
  let t_glitch_s3_mv = max(t_rise_s3_mv, t_fall_s3_mv)
  print t_rise_s3_mv t_fall_s3_mv t_glitch_s3_mv
  let t_rise_s4_mv = t_rise_4 * 1e3
  let t_fall_s4_mv = t_fall_4 * 1e3
  let t_glitch_s4_mv = max(t_rise_s4_mv, t_fall_s4_mv)
  print t_rise_s4_mv t_fall_s4_mv t_glitch_s4_mv
else
  echo T-edge figures withheld: $&missing measures failed
end
.endc
.end
