* spine_chain4 cut down to one device a stage
.subckt spine_chain4 A X VDD VSS
X0 stage1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X1 stage2 stage1__a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X2 stage3 stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X3 X__out stage3__b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
C0 stage1 VSS 1f
C1 stage1__a VDD 1f
C2 stage1 stage1__a 7f
C3 stage2 VSS 2f
C4 stage3__b VSS 4f
C5 X VSS 10f
C6 X__out VDD 10f
C7 A VSS 3f
.ends
