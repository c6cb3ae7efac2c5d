* spine_nor2_unit: two pfets of two fingers in series, two nfets of one finger
.subckt spine_nor2_unit A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPA inner A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=2
XMPB Y B inner VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=2
.ends
