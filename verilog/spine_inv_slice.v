// spine_inv_slice: inverting spine stage
module spine_inv_slice (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
