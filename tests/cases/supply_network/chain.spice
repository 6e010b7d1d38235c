* a VDD chain of three resistors with a spur, and a VSS pair, as the sign-off writes them
.subckt chain VDD VSS A
X0 A VDD__label0xt1 VDD__label0xt2 VDD__label0xt1 sky130_fd_pr__pfet_01v8 w=1 l=1
X1 A VSS__label1xt0 VSS VSS__label1xt0 sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 VDD VDD__label0xn0 2.5
Rw1 VDD__label0xn0 VDD__label0xt1 400
Rw2 VDD__label0xn0 VDD__label0xt2 0.75
Rw3 VSS VSS__label1xt0 12
Rw4 VDD A 1e15
Cw0 VDD VSS 1e-15
Cw1 A VSS 2e-16
Rtie0 VDD VDD__label0xn0 1m
.ends chain
