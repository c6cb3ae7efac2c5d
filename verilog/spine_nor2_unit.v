// spine_nor2_unit: written by char/verilog.tcl from build/lib/spine_tt.lib, build/lib/spine_ss.lib and build/lib/spine_ff.lib
`timescale 1ns / 1ps
module spine_nor2_unit (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A | B);
  specify
    (A => Y) = (0.1652, 0.1406);
    (B => Y) = (0.1593, 0.1329);
  endspecify
endmodule
