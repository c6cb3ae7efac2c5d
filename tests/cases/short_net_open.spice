* A cell whose subcircuit never ends
.subckt cell_rc A Y VDD VSS
R1 A A__1 327.5
