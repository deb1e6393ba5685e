// The function bench's sequence on the channel model, written as ngspice wrdata columns.
`timescale 1ns / 1ps
`include "alano_params.svh"

module alano_model_function;

  // SEQUENCE of benches/function.spice: nine levels up then down, 2 us of track from each
  // level change, 1 us of hold, 20 ns source edges, the last track cut to 1.5 us
  parameter real VDD = 1.8;
  parameter real T0 = 10.0e-6;
  parameter real TP = 3.0e-6;
  parameter real TR = 20.0e-9;
  parameter real T_END = 64.5e-6;
  parameter real T_LAST = 1.5e-6;          // s, track of the last level
  parameter string DATA = "model.dat";

  real  vdd, pin, out, hold, guard, ipin;
  logic track, boot, boot_held;
  real  level [0:17];
  integer k, fd;

  alano_channel `ALANO_PARAMS dut (
      .vdd(vdd), .pin(pin), .track(track), .boot(boot),
      .out(out), .hold(hold), .guard(guard), .ipin(ipin), .boot_held(boot_held));

  function automatic real step_level(input integer n);
    return 0.1 + n * (VDD - 0.2) / 8.0;
  endfunction

  // PIN SOURCE: level k from T0 + k*TP, moved over TR in 1 ns steps
  initial begin
    for (k = 0; k < 9; k++) level[k] = step_level(k);
    for (k = 9; k < 18; k++) level[k] = step_level(17 - k);
    vdd = VDD;
    pin = 0.1;
    for (k = 1; k < 18; k++) begin : edge_k
      integer i;
      real from;
      #((T0 + k * TP) * 1.0e9 - $realtime);
      from = pin;
      for (i = 1; i <= 20; i++) begin
        #(TR * 1.0e9 / 20.0);
        pin = from + (level[k] - from) * i / 20.0;
      end
    end
  end

  // TRACK: high 2 us in every 3 us from 1 us; the track at T0 + 17*TP is cut to T_LAST and its
  // hold runs to the end of the period
  initial begin : track_k
    real start;
    track = 1'b0;
    start = 1.0e-6;
    forever begin
      #(start * 1.0e9 - $realtime);
      track = 1'b1;
      if (start >= T0 + 17.0 * TP - 1.0e-9) #(T_LAST * 1.0e9);
      else #2000;
      track = 1'b0;
      start = start + TP;
    end
  end

  // BOOT on at 2 us
  initial begin
    boot = 1'b0;
    #2000 boot = 1'b1;
  end

  // RECORD every 5 ns
  initial begin
    fd = $fopen(DATA, "w");
    $fdisplay(fd, "time v(vdd) v(track) v(pin) v(out) v(hold) v(guard) ipin");
    while ($realtime < T_END * 1.0e9) begin
      $fdisplay(fd, "%.6e %.9e %.9e %.9e %.9e %.9e %.9e %.6e", $realtime * 1.0e-9, vdd,
                track ? vdd : 0.0, pin, out, hold, guard, ipin);
      #5;
    end
    $fclose(fd);
    $finish;
  end

endmodule
