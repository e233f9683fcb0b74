`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 3.2;
  localparam int  CYCLE_LIMIT = 100;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       early;
  logic [6:0] code;
  logic       fine, done, arm, disarm, op, en, clear;
  logic [7:0] target;
  int         errors = 0;
  int         unknown = 0;
  bit         checking = 1'b0;

  wire [13:0] outputs = {clear, en, op, disarm, arm, done, fine, code};

  ullage_logic dut (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // detector stand-in: the line is shorter than a period above the target, in half-LSB steps
  assign early = {code, fine} > target;

  task automatic fail(input string message);
    errors++;
    $display("FAIL at %0.2f ns: %s (outputs %b)", $realtime, message, outputs);
  endtask

  task automatic check_reset_values(input string when);
    if (outputs !== {1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 7'd64})
      fail({"reset values ", when});
    if (disarm !== 1'b1)
      fail({"disarm not high ", when});
    if (clear !== 1'b1)
      fail({"clear not high ", when});
  endtask

  // no unknown output from the first reset on
  always @(ref_clk or outputs)
    if (checking && $isunknown(outputs)) begin
      unknown++;
      fail("unknown output");
    end

  // outputs move only on the falling edge, or asynchronously in reset
  always @(outputs)
    if (checking && rst_n && ref_clk !== 1'b0)
      fail("output changed while ref_clk is high");

  task automatic calibrate(input logic [7:0] goal);
    realtime started;
    real     cycles;
    realtime done_at;

    target = goal;
    #(2.3 * PERIOD) rst_n = 1'b1;

    repeat (6) begin
      @(ref_clk);
      check_reset_values("after release, before start");
    end

    #(0.7 * PERIOD) start = 1'b1;
    started = $realtime;
    repeat (7) begin
      @(ref_clk);
      if (disarm !== 1'b1 || clear !== 1'b1 || arm !== 1'b0)
        fail("launch latch or detector released during settling");
    end

    fork
      @(posedge done);
      #(CYCLE_LIMIT * PERIOD);
    join_any
    disable fork;
    cycles = ($realtime - started) / PERIOD;
    done_at = $realtime;

    if (done !== 1'b1)
      fail($sformatf("no done within %0d cycles", CYCLE_LIMIT));
    if ({code, fine} !== goal)
      fail($sformatf("code %0d fine %0d, expected %0d half steps", code, fine, goal));
    $display("target %0d half steps: code %0d fine %0d, done %0.2f cycles after start", goal, code, fine, cycles);

    repeat (22) begin
      @(ref_clk);
      if (op !== 1'b0 || arm !== 1'b0 || disarm !== 1'b1)
        fail("line in use while the bias recovers");
    end
    fork
      @(posedge op);
      #(4 * PERIOD);
    join_any
    disable fork;
    if ($realtime - done_at < 11.9 * PERIOD || $realtime - done_at > 12.1 * PERIOD)
      fail($sformatf("op %0.2f periods after done, expected 12", ($realtime - done_at) / PERIOD));
    if ($realtime - started > CYCLE_LIMIT * PERIOD)
      fail($sformatf("op %0.2f cycles after start, over %0d", ($realtime - started) / PERIOD, CYCLE_LIMIT));

    // nothing moves in operation
    #0.01;
    repeat (40) begin
      if ({op, arm, disarm, en, clear, done} !== 6'b110001)
        fail("operation outputs");
      if ({code, fine} !== goal)
        fail("code moved after done");
      @(ref_clk);
    end

    // asynchronous reset half-way through a phase
    #(0.3 * PERIOD) rst_n = 1'b0;
    start = 1'b0;
    #0.01;
    check_reset_values("right after assertion");
    repeat (6) begin
      @(ref_clk);
      check_reset_values("in reset");
    end
  endtask

  initial begin
    // the power-up state is unknown until the first reset
    target = 8'd0;
    #0.5 rst_n = 1'b0;
    checking = 1'b1;
    #0.01;
    check_reset_values("right after power-up");
    repeat (8) begin
      @(ref_clk);
      check_reset_values("in reset");
    end

    calibrate(8'd180);
    calibrate(8'd27);
    calibrate(8'd0);
    calibrate(8'd255);
    calibrate(8'd128);

    // reset during the search, then a full calibration
    target = 8'd81;
    #(1.1 * PERIOD) rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    start = 1'b1;
    repeat (20) @(negedge ref_clk);
    #(0.4 * PERIOD) rst_n = 1'b0;
    start = 1'b0;
    #0.01;
    check_reset_values("after reset in the search");
    calibrate(8'd81);

    $display("unknown_outputs = %0d", unknown);
    $display("reset_failures = %0d", errors);
    if (errors != 0)
      $fatal(1, "reset test failed with %0d errors", errors);
    $display("reset test passed");
    $finish;
  end

endmodule
