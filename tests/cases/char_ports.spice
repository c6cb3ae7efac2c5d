* Two cells whose names share a prefix
.subckt spine_nand2_unit_wide A B Y VDD VSS
X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15
.ends
.subckt spine_nand2_unit a b Y VDD VSS
X0 Y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
.ends
