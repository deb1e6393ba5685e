// Production test sequencer: a bootstrapped track-and-hold pass, then a rails-tied one.
`timescale 1ns / 1ps

module alano_seq #(
    parameter int SETTLE_CYCLES = 16  // guard TG ramp (about 1 us) plus margin, at 10 MHz
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] n_track,
    input  logic [15:0] n_hold,
    output logic        track,
    output logic        boot,
    output logic        pass,     // 0: bootstrapped pass, 1: rails-tied pass
    output logic        done
);

  typedef enum logic [2:0] {
    IDLE,
    TRACK_BOOT,   // track raised, boot changes on the next clock
    TRACK_SETTLE, // guards settle before the track count starts
    TRACK_COUNT,
    HOLD_COUNT,
    FINISHED
  } state_t;

  state_t      state;
  logic [15:0] count;

  // A count of 0 is taken as 1, so a down-counter never wraps to 65,536 cycles.
  function automatic logic [15:0] first_count(input logic [15:0] n);
    return (n == 16'd0) ? 16'd0 : n - 16'd1;
  endfunction

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= 16'd0;
      track <= 1'b0;
      boot  <= 1'b0;
      pass  <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            done  <= 1'b0;
            pass  <= 1'b0;
            track <= 1'b1;
            state <= TRACK_BOOT;
          end
        end

        // Boot changes only here, one clock after track rose, while track is high.
        TRACK_BOOT: begin
          boot  <= ~pass;
          count <= 16'(SETTLE_CYCLES - 1);
          state <= TRACK_SETTLE;
        end

        TRACK_SETTLE: begin
          if (count == 16'd0) begin
            count <= first_count(n_track);
            state <= TRACK_COUNT;
          end else begin
            count <= count - 16'd1;
          end
        end

        TRACK_COUNT: begin
          if (count == 16'd0) begin
            track <= 1'b0;
            count <= first_count(n_hold);
            state <= HOLD_COUNT;
          end else begin
            count <= count - 16'd1;
          end
        end

        HOLD_COUNT: begin
          if (count != 16'd0) begin
            count <= count - 16'd1;
          end else if (!pass) begin
            pass  <= 1'b1;
            track <= 1'b1;
            state <= TRACK_BOOT;
          end else begin
            done  <= 1'b1;
            state <= FINISHED;
          end
        end

        // Rest in hold, rails-tied, until start is released and raised again.
        FINISHED: begin
          if (!start) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
