// Records on the channel model: a 256-level sweep of held value and long holds in both modes.
`timescale 1ns / 1ps
`include "alano_params.svh"

module alano_model_records;

  parameter real VDD = 1.8;
  parameter integer LEVELS = 256;
  parameter real TEMP_LONG = 125.0;        // C, long holds
  parameter real T_LONG = 100.0e-3;        // s
  parameter string SWEEP = "records_sweep.dat";
  parameter string HOLDS = "records_hold.dat";

  real vdd, pin_sweep, pin_long;
  real out_sweep, hold_sweep, guard_sweep, ipin_sweep;
  real out_long, hold_long, guard_long, ipin_long;
  logic track_sweep, track_long, boot_sweep, boot_long, held_sweep, held_long;
  logic sweep_done, long_done;

  // SWEEP at the set's own temperature: 2 us of track at each level, held value 0.9 us into the hold
  alano_channel `ALANO_PARAMS sweep (
      .vdd(vdd), .pin(pin_sweep), .track(track_sweep), .boot(boot_sweep),
      .out(out_sweep), .hold(hold_sweep), .guard(guard_sweep), .ipin(ipin_sweep),
      .boot_held(held_sweep));

  // LONG HOLDS at TEMP_LONG: three held values, bootstrapped then rails-tied
  alano_channel `ALANO_PARAMS long_hold (
      .vdd(vdd), .pin(pin_long), .track(track_long), .boot(boot_long),
      .out(out_long), .hold(hold_long), .guard(guard_long), .ipin(ipin_long),
      .boot_held(held_long));
  defparam long_hold.TEMP_C = TEMP_LONG;

  initial vdd = VDD;

  initial begin : sweep_levels
    integer k, fd;
    fd = $fopen(SWEEP, "w");
    sweep_done = 1'b0;
    boot_sweep = 1'b1;
    track_sweep = 1'b1;
    pin_sweep = 0.1;
    #5000;
    for (k = 0; k < LEVELS; k++) begin
      pin_sweep = 0.1 + k * (VDD - 0.2) / (LEVELS - 1);
      track_sweep = 1'b1;
      #2000;
      track_sweep = 1'b0;
      #900;
      $fdisplay(fd, "sweep %.9e %.9e", pin_sweep, out_sweep);
      #100;
    end
    $fclose(fd);
    sweep_done = 1'b1;
  end

  initial begin : long_holds
    integer fd, mode, k;
    real level, v0, v1, v10;
    fd = $fopen(HOLDS, "w");
    long_done = 1'b0;
    for (mode = 1; mode >= 0; mode--) begin
      for (k = 0; k < 3; k++) begin
        level = (k == 0) ? 0.1 : ((k == 1) ? VDD / 2.0 : VDD - 0.1);
        pin_long = level;
        boot_long = mode[0];
        track_long = 1'b1;
        #5000;
        track_long = 1'b0;
        #900 v0 = out_long;
        #(1.0e6 - 900) v1 = out_long;
        #(9.0e6) v10 = out_long;
        #(T_LONG * 1.0e9 - 10.0e6);
        $fdisplay(fd, "hold %0d %.6f %.9e %.9e %.9e %.9e", mode, level, v0, v1, v10, out_long);
      end
    end
    $fclose(fd);
    long_done = 1'b1;
  end

  initial begin
    wait (sweep_done && long_done);
    $finish;
  end

endmodule
