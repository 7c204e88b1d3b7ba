// wo_fa14tg_1: S = A ^ B ^ CI, CO = majority (functional model; delays come with the characterised Liberty)
`timescale 1ns/1ps
module wo_fa14tg_1 (S, CO, A, B, CI);
  output S, CO;
  input A, B, CI;
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (CI & (A ^ B));
endmodule
