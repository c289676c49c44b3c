.subckt rt_switch A B EN ENB VDD VSS
XNM0 B EN A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNM1 A EN B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNDM0 B ENB B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPM0 B ENB A VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPM1 A ENB B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPDM0 B EN B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends rt_switch
