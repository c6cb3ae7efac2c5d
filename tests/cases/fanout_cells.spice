* Port lists of the templates, as the extraction gives them
.subckt spine_inv_unit A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
.ends spine_inv_unit
.subckt spine_nand2_unit A B Y VDD VSS
X0 inner A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X1 Y B inner VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
X3 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
.ends spine_nand2_unit
.subckt spine_nor2_unit A B Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends spine_nor2_unit
.subckt spine_wide_unit A Y Z VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends spine_wide_unit
