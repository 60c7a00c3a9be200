// corvane_tap

`timescale 1ns/1ps

module corvane_tap ();
endmodule
