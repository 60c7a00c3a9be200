// corvane_tielo

`timescale 1ns/1ps

module corvane_tielo (L_LO);
  output L_LO;

  buf (L_LO, 1'b0);
endmodule
