* Stand-in cell for deck runs without the kit
* The output follows input A through an RC. The three resistors from VDD
* draw 1.8, 0.9 and 1.8 uA when A is low, B is low and always.
.subckt standin A B Y VDD VSS
R1 A Y 1k
C1 Y VSS 10f
R2 VDD A 1meg
R3 VDD B 2meg
R4 VDD VSS 1meg
.ends
