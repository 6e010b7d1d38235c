Unit group: ratio of 32 stage-3 units over 8 stage-4 units of the drawn unit on one bias

* supply and drains
Vdd vdd 0 {vdd}

* bias
.include benches/replica_bias.sp

* stage-3 units
Xthree1 vdd vbp vbc drain_three1 unit_source
Vthree1 drain_three1 0 0.9
Xthree2 vdd vbp vbc drain_three2 unit_source
Vthree2 drain_three2 0 0.9
Xthree3 vdd vbp vbc drain_three3 unit_source
Vthree3 drain_three3 0 0.9
Xthree4 vdd vbp vbc drain_three4 unit_source
Vthree4 drain_three4 0 0.9
Xthree5 vdd vbp vbc drain_three5 unit_source
Vthree5 drain_three5 0 0.9
Xthree6 vdd vbp vbc drain_three6 unit_source
Vthree6 drain_three6 0 0.9
Xthree7 vdd vbp vbc drain_three7 unit_source
Vthree7 drain_three7 0 0.9
Xthree8 vdd vbp vbc drain_three8 unit_source
Vthree8 drain_three8 0 0.9
Xthree9 vdd vbp vbc drain_three9 unit_source
Vthree9 drain_three9 0 0.9
Xthree10 vdd vbp vbc drain_three10 unit_source
Vthree10 drain_three10 0 0.9
Xthree11 vdd vbp vbc drain_three11 unit_source
Vthree11 drain_three11 0 0.9
Xthree12 vdd vbp vbc drain_three12 unit_source
Vthree12 drain_three12 0 0.9
Xthree13 vdd vbp vbc drain_three13 unit_source
Vthree13 drain_three13 0 0.9
Xthree14 vdd vbp vbc drain_three14 unit_source
Vthree14 drain_three14 0 0.9
Xthree15 vdd vbp vbc drain_three15 unit_source
Vthree15 drain_three15 0 0.9
Xthree16 vdd vbp vbc drain_three16 unit_source
Vthree16 drain_three16 0 0.9
Xthree17 vdd vbp vbc drain_three17 unit_source
Vthree17 drain_three17 0 0.9
Xthree18 vdd vbp vbc drain_three18 unit_source
Vthree18 drain_three18 0 0.9
Xthree19 vdd vbp vbc drain_three19 unit_source
Vthree19 drain_three19 0 0.9
Xthree20 vdd vbp vbc drain_three20 unit_source
Vthree20 drain_three20 0 0.9
Xthree21 vdd vbp vbc drain_three21 unit_source
Vthree21 drain_three21 0 0.9
Xthree22 vdd vbp vbc drain_three22 unit_source
Vthree22 drain_three22 0 0.9
Xthree23 vdd vbp vbc drain_three23 unit_source
Vthree23 drain_three23 0 0.9
Xthree24 vdd vbp vbc drain_three24 unit_source
Vthree24 drain_three24 0 0.9
Xthree25 vdd vbp vbc drain_three25 unit_source
Vthree25 drain_three25 0 0.9
Xthree26 vdd vbp vbc drain_three26 unit_source
Vthree26 drain_three26 0 0.9
Xthree27 vdd vbp vbc drain_three27 unit_source
Vthree27 drain_three27 0 0.9
Xthree28 vdd vbp vbc drain_three28 unit_source
Vthree28 drain_three28 0 0.9
Xthree29 vdd vbp vbc drain_three29 unit_source
Vthree29 drain_three29 0 0.9
Xthree30 vdd vbp vbc drain_three30 unit_source
Vthree30 drain_three30 0 0.9
Xthree31 vdd vbp vbc drain_three31 unit_source
Vthree31 drain_three31 0 0.9
Xthree32 vdd vbp vbc drain_three32 unit_source
Vthree32 drain_three32 0 0.9

* stage-4 units
Xfour1 vdd vbp vbc drain_four1 unit_source
Vfour1 drain_four1 0 0.9
Xfour2 vdd vbp vbc drain_four2 unit_source
Vfour2 drain_four2 0 0.9
Xfour3 vdd vbp vbc drain_four3 unit_source
Vfour3 drain_four3 0 0.9
Xfour4 vdd vbp vbc drain_four4 unit_source
Vfour4 drain_four4 0 0.9
Xfour5 vdd vbp vbc drain_four5 unit_source
Vfour5 drain_four5 0 0.9
Xfour6 vdd vbp vbc drain_four6 unit_source
Vfour6 drain_four6 0 0.9
Xfour7 vdd vbp vbc drain_four7 unit_source
Vfour7 drain_four7 0 0.9
Xfour8 vdd vbp vbc drain_four8 unit_source
Vfour8 drain_four8 0 0.9

* CPU budget: about 1 s a run

.control
op

* replica margin
let margin = v(vdd) - v(replica_mid) - abs(@m.xreplica_source.msky130_fd_pr__pfet_01v8[vdsat])

* stage sums
let three = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let three = three + i(vthree$n)
end
let four = 0
foreach n 1 2 3 4 5 6 7 8
  let four = four + i(vfour$n)
end

* mean element of stage 3 over that of stage 4
let ratio_34 = (three / 8) / (four / 8)
let unit_ua = (three + four) / 40 * 1e6
print margin ratio_34 unit_ua
.endc

.end
