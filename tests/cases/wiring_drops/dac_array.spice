* A small stand-in for the extracted dac_array, written for the tests: one unit an element,
* one master unit, one dummy, each element's OUTP switch, two units of the bias
* mirror and one logic nfet.
.subckt dac_array VDD VSS IREF PD OUTP OUTN TBUS REF D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6 D2_7 D3_0 D3_1 D3_2 D3_3 D3_4 D3_5 D3_6 D3_7 D4_0 D4_1 D4_2 D4_3 D4_4 D4_5 D4_6 D4_7
+ T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 T1_6 T1_7 T2_0 T2_1 T2_2 T2_3 T2_4 T2_5 T2_6 T2_7 T3_0 T3_1 T3_2 T3_3 T3_4 T3_5 T3_6 T3_7 T4_0 T4_1 T4_2 T4_3 T4_4 T4_5 T4_6 T4_7
X0 mid_1_0 vbp VDD__p1_0 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X1 bus1_0__d vbc mid_1_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X2 OUTP__p1_0 gp_1_0 bus1_0__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X3 mid_1_1 vbp VDD__p1_1 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X4 bus1_1__d vbc mid_1_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X5 OUTP__p1_1 gp_1_1 bus1_1__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X6 mid_1_2 vbp VDD__p1_2 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X7 bus1_2__d vbc mid_1_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X8 OUTP__p1_2 gp_1_2 bus1_2__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X9 mid_1_3 vbp VDD__p1_3 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X10 bus1_3__d vbc mid_1_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X11 OUTP__p1_3 gp_1_3 bus1_3__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X12 mid_1_4 vbp VDD__p1_4 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X13 bus1_4__d vbc mid_1_4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X14 OUTP__p1_4 gp_1_4 bus1_4__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X15 mid_1_5 vbp VDD__p1_5 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X16 bus1_5__d vbc mid_1_5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X17 OUTP__p1_5 gp_1_5 bus1_5__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X18 mid_1_6 vbp VDD__p1_6 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X19 bus1_6__d vbc mid_1_6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X20 OUTP__p1_6 gp_1_6 bus1_6__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X21 mid_1_7 vbp VDD__p1_7 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X22 bus1_7__d vbc mid_1_7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X23 OUTP__p1_7 gp_1_7 bus1_7__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X24 mid_2_0 vbp VDD__p2_0 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X25 bus2_0__d vbc mid_2_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X26 OUTP__p2_0 gp_2_0 bus2_0__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X27 mid_2_1 vbp VDD__p2_1 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X28 bus2_1__d vbc mid_2_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X29 OUTP__p2_1 gp_2_1 bus2_1__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X30 mid_2_2 vbp VDD__p2_2 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X31 bus2_2__d vbc mid_2_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X32 OUTP__p2_2 gp_2_2 bus2_2__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X33 mid_2_3 vbp VDD__p2_3 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X34 bus2_3__d vbc mid_2_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X35 OUTP__p2_3 gp_2_3 bus2_3__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X36 mid_2_4 vbp VDD__p2_4 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X37 bus2_4__d vbc mid_2_4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X38 OUTP__p2_4 gp_2_4 bus2_4__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X39 mid_2_5 vbp VDD__p2_5 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X40 bus2_5__d vbc mid_2_5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X41 OUTP__p2_5 gp_2_5 bus2_5__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X42 mid_2_6 vbp VDD__p2_6 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X43 bus2_6__d vbc mid_2_6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X44 OUTP__p2_6 gp_2_6 bus2_6__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X45 mid_2_7 vbp VDD__p2_7 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X46 bus2_7__d vbc mid_2_7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X47 OUTP__p2_7 gp_2_7 bus2_7__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X48 mid_3_0 vbp VDD__p3_0 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X49 bus3_0__d vbc mid_3_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X50 OUTP__p3_0 gp_3_0 bus3_0__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X51 mid_3_1 vbp VDD__p3_1 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X52 bus3_1__d vbc mid_3_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X53 OUTP__p3_1 gp_3_1 bus3_1__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X54 mid_3_2 vbp VDD__p3_2 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X55 bus3_2__d vbc mid_3_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X56 OUTP__p3_2 gp_3_2 bus3_2__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X57 mid_3_3 vbp VDD__p3_3 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X58 bus3_3__d vbc mid_3_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X59 OUTP__p3_3 gp_3_3 bus3_3__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X60 mid_3_4 vbp VDD__p3_4 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X61 bus3_4__d vbc mid_3_4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X62 OUTP__p3_4 gp_3_4 bus3_4__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X63 mid_3_5 vbp VDD__p3_5 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X64 bus3_5__d vbc mid_3_5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X65 OUTP__p3_5 gp_3_5 bus3_5__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X66 mid_3_6 vbp VDD__p3_6 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X67 bus3_6__d vbc mid_3_6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X68 OUTP__p3_6 gp_3_6 bus3_6__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X69 mid_3_7 vbp VDD__p3_7 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X70 bus3_7__d vbc mid_3_7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X71 OUTP__p3_7 gp_3_7 bus3_7__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X72 mid_4_0 vbp VDD__p4_0 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X73 bus4_0__d vbc mid_4_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X74 OUTP__p4_0 gp_4_0 bus4_0__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X75 mid_4_1 vbp VDD__p4_1 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X76 bus4_1__d vbc mid_4_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X77 OUTP__p4_1 gp_4_1 bus4_1__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X78 mid_4_2 vbp VDD__p4_2 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X79 bus4_2__d vbc mid_4_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X80 OUTP__p4_2 gp_4_2 bus4_2__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X81 mid_4_3 vbp VDD__p4_3 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X82 bus4_3__d vbc mid_4_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X83 OUTP__p4_3 gp_4_3 bus4_3__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X84 mid_4_4 vbp VDD__p4_4 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X85 bus4_4__d vbc mid_4_4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X86 OUTP__p4_4 gp_4_4 bus4_4__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X87 mid_4_5 vbp VDD__p4_5 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X88 bus4_5__d vbc mid_4_5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X89 OUTP__p4_5 gp_4_5 bus4_5__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X90 mid_4_6 vbp VDD__p4_6 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X91 bus4_6__d vbc mid_4_6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X92 OUTP__p4_6 gp_4_6 bus4_6__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X93 mid_4_7 vbp VDD__p4_7 VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X94 bus4_7__d vbc mid_4_7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X95 OUTP__p4_7 gp_4_7 bus4_7__s VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X96 mid_m vbp VDD__m VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X97 vbp__x vbc mid_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X98 mid_d VDD VDD__d VDD sky130_fd_pr__pfet_01v8 w=9 l=12
X99 VDD__e VDD mid_d VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X100 IREF ng VSS__m1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
X101 VBP ng VSS__m2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
X102 pdb PD VSS__l VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 VDD VDD__m 1
R1 VSS__m1 VSS__r1 400
R2 VSS__m2 VSS__r2 400
R3 VSS__r1 VSS__r2 1
R4 VSS__r2 VSS 1
.ends
