* spine_column64 cut down to its last two rows
.subckt spine_column64 spine VDD VSS
X0 row62_out spine VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X1 row62_out spine VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
C3 row62_out VSS 8f
C4 spine VSS 20f
R0 spine spine__2 30
.ends
