// wo_tiehl: HI = 1, LO = 0 (functional model)
`timescale 1ns/1ps
module wo_tiehl (HI, LO);
  output HI;
  output LO;
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
