* no_length, a device without l=
.subckt no_length A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55
Cw0 A VSS 2e-16
.ends no_length
