// spine_inv_large: written by char/verilog.tcl from build/lib/spine_tt.lib, build/lib/spine_ss.lib and build/lib/spine_ff.lib
`timescale 1ns / 1ps
module spine_inv_large (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.1452:0.1596:0.1939, 0.09599:0.1277:0.1807);
  endspecify
endmodule
