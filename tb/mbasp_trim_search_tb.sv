`timescale 1ns/1fs

module mbasp_trim_search_tb;

  localparam real CLOCK_NS = 20.0;
  localparam int CODES = 32;
  localparam int SETTLE_PERIODS = 64;
  localparam int WINDOW_PERIODS = 256;
  // one count each side of the target for the synchroniser's phase, and some for the model's ripple
  localparam real MIN_GAP = 6.0;
  // a model whose sync stops or crawls must not hang the bench
  localparam real LONGEST_NS = 500.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        en = 1'b0;
  logic [15:0] target = '0;
  logic        characterise = 1'b1;
  logic [4:0]  bench_trim = 5'd16;
  logic [4:0]  search_trim;
  logic [4:0]  trim;
  logic        pwm;
  logic        sync;
  logic        done;
  logic        busy;

  real period_ns [CODES];
  real expected [CODES];
  int  targets [CODES];
  int  failures = 0;

  always #(CLOCK_NS / 2) clk = ~clk;

  assign trim = characterise ? bench_trim : search_trim;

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
    .trim   (search_trim),
    .done   (done),
    .busy   (busy)
  );

  task automatic periods(input int count);
    repeat (count) @(posedge sync or negedge sync);
  endtask

  // the count that the search would read, from the model's own mean period over one window
  task automatic measure(input int code);
    realtime first;
    bench_trim = code[4:0];
    periods(SETTLE_PERIODS);
    first = $realtime;
    periods(WINDOW_PERIODS);
    period_ns[code] = ($realtime - first) / WINDOW_PERIODS;
    expected[code] = WINDOW_PERIODS * period_ns[code] / CLOCK_NS;
  endtask

  // a time-out is a failure, and reset clears the search for the next code
  task automatic search_for(input int code, input int limit);
    int cycles;
    target = targets[code][15:0];
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1) begin
      failures++;
      $display("code %0d target %0d no result after %0d cycles", code, targets[code], cycles);
      @(negedge clk) rst_n = 1'b0;
      @(negedge clk) rst_n = 1'b1;
      repeat (2) @(negedge clk);
    end else if (search_trim !== code[4:0] || busy !== 1'b0) begin
      failures++;
      $display("code %0d target %0d found %0d busy %b after %0d cycles, wrong", code, targets[code], search_trim, busy, cycles);
    end else begin
      $display("code %0d target %0d found %0d after %0d cycles", code, targets[code], search_trim, cycles);
    end
  endtask

  initial begin
    int limit;
    real gap;
    real longest;

    // lock the model, then release the search
    repeat (5) @(negedge clk);
    en = 1'b1;
    rst_n = 1'b1;

    // periods of every code
    fork
      for (int code = 0; code < CODES; code++) measure(code);
      begin
        #(CODES * (SETTLE_PERIODS + WINDOW_PERIODS) * LONGEST_NS);
        $fatal(1, "the model's sync did not give %0d periods of %0.0f ns or less for every code", SETTLE_PERIODS + WINDOW_PERIODS, LONGEST_NS);
      end
    join_any
    disable fork;

    // targets halfway between neighbours; the top code gets half its lower step below it
    longest = 0.0;
    for (int code = 0; code < CODES; code++) begin
      if (code < CODES - 1) begin
        gap = expected[code] - expected[code + 1];
        targets[code] = $rtoi($ceil((expected[code] + expected[code + 1]) / 2.0));
      end else begin
        gap = expected[code - 1] - expected[code];
        targets[code] = $rtoi($floor(expected[code] - gap / 2.0));
      end
      if (period_ns[code] > longest) longest = period_ns[code];
      $display("code %0d period %0.3f ns count %0.1f target %0d", code, period_ns[code], expected[code], targets[code]);
      if (gap < MIN_GAP) begin
        failures++;
        $display("code %0d step of %0.1f counts to its neighbour is below %0.1f, so no target can pick it", code, gap, MIN_GAP);
      end
    end

    // five trial codes, each a wait and a window, on twice the longest period
    limit = $rtoi($ceil(2.0 * 5 * (SETTLE_PERIODS + WINDOW_PERIODS + 2) * longest / CLOCK_NS));

    characterise = 1'b0;
    for (int code = 0; code < CODES; code++) search_for(code, limit);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
