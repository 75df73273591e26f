`timescale 1ns/1ps

module mbasp_trim_search_reset_tb;

  localparam real CLOCK_NS = 20.0;
  localparam int OUTPUTS = 7;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        sync = 1'bx;
  logic [15:0] target = 'x;
  logic [4:0]  trim;
  logic        done;
  logic        busy;
  logic [OUTPUTS-1:0] unknown = '0;

  always #(CLOCK_NS / 2) clk = ~clk;

  mbasp_trim_search search (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (start),
    .sync   (sync),
    .target (target),
    .trim   (trim),
    .done   (done),
    .busy   (busy)
  );

  // each output bit counts once, however often it is unknown
  task automatic check(input string when);
    logic [OUTPUTS-1:0] outputs;
    outputs = {trim, done, busy};
    for (int i = 0; i < OUTPUTS; i++) begin
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("output bit %0d of {trim, done, busy} is %b %s", i, outputs[i], when);
      end
    end
  endtask

  initial begin
    // reset between clock edges, so only the asynchronous path can clear the outputs
    #(2.3 * CLOCK_NS) rst_n = 1'b0;
    #1 check("1 ns into reset, before any clock edge");
    repeat (3) begin
      @(posedge clk) #1 check("in reset");
    end

    // release with sync running and the target still unknown
    @(negedge clk) rst_n = 1'b1;
    sync = 1'b0;
    fork
      forever #50 sync = ~sync;
    join_none
    repeat (20) begin
      @(posedge clk) #1 check("after reset");
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
