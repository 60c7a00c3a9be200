// corvane_block_rtl: behaviour of the central block

module corvane_block_rtl (a, b, cin, sum, cout, eq, lt, gt);
  input [7:0] a, b;
  input cin;
  output [7:0] sum;
  output cout, eq, lt, gt;

  assign {cout, sum} = a + b + cin;
  assign eq = a == b;
  assign lt = a < b;
  assign gt = a > b;
endmodule
