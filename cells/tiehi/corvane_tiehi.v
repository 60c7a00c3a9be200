// corvane_tiehi

`timescale 1ns/1ps

module corvane_tiehi (L_HI);
  output L_HI;

  buf (L_HI, 1'b1);
endmodule
