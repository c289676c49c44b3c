* MIM units of rt_dac8 on nets split by wire resistance, written for the test of the capacitor count
.subckt rt_dac8 VDD VSS
X1 c1__a_999_18838t0 VSS__label4xt18 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 c2__a_5219_18838t33 VSS__label4xt61 sky130_fd_pr__cap_mim_m3_1 l=10.47 w=10.47
X3 rt0 VSS__label4xt227 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 rt1__a_15001_18279t2 VSS__label4xt95 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 rt1__a_15001_18279t3 VSS__label4xt211 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 rt2 VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X7 rt3__a_16601_18279t8 VSS__label4xt218 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X8 rt4__a_19913_18279t13 VSS__label4xt382 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X9 c2__a_5219_18838t58 ob0__a_40154_20169t18 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
X10 c2__a_5219_18838t44 ob1__a_44374_20169t19 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
X11 c2 ob2 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
X12 c2__a_5219_18838t45 ob3__a_44374_20169t3 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
X13 c2__a_5219_18838t46 ob4__a_44374_20169t4 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
X14 c2__a_5219_18838t47 ob5__a_47594_20169t5 sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245
Rw0 c1 c1__a_999_18838t0 12.5
Rw1 c2 c2__a_5219_18838t33 239.01
Cw0 c1__a_999_18838t0 c2__a_5219_18838t33 1.2f
.ends
