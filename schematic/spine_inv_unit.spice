* spine_inv_unit: one finger pair
.subckt spine_inv_unit A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
.ends
