`timescale 1ns/1fs

module mbasp_trim_search_corner_tb;

  localparam real CLOCK_NS = 20.0;
  localparam int SETTLE_PERIODS = 64;
  localparam int WINDOW_PERIODS = 256;
  // a model whose sync stops or crawls must not hang the bench
  localparam real LONGEST_NS = 500.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        en = 1'b0;
  logic [15:0] target;
  logic [4:0]  trim;
  logic        pwm;
  logic        sync;
  logic        done;
  logic        busy;

  always #(CLOCK_NS / 2) clk = ~clk;

  mbasp_model macro (
    .en   (en),
    .d    (8'd128),
    .trim (trim),
    .pwm  (pwm),
    .sync (sync)
  );

  mbasp_trim_search #(
    .SETTLE_PERIODS (SETTLE_PERIODS),
    .WINDOW_PERIODS (WINDOW_PERIODS)
  ) search (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (start),
    .sync   (sync),
    .target (target),
    .trim   (trim),
    .done   (done),
    .busy   (busy)
  );

  initial begin
    int count;
    int cycles;
    int limit;

    if (!$value$plusargs("target=%d", count) || count < 1 || count > 65535)
      $fatal(1, "no +target=COUNT of 1 to 65535");
    target = count[15:0];

    // lock at the reset code before the search starts, as on the tester
    repeat (5) @(negedge clk);
    en = 1'b1;
    rst_n = 1'b1;
    fork
      repeat (SETTLE_PERIODS) @(posedge sync or negedge sync);
      begin
        #(SETTLE_PERIODS * LONGEST_NS);
        $fatal(1, "the model gave no %0d periods of %0.0f ns or less after en", SETTLE_PERIODS, LONGEST_NS);
      end
    join_any
    disable fork;

    // five trial codes, each a wait and a window
    limit = $rtoi($ceil(5 * (SETTLE_PERIODS + WINDOW_PERIODS + 2) * LONGEST_NS / CLOCK_NS));
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1) $fatal(1, "the search gave no result after %0d cycles", cycles);
    // icarus 13 reports a concatenation as unknown, so each output is checked alone
    if ($isunknown(trim) || $isunknown(busy)) $fatal(1, "the search finished with trim %b and busy %b", trim, busy);

    $display("search_cycles = %0d", cycles);
    $display("trim_code = %0d", trim);
    $finish;
  end

endmodule
