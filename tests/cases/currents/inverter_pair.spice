* two inverters in a row, written for the test of the capacitance count; m=2 on the kit devices of the second
.subckt rt_pair A Y VDD VSS
X0 mid A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 mid A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X2 Y mid VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3
+ w=0.42 l=0.15 m=2
X3 Y mid VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15 m=2
Cw0 mid VSS 2f
Cw1 mid Y 1.5e-15
Cw2 A Y 0.5f
.ends
