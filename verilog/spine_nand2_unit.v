// spine_nand2_unit: written by char/verilog.tcl from build/lib/spine_tt.lib, build/lib/spine_ss.lib and build/lib/spine_ff.lib
`timescale 1ns / 1ps
module spine_nand2_unit (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A & B);
  specify
    (A => Y) = (0.1482, 0.1071);
    (B => Y) = (0.1472, 0.1077);
  endspecify
endmodule
