// spine_skew4: written by char/verilog.tcl from build/lib/spine_tt.lib, build/lib/spine_ss.lib and build/lib/spine_ff.lib
`timescale 1ns / 1ps
module spine_skew4 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.2753:0.3414:0.4655, 0.2221:0.2764:0.3761);
  endspecify
endmodule
