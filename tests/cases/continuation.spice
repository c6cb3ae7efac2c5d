* continuation, devices and a capacitor split over lines
.subckt continuation A Y VDD VSS
X0 Y A VSS VSS
+ sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28
+ as=0.14 ps=1.28 w=1 l=0.15
Cw0 A VSS
+ 0.25f
Cw1 A Y 1.5e-16
.ends continuation
