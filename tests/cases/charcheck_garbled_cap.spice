* spine_inv_unit with a capacitor value that is not a number
.subckt spine_inv_unit A Y VDD VSS
X0 Y A__t0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 Y A__t1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Rw0 A A__t0 100
Rw1 A A__t1 100
Cw0 A__t0 VSS 2.0e-1x6
.ends spine_inv_unit
