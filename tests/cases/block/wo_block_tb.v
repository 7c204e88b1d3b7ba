// Equality comparator bench
`timescale 1ns/1ps
module wo_block_tb;
  reg [7:0] a, b, c;
  reg select;
  wire [7:0] eq_bits, key_bits, operand;
  wire diff_odd;
  integer i, errors;
  wo_block dut (.a(a), .b(b), .c(c), .select(select), .eq_bits(eq_bits), .key_bits(key_bits),
                .diff_odd(diff_odd));
  // Compare a with b while select is low, with c while it is high
  assign operand = select ? c : b;
  initial begin
    errors = 0;
    // Try every pair of words with each select; c differs from b in every other bit
    for (i = 0; i < 131072; i = i + 1) begin
      {select, a, b} = i;
      c = b ^ 8'h5A;
      #1;
      if (eq_bits !== ~(a ^ operand) || key_bits !== ~(a ^ 8'hA5) || diff_odd !== ^(a ^ operand)) begin
        if (errors < 5)
          $display("mismatch select %b a %h b %h c %h: eq_bits %h key_bits %h diff_odd %b",
                   select, a, b, c, eq_bits, key_bits, diff_odd);
        errors = errors + 1;
      end
    end
    $display("wo_block_tb: %0d words, %0d errors", i, errors);
    $finish;
  end
endmodule
