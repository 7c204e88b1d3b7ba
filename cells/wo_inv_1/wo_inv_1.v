// wo_inv_1: Y = !A (functional model; delays come with the characterised Liberty, step 3)
`timescale 1ns/1ps
module wo_inv_1 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule
