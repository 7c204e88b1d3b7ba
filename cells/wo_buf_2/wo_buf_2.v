// wo_buf_2: X = A (functional model; delays come with the characterised Liberty, step 3)
`timescale 1ns/1ps
module wo_buf_2 (X, A);
  output X;
  input A;
  assign X = A;
endmodule
