* garbled, a capacitor value that is not a number
.subckt garbled A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
Cw0 A VSS 1.2.3e-16
.ends garbled
