// Sequencer with fixed counts, for co-simulation inside the channel's seq bench.
`timescale 1ns / 1ps

module alano_seq_cosim #(
    parameter int N_TRACK = 24,
    parameter int N_HOLD  = 30
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic track,
    output logic boot,
    output logic pass,
    output logic done
);

  alano_seq u_seq (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .n_track(16'(N_TRACK)),
      .n_hold (16'(N_HOLD)),
      .track  (track),
      .boot   (boot),
      .pass   (pass),
      .done   (done)
  );

endmodule
