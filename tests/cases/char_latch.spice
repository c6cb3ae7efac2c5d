* Small clock-gating latch for the constraint search tests
* A pass-gate latch open while CLK is low, clocked through two inverters,
* then a NAND2 of CLK and the latch and one inverter, so GCLK = CLK & latch.
.subckt char_latch CLK GATE GCLK VDD VSS
XMNCB clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPCB clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XMNCD clkd clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPCD clkd clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XMNPASS latch clkb GATE VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPPASS latch clkd GATE VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XMNLB latchb latch VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPLB latchb latch VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XMNE e latchb VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPE e latchb VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XMNKEEP latch clkd e VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPKEEP latch clkb e VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XMNA inner CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=2
XMNB nand e inner VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=2
XMPA nand CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XMPB nand e VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XMNO GCLK nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=2
XMPO GCLK nand VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=2
.ends
