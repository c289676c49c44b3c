.subckt rt_mim_pair C1 C2 VSS
XD_0_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_0_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_0_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_0_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_0_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_0_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_1_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1_1_1 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2_1_2 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2_1_3 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1_1_4 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_1_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_2_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1_2_1 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2_2_2 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2_2_3 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1_2_4 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_2_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_3_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1_3_1 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2_3_2 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2_3_3 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1_3_4 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_3_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_4_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1_4_1 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2_4_2 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2_4_3 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1_4_4 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_4_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_5_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_5_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_5_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_5_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_5_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XD_5_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends rt_mim_pair
