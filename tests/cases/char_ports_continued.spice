* A port list carried on a continuation line
.subckt spine_nand2_unit A B
+ Y VDD VSS
X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
.ends
