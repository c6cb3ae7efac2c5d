* spine_chain4 stand-in: stage 1 of three finger pairs and its input wiring
.subckt spine_chain4 A X VDD VSS
X0 stage1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=3
X1 stage1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=3
X2 X stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=9
X3 X stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=9
C0 A VSS 1.4e-15
.ends
