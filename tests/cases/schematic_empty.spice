* A driver with no devices
.subckt spine_inv1 A Y VDD VSS
.ends
