* no_subckt, devices outside any subcircuit
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
Cw0 A VSS 2e-16
