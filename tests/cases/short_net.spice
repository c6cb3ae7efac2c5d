* Two cells with resistance extracted on their nets
.subckt cell_other A Y VDD VSS
R1 A A__1 100
.ends cell_other
.subckt cell_rc A Y VDD VSS
X0 Y__1 A__1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X1 Y__1 A__2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
R1 A A__1 327.5
R2 A__1 A__2 64
R3 Y Y__1 12
R4 AB AB__1 5
R5 A__2 AB 7
C1 A__1 VSS 1f
.ends cell_rc
