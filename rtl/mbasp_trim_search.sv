`timescale 1ns/1ps

module mbasp_trim_search #(
  parameter int SETTLE_PERIODS = 64,
  parameter int WINDOW_PERIODS = 256,
  parameter int COUNT_WIDTH = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   sync,
  input  logic [COUNT_WIDTH-1:0] target,
  output logic [4:0]             trim,
  output logic                   done,
  output logic                   busy
);

  // the window is a fixed number of sync periods timed in tester cycles. At 50 MHz and 100 ns
  // that is about 1280 cycles, so one cycle is 0.08% of the period against the 1.5% to 2.8%
  // between adjacent codes, where a fixed tester window counting sync edges would need about 1000
  // periods for the same resolution.
  localparam int PERIOD_WIDTH = $clog2(WINDOW_PERIODS > SETTLE_PERIODS ? WINDOW_PERIODS : SETTLE_PERIODS);
  localparam logic [4:0] MIDDLE = 5'b10000;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    WINDOW
  } state_t;

  state_t                  state;
  logic [1:0]              reset_pipe;
  logic                    reset_n;
  logic [2:0]              sync_pipe;
  logic                    sync_edge;
  logic                    start_q;
  logic [4:0]              probe;
  logic [PERIOD_WIDTH-1:0] periods;
  logic [COUNT_WIDTH-1:0]  cycles;
  logic                    cycles_full;
  logic                    settled;
  logic                    counted;
  logic                    keep;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end
  assign reset_n = reset_pipe[1];

  // sync synchroniser and edge detect
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) sync_pipe <= '0;
    else          sync_pipe <= {sync_pipe[1:0], sync};
  end
  assign sync_edge = sync_pipe[2] ^ sync_pipe[1];

  // both sync edges count, since sync toggles once a period; a stalled sync ends each phase
  // when the cycle count saturates, so a search always finishes, at code 31
  assign cycles_full = &cycles;
  assign settled     = (sync_edge && periods == PERIOD_WIDTH'(SETTLE_PERIODS - 1)) || cycles_full;
  assign counted     = (sync_edge && periods == PERIOD_WIDTH'(WINDOW_PERIODS - 1)) || cycles_full;

  // keep the trial bit while the period is still at least the target
  assign keep = cycles >= target;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state   <= IDLE;
      start_q <= 1'b0;
      trim    <= MIDDLE;
      probe   <= '0;
      periods <= '0;
      cycles  <= '0;
      done    <= 1'b0;
      busy    <= 1'b0;
    end else begin
      start_q <= start;

      case (state)
        IDLE: begin
          if (start && !start_q) begin
            state   <= SETTLE;
            trim    <= MIDDLE;
            probe   <= MIDDLE;
            periods <= '0;
            cycles  <= '0;
            done    <= 1'b0;
            busy    <= 1'b1;
          end
        end

        SETTLE: begin
          if (!cycles_full) cycles <= cycles + 1'b1;
          if (sync_edge) periods <= periods + 1'b1;
          // the edge that ends the wait opens the window, and the count starts with the cycle after it
          if (settled) begin
            state   <= WINDOW;
            periods <= '0;
            cycles  <= COUNT_WIDTH'(1);
          end
        end

        WINDOW: begin
          if (!cycles_full) cycles <= cycles + 1'b1;
          if (sync_edge) periods <= periods + 1'b1;
          if (counted) begin
            periods <= '0;
            cycles  <= '0;
            if (probe[0]) begin
              state <= IDLE;
              trim  <= keep ? trim : trim & ~probe;
              probe <= '0;
              done  <= 1'b1;
              busy  <= 1'b0;
            end else begin
              state <= SETTLE;
              trim  <= (keep ? trim : trim & ~probe) | (probe >> 1);
              probe <= probe >> 1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
