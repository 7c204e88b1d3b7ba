// Equality comparator bench
`timescale 1ns/1ps
module wo_block_tb;
  reg [7:0] a, b;
  wire [7:0] eq_bits, key_bits;
  wire diff_odd;
  integer i, errors;
  wo_block dut (.a(a), .b(b), .eq_bits(eq_bits), .key_bits(key_bits), .diff_odd(diff_odd));
  initial begin
    errors = 0;
    // Try every pair of words
    for (i = 0; i < 65536; i = i + 1) begin
      {a, b} = i;
      #1;
      if (eq_bits !== ~(a ^ b) || key_bits !== ~(a ^ 8'hA5) || diff_odd !== ^(a ^ b)) begin
        if (errors < 5)
          $display("mismatch a %h b %h: eq_bits %h key_bits %h diff_odd %b",
                   a, b, eq_bits, key_bits, diff_odd);
        errors = errors + 1;
      end
    end
    $display("wo_block_tb: %0d pairs, %0d errors", i, errors);
    $finish;
  end
endmodule
