* spine_nand2_unit: two nfets of two fingers in series, two pfets of one finger
.subckt spine_nand2_unit A B Y VDD VSS
XMNA inner A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=2
XMNB Y B inner VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=2
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
.ends
