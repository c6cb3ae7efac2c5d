* spine_inv_unit whose gates are on B, so no device is on A
.subckt spine_inv_unit A Y VDD VSS
X0 Y B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 Y B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Rw0 A B 100
Cw0 A VSS 2e-16
.ends spine_inv_unit
