module block_timing_small (a,
    b,
    c,
    y);
 input a;
 input b;
 input c;
 output y;

 wire n0;

 corvane_a21oi_1 u_nand0 (.Y(n0),
    .A1(a),
    .A2(b),
    .B1(c));
 corvane_buf_8 u_buf0 (.X(y),
    .A(n0));
endmodule
