* spine_column64 stand-in: row 63's receiver and 0.75 fF of wiring on its output
.subckt spine_column64 A VDD VSS
X0 row63_out A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=3
X1 row63_out A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=3
C0 row63_out VSS 0.75f
.ends
