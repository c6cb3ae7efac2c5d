* farend_two_gates, as farend_column but with the pfet of row1_out gated from net B
.subckt farend_two_gates A VDD VSS
X0 VSS__t1 A__t4 row1_out__t2 VSS__t1 sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.84 as=0.08 ps=0.84 w=0.55 l=0.15
X1 row1_out__t3 B__t5 VDD__t1 VDD__t1 sky130_fd_pr__pfet_01v8 ad=0.16 pd=1.39 as=0.16 ps=1.39 w=1.1 l=0.15
X2 row0_out A__t1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.84 as=0.08 ps=0.84 w=0.55 l=0.15
X3 VDD A__t2 row0_out VDD sky130_fd_pr__pfet_01v8
+ ad=0.16 pd=1.39 as=0.16 ps=1.39 w=1.1 l=0.15
X4 row10_out A__t6 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.84 as=0.08 ps=0.84 w=0.55 l=0.15
X5 row1_outer A__t7 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.84 as=0.08 ps=0.84 w=0.55 l=0.15
R0 A A__t1 10.0
R1 A__t1 A__t4 100.0
R2 A__t4 A__t5 20.0
R3 row1_out row1_out__t2 5.0
R4 row1_out__t2 row1_out__t3 5.0
C0 A__t4 VSS 1e-16
C1 row1_out VSS 2e-16
.ends
