// wo_xnor2tg_1: Y = !(A ^ B) (functional model; delays come with the characterised Liberty, step 3)
`timescale 1ns/1ps
module wo_xnor2tg_1 (Y, A, B);
  output Y;
  input A, B;
  assign Y = ~(A ^ B);
endmodule
