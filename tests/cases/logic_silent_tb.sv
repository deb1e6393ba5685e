// A bench that ends without printing anything.
`timescale 1ns / 1ps
module logic_silent_tb;
  initial $finish;
endmodule
