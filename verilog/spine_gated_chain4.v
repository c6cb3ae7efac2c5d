// spine_gated_chain4: written by char/verilog.tcl from build/lib/spine_tt.lib, build/lib/spine_ss.lib and build/lib/spine_ff.lib
`timescale 1ns / 1ps
module spine_gated_chain4 (CLK, GATE, GCLK);
  input CLK;
  input GATE;
  output GCLK;
  reg M0;
  always @(CLK or GATE)
    if (!CLK)
      M0 = GATE;
  assign GCLK = CLK & M0;
  specify
    (CLK => GCLK) = (0.3036:0.3871:0.5462, 0.3385:0.4213:0.5767);
    $setuphold(posedge CLK, posedge GATE, -0.01059:-0.01606:-0.02346, 0.01076:0.01623:0.02376);
    $setuphold(posedge CLK, negedge GATE, 0.01822:0.01841:0.02198, -0.01805:-0.01824:-0.02182);
  endspecify
endmodule
