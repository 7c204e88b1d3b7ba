// Equality comparator and ripple adder bench
`timescale 1ns/1ps
module wo_block_tb;
  reg [7:0] a, b, c;
  reg select, carry_in;
  wire [7:0] eq_bits, key_bits, sum_n, operand, addend;
  wire [8:0] total;
  wire diff_odd, carry_out;
  integer i, errors;
  wo_block dut (.a(a), .b(b), .c(c), .select(select), .carry_in(carry_in), .eq_bits(eq_bits),
                .key_bits(key_bits), .diff_odd(diff_odd), .sum_n(sum_n), .carry_out(carry_out));
  // Compare a with b while select is low, with c while it is high; add c to a while select
  // is low, b while it is high
  assign operand = select ? c : b;
  assign addend = select ? b : c;
  assign total = a + addend + carry_in;
  initial begin
    errors = 0;
    // Try every pair of words with each select; c differs from b in every other bit.
    // carry_in is select xor the parity of b: 8'h5A has even parity, so each pair of a
    // and addend is added once with each carry_in.
    for (i = 0; i < 131072; i = i + 1) begin
      {select, a, b} = i;
      c = b ^ 8'h5A;
      carry_in = select ^ (^b);
      #1;
      if (eq_bits !== ~(a ^ operand) || key_bits !== ~(a ^ 8'hA5) || diff_odd !== ^(a ^ operand)
          || sum_n !== ~total[7:0] || carry_out !== total[8]) begin
        if (errors < 5)
          $display("mismatch select %b a %h b %h c %h carry_in %b: eq_bits %h key_bits %h diff_odd %b sum_n %h carry_out %b",
                   select, a, b, c, carry_in, eq_bits, key_bits, diff_odd, sum_n, carry_out);
        errors = errors + 1;
      end
    end
    $display("wo_block_tb: %0d words, %0d errors", i, errors);
    $finish;
  end
endmodule
