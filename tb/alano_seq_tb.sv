// Self-checking bench of the test sequencer driving the channel's real-number model.
`timescale 1ns / 1ps
`include "alano_params.svh"

module alano_seq_tb;

  localparam int SETTLE = 16;     // the sequencer's default guard settling, in clocks
  localparam int DROOP_HOLD = 10000;

  // TESTER: clock at 10 MHz, reset, start and counts
  logic clk = 1'b0;
  logic rst_n, start;
  logic [15:0] n_track, n_hold;
  logic track, boot, pass, done;

  always #50 clk = ~clk;

  alano_seq #(.SETTLE_CYCLES(SETTLE)) dut (
      .clk(clk), .rst_n(rst_n), .start(start), .n_track(n_track), .n_hold(n_hold),
      .track(track), .boot(boot), .pass(pass), .done(done));

  // MODELS at mid-supply: typical, and fast_hot (125 C) for the droop ratio
  real  vdd_tt = 1.8, pin_tt = 0.9, vdd_hot = 1.98, pin_hot = 0.99;
  real  out_tt, hold_tt, guard_tt, ipin_tt, out_hot, hold_hot, guard_hot, ipin_hot;
  logic held_tt, held_hot;

  alano_channel `ALANO_PARAMS_TT model_tt (
      .vdd(vdd_tt), .pin(pin_tt), .track(track), .boot(boot),
      .out(out_tt), .hold(hold_tt), .guard(guard_tt), .ipin(ipin_tt), .boot_held(held_tt));

  alano_channel `ALANO_PARAMS_FAST_HOT model_hot (
      .vdd(vdd_hot), .pin(pin_hot), .track(track), .boot(boot),
      .out(out_hot), .hold(hold_hot), .guard(guard_hot), .ipin(ipin_hot), .boot_held(held_hot));

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // REPORT: one PASS or FAIL line a case
  task automatic report(input string name, input bit ok, input string detail);
    if (ok) $display("PASS %s", name);
    else $display("FAIL %s: %s", name, detail);
  endtask

  // UNKNOWN OUTPUTS on every clock edge once reset has been asserted
  bit   watching = 1'b0;
  int   unknowns = 0;
  string first_unknown = "";

  always @(clk) begin
    if (watching) begin
      #1;
      if ((^{track, boot, pass, done, held_tt, held_hot}) === 1'bx) begin
        if (unknowns == 0)
          $sformat(first_unknown, "at %0.1f ns: track %b boot %b pass %b done %b held %b %b",
                   $realtime, track, boot, pass, done, held_tt, held_hot);
        unknowns++;
      end
    end
  end

  // RESET: outputs known and idle while rst_n is low, whatever the inputs
  task automatic reset_cases;
    int bad;
    rst_n = 1'bx;
    start = 1'bx;
    n_track = 'x;
    n_hold = 'x;
    #10 rst_n = 1'b0;
    #10 watching = 1'b1;

    bad = 0;
    repeat (10) begin
      @(clk) #1;
      if ({track, boot, pass, done} !== 4'b0000) bad++;
    end
    report("reset_unknown_inputs", bad == 0,
           $sformatf("outputs %b %b %b %b on %0d edges", track, boot, pass, done, bad));

    start = 1'b1;
    n_track = 16'd5;
    n_hold = 16'd5;
    bad = 0;
    repeat (10) begin
      @(clk) #1;
      if ({track, boot, pass, done} !== 4'b0000) bad++;
    end
    report("reset_holds_start", bad == 0,
           $sformatf("outputs %b %b %b %b on %0d edges", track, boot, pass, done, bad));

    start = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);
  endtask

  // RESET IN TRACK: the outputs clear at once, without a clock, and stay clear
  task automatic reset_mid_run;
    int bad;
    bad = 0;
    n_track = 16'd40;
    n_hold = 16'd5;
    @(negedge clk) start = 1'b1;
    repeat (30) @(posedge clk);
    #1 if ({track, boot} !== 2'b11) bad++;
    #20 rst_n = 1'b0;
    #1 if ({track, boot, pass, done} !== 4'b0000) bad++;
    repeat (4) begin
      @(clk) #1;
      if ({track, boot, pass, done} !== 4'b0000) bad++;
    end
    start = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk) #1;
      if ({track, boot, pass, done} !== 4'b0000) bad++;
    end
    report("reset_mid_run", bad == 0, $sformatf("%0d samples not idle around the reset", bad));
  endtask

  // ONE RUN with the given counts: both passes, measured after each rising edge
  task automatic run(input int nt, input int nh, input bit droop_case);
    string tag, detail;
    int   cycle, limit, rise, fall, p, tracks, holds, boot_edges, bad_boot, bad_mode;
    int   track_len[2], hold_len[2];
    real  t_start[2], v_start[2], t_end[2], v_end[2], droop[2];
    logic prev_track, prev_boot, prev_done, finished;
    int   want_track, want_hold;

    tag = $sformatf("%0d_%0d", nt, nh);
    want_track = 1 + SETTLE + ((nt == 0) ? 1 : nt);
    want_hold = (nh == 0) ? 1 : nh;
    limit = 2 * (want_track + want_hold) + 20;
    track_len = '{-1, -1};
    hold_len = '{-1, -1};
    tracks = 0;
    holds = 0;
    boot_edges = 0;
    bad_boot = 0;
    bad_mode = 0;
    rise = -1;
    fall = -1;
    p = 0;
    detail = "";
    finished = 1'b0;

    n_track = nt[15:0];
    n_hold = nh[15:0];
    @(negedge clk) start = 1'b1;
    prev_track = track;
    prev_boot = boot;
    prev_done = done;

    for (cycle = 1; cycle <= limit && !finished; cycle++) begin
      @(posedge clk) #1;

      if (track && !prev_track) begin
        if (fall >= 0) begin
          hold_len[p] = cycle - fall;
          t_end[p] = $realtime;
          v_end[p] = hold_hot;
        end
        rise = cycle;
        p = pass;
        tracks++;
      end
      if (!track && prev_track) begin
        track_len[p] = cycle - rise;
        fall = cycle;
        t_start[p] = $realtime;
        v_start[p] = hold_hot;
        holds++;
      end
      if (done && !prev_done) begin
        if (!track && fall >= 0) begin
          hold_len[p] = cycle - fall;
          t_end[p] = $realtime;
          v_end[p] = hold_hot;
        end
        finished = 1'b1;
      end

      // boot moves only on the first edge after track rose, with track high throughout
      if (boot !== prev_boot) begin
        boot_edges++;
        if (!(track && prev_track && cycle == rise + 1)) begin
          bad_boot++;
          if (detail == "") detail = $sformatf("boot moved on clock %0d, track rose on %0d", cycle, rise);
        end
      end

      // in hold, the mode latched by the model is the pass's own
      if (!track && fall >= 0 && !finished) begin
        if (held_tt !== (p == 0) || held_hot !== (p == 0) || boot !== (p == 0)) bad_mode++;
      end

      prev_track = track;
      prev_boot = boot;
      prev_done = done;
    end

    // after done: resting in the rails-tied hold while start stays high
    repeat (3) begin
      @(posedge clk) #1;
      if (track || !done || held_tt || held_hot) bad_mode++;
    end
    @(negedge clk) start = 1'b0;
    repeat (3) @(posedge clk);

    report({"passes_", tag}, finished && tracks == 2 && holds == 2,
           $sformatf("done %b after %0d clocks, %0d tracks, %0d holds", finished, cycle - 1, tracks,
                     holds));
    report({"lengths_", tag},
           track_len[0] == want_track && track_len[1] == want_track && hold_len[0] == want_hold
           && hold_len[1] == want_hold,
           $sformatf("track %0d and %0d, hold %0d and %0d clocks; expected track %0d, hold %0d",
                     track_len[0], track_len[1], hold_len[0], hold_len[1], want_track, want_hold));
    report({"boot_", tag}, boot_edges == 2 && bad_boot == 0,
           $sformatf("%0d boot edges, %0d misplaced; %s", boot_edges, bad_boot, detail));
    report({"mode_", tag}, finished && bad_mode == 0,
           $sformatf("%0d hold clocks with the wrong latched mode", bad_mode));

    if (droop_case) begin
      for (int k = 0; k < 2; k++)
        droop[k] = (t_end[k] > t_start[k]) ? (v_start[k] - v_end[k]) / (t_end[k] - t_start[k]) * 1.0e9 : 0.0;
      $display("note droop pass 1 %g mV/ms from %g V, pass 2 %g mV/ms from %g V (fast_hot model)",
               droop[0], v_start[0], droop[1], v_start[1]);
      report("droop_ratio",
             finished && droop[1] != 0.0 && magnitude(droop[1]) >= 5.0 * magnitude(droop[0])
             && magnitude(v_start[0] - pin_hot) < 0.05 && magnitude(v_start[1] - pin_hot) < 0.05,
             $sformatf("pass 2 %g mV/ms against pass 1 %g mV/ms, held from %g and %g V", droop[1],
                       droop[0], v_start[0], v_start[1]));
    end
  endtask

  // SEQUENCE OF CASES
  initial begin
    reset_cases();
    run(0, 0, 1'b0);
    run(1, 1, 1'b0);
    run(0, 1, 1'b0);
    run(1, 0, 1'b0);
    run(2, 3, 1'b0);
    reset_mid_run();
    run(65535, 65535, 1'b0);
    run(0, 65535, 1'b0);
    run(65535, 0, 1'b0);
    run(1, DROOP_HOLD, 1'b1);
    report("no_unknown_outputs", unknowns == 0, $sformatf("%0d edges, first %s", unknowns, first_unknown));
    $display("END");
    $finish;
  end

endmodule
