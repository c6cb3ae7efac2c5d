// spine_chain3: written by char/verilog.tcl from build/lib/spine_tt.lib, build/lib/spine_ss.lib and build/lib/spine_ff.lib
`timescale 1ns / 1ps
module spine_chain3 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.2513:0.3030:0.4027, 0.2196:0.2825:0.3946);
  endspecify
endmodule
