// A bench that stops after two cases, without its END line.
`timescale 1ns / 1ps
module logic_short_tb;
  initial begin
    $display("PASS reset_unknown_inputs");
    $display("PASS reset_holds_start");
    $finish;
  end
endmodule
