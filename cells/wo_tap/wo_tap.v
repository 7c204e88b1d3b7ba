// wo_tap: no logic (no signal pins; supplies are not modelled, as in the kit's Verilog)
`timescale 1ns/1ps
module wo_tap ();
endmodule
