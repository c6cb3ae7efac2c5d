* spine_inv_unit with two gates and two wiring capacitors on A
.subckt spine_inv_unit A Y VDD VSS
X0 Y__t0 A__t0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 Y__t1 A__t1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Rw0 A A__n0 120
Rw1 A__n0 A__t0 100
Rw2 A__n0 A__t1 200
Rw3 Y Y__t0 300
Rw4 Y Y__t1 200
Cw0 A__t0 VSS 2e-16
Cw1 Y__t1 A__t1 0.3f
Cw2 Y VSS 5e-16
Cw3 A A__t0 7e-16
.ends spine_inv_unit
