// Two-bit ripple adder of wo_fa14tg_1 with a restoring wo_inv_1 on each S and CO
// (tests/test_route.py)
module adder2 (a, b, carry_in, sum_n, carry_out);
  input [1:0] a;
  input [1:0] b;
  input carry_in;
  output [1:0] sum_n;
  output carry_out;
  wire [1:0] sum;
  wire [1:0] cout;
  wire [1:0] cout_n;
  wire carry;
  wo_fa14tg_1 add_0 (.A(a[0]), .B(b[0]), .CI(carry_in), .S(sum[0]), .CO(cout[0]));
  wo_inv_1 sum_restore_0 (.A(sum[0]), .Y(sum_n[0]));
  wo_inv_1 carry_restore_0 (.A(cout[0]), .Y(cout_n[0]));
  wo_inv_1 carry_drive_0 (.A(cout_n[0]), .Y(carry));
  wo_fa14tg_1 add_1 (.A(a[1]), .B(b[1]), .CI(carry), .S(sum[1]), .CO(cout[1]));
  wo_inv_1 sum_restore_1 (.A(sum[1]), .Y(sum_n[1]));
  wo_inv_1 carry_restore_1 (.A(cout[1]), .Y(cout_n[1]));
  wo_inv_1 carry_drive_1 (.A(cout_n[1]), .Y(carry_out));
endmodule
