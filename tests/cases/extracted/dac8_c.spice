* MIM units of rt_dac8 on nets without wire resistance, written for the test of the capacitor count
.subckt rt_dac8 VDD VSS
X1 c1 VSS sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 c2 VSS sky130_fd_pr__cap_mim_m3_1 l=10.47 w=10.47
X3 rt0 VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 rt1 VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 rt1 VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 rt2 VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X7 rt3 VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X8 rt4 VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X9 c2 ob0 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
X10 c2 ob1 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
X11 c2 ob2 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
X12 c2 ob3 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
X13 c2 ob4 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
X14 c2 ob5 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
Cw0 c1 c2 1.2f
.ends
