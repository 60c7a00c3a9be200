// corvane_inv_2 test model

`timescale 1ns/1ps

module corvane_inv_2 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
