* spine_column64: 64 receivers of three finger pairs on the spine A
* Each receiver's output is row<N>_out, counted from the driver end.
.subckt spine_column64_receiver A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=3
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=3
.ends

.subckt spine_column64 A VDD VSS
Xrow0 A row0_out VDD VSS spine_column64_receiver
Xrow1 A row1_out VDD VSS spine_column64_receiver
Xrow2 A row2_out VDD VSS spine_column64_receiver
Xrow3 A row3_out VDD VSS spine_column64_receiver
Xrow4 A row4_out VDD VSS spine_column64_receiver
Xrow5 A row5_out VDD VSS spine_column64_receiver
Xrow6 A row6_out VDD VSS spine_column64_receiver
Xrow7 A row7_out VDD VSS spine_column64_receiver
Xrow8 A row8_out VDD VSS spine_column64_receiver
Xrow9 A row9_out VDD VSS spine_column64_receiver
Xrow10 A row10_out VDD VSS spine_column64_receiver
Xrow11 A row11_out VDD VSS spine_column64_receiver
Xrow12 A row12_out VDD VSS spine_column64_receiver
Xrow13 A row13_out VDD VSS spine_column64_receiver
Xrow14 A row14_out VDD VSS spine_column64_receiver
Xrow15 A row15_out VDD VSS spine_column64_receiver
Xrow16 A row16_out VDD VSS spine_column64_receiver
Xrow17 A row17_out VDD VSS spine_column64_receiver
Xrow18 A row18_out VDD VSS spine_column64_receiver
Xrow19 A row19_out VDD VSS spine_column64_receiver
Xrow20 A row20_out VDD VSS spine_column64_receiver
Xrow21 A row21_out VDD VSS spine_column64_receiver
Xrow22 A row22_out VDD VSS spine_column64_receiver
Xrow23 A row23_out VDD VSS spine_column64_receiver
Xrow24 A row24_out VDD VSS spine_column64_receiver
Xrow25 A row25_out VDD VSS spine_column64_receiver
Xrow26 A row26_out VDD VSS spine_column64_receiver
Xrow27 A row27_out VDD VSS spine_column64_receiver
Xrow28 A row28_out VDD VSS spine_column64_receiver
Xrow29 A row29_out VDD VSS spine_column64_receiver
Xrow30 A row30_out VDD VSS spine_column64_receiver
Xrow31 A row31_out VDD VSS spine_column64_receiver
Xrow32 A row32_out VDD VSS spine_column64_receiver
Xrow33 A row33_out VDD VSS spine_column64_receiver
Xrow34 A row34_out VDD VSS spine_column64_receiver
Xrow35 A row35_out VDD VSS spine_column64_receiver
Xrow36 A row36_out VDD VSS spine_column64_receiver
Xrow37 A row37_out VDD VSS spine_column64_receiver
Xrow38 A row38_out VDD VSS spine_column64_receiver
Xrow39 A row39_out VDD VSS spine_column64_receiver
Xrow40 A row40_out VDD VSS spine_column64_receiver
Xrow41 A row41_out VDD VSS spine_column64_receiver
Xrow42 A row42_out VDD VSS spine_column64_receiver
Xrow43 A row43_out VDD VSS spine_column64_receiver
Xrow44 A row44_out VDD VSS spine_column64_receiver
Xrow45 A row45_out VDD VSS spine_column64_receiver
Xrow46 A row46_out VDD VSS spine_column64_receiver
Xrow47 A row47_out VDD VSS spine_column64_receiver
Xrow48 A row48_out VDD VSS spine_column64_receiver
Xrow49 A row49_out VDD VSS spine_column64_receiver
Xrow50 A row50_out VDD VSS spine_column64_receiver
Xrow51 A row51_out VDD VSS spine_column64_receiver
Xrow52 A row52_out VDD VSS spine_column64_receiver
Xrow53 A row53_out VDD VSS spine_column64_receiver
Xrow54 A row54_out VDD VSS spine_column64_receiver
Xrow55 A row55_out VDD VSS spine_column64_receiver
Xrow56 A row56_out VDD VSS spine_column64_receiver
Xrow57 A row57_out VDD VSS spine_column64_receiver
Xrow58 A row58_out VDD VSS spine_column64_receiver
Xrow59 A row59_out VDD VSS spine_column64_receiver
Xrow60 A row60_out VDD VSS spine_column64_receiver
Xrow61 A row61_out VDD VSS spine_column64_receiver
Xrow62 A row62_out VDD VSS spine_column64_receiver
Xrow63 A row63_out VDD VSS spine_column64_receiver
.ends
