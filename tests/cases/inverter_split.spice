* inverter_split, input net split by resistors
.subckt inverter_split A Y VDD VSS
X0 Y A__1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.15
X1 Y A__2 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.319 pd=2.78 as=0.319 ps=2.78 w=1.1 l=0.15
R0 A A__1 12.5
R1 A__1 A__2 30.1
Cw0 A VSS 2e-16
Cw1 A__1 VDD 3e-16
Cw2 A__2 Y 1e-16
Cw3 A__1 A__2 5e-13
Cw4 A_1 VSS 7e-16
Cw5 VDD Y 2.5e-16
.ends inverter_split
