* spine_chain4 whose stage 3 has no nfet
.subckt spine_chain4 A X VDD VSS
XMN1 stage1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=3
XMP1 stage1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=3
XMN2 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=9
XMP2 stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=9
XMP3 stage3 stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=26
XMN4 X stage3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=73
XMP4 X stage3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=73
.ends
