// spine_inv_slice: written by char/verilog.tcl from build/lib/spine_tt.lib, build/lib/spine_ss.lib and build/lib/spine_ff.lib
`timescale 1ns / 1ps
module spine_inv_slice (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.09420, 0.07963);
  endspecify
endmodule
