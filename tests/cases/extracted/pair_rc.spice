* two inverters in a row on nets split by wire resistance, written for the test of the capacitance count
.subckt rt_pair A Y VDD VSS
X0 mid__a_10_20t0 A__label0xt1 VSS__label1xt0 VSS__label1xt0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 mid__a_10_20t1 A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X2 Y mid__a_10_20t2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3
+ w=0.42 l=0.15 m=2
X3 Y__label2xt4 mid VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15 m=2
Rw0 mid mid__a_10_20t0 120.5
Rw1 mid mid__a_10_20t1 80.25
Rw2 mid__a_10_20t1 mid__a_10_20t2 40
Cw0 mid__a_10_20t0 VSS__label1xt0 1f
Cw1 mid__a_10_20t2 VSS 1f
Cw2 mid__a_10_20t1 Y__label2xt4 1.5e-15
Cw3 A__label0xt1 Y 0.5f
.ends
