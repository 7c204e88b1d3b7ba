// wo_fill_1: no logic (no signal pins; supplies are not modelled, as in the kit's Verilog)
`timescale 1ns/1ps
module wo_fill_1 ();
endmodule
