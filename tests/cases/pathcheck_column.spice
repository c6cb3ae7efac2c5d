* spine_column64 cut down to its last two rows
.subckt spine_column64 spine VDD VSS
X0 row62_out spine VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X1 row62_out spine VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
X2 row63_out spine__2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X3 row63_out__1 spine__2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
C0 row63_out VSS 1f
C1 row63_out__1 VDD 0.5f
C2 row63_out row63_out__1 4f
C3 row62_out VSS 8f
C4 spine VSS 20f
R0 spine spine__2 30
R1 row63_out row63_out__1 10
.ends
