// wo_mux2tg_1: X = S ? A1 : A0 (functional model; delays come with the characterised Liberty)
`timescale 1ns/1ps
module wo_mux2tg_1 (X, A0, A1, S);
  output X;
  input A0, A1, S;
  assign X = S ? A1 : A0;
endmodule
