// spine_chain2: written by char/verilog.tcl from build/lib/spine_tt.lib, build/lib/spine_ss.lib and build/lib/spine_ff.lib
`timescale 1ns / 1ps
module spine_chain2 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.2599:0.3204:0.4337, 0.2813:0.3472:0.4701);
  endspecify
endmodule
