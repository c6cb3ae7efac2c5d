// spine_chain4: written by char/verilog.tcl from build/lib/spine_tt.lib, build/lib/spine_ss.lib and build/lib/spine_ff.lib
`timescale 1ns / 1ps
module spine_chain4 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.2396:0.3000:0.4112, 0.2498:0.3115:0.4247);
  endspecify
endmodule
