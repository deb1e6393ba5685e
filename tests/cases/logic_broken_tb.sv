// A bench that does not compile: a missing semicolon.
`timescale 1ns / 1ps
module logic_broken_tb;
  initial begin
    $display("PASS reset_unknown_inputs")
    $finish;
  end
endmodule
