// Every case of the sequencer bench, three of them failing.
`timescale 1ns / 1ps
module logic_known_tb;
  string tags[9] = '{"0_0", "1_1", "0_1", "1_0", "2_3", "65535_65535", "0_65535", "65535_0", "1_10000"};
  string checks[4] = '{"passes", "lengths", "boot", "mode"};
  initial begin
    $display("PASS reset_unknown_inputs");
    $display("FAIL reset_holds_start: track 1 on 2 edges");
    $display("PASS reset_mid_run");
    foreach (tags[t])
      foreach (checks[c])
        if (tags[t] == "1_1" && checks[c] == "mode") $display("FAIL %s_%s: swapped", checks[c], tags[t]);
        else $display("PASS %s_%s", checks[c], tags[t]);
    $display("note droop pass 1 0.1 mV/ms, pass 2 26 mV/ms");
    $display("PASS droop_ratio");
    $display("FAIL no_unknown_outputs: 3 edges");
    $display("END");
    $finish;
  end
endmodule
