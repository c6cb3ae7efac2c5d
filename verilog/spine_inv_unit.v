// spine_inv_unit: inverting spine stage
module spine_inv_unit (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
