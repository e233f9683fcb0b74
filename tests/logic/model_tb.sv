`timescale 1ns / 1fs

module model_launch_tb;

  localparam real PERIOD = 3.2;
  localparam logic [32:0] REST = 33'h0aaaaaaaa;
  localparam int SLOT_LIMIT = 20;

  logic        ref_clk = 1'b0;
  logic [6:0]  code = 7'd0;
  logic        fine = 1'b0;
  logic        done = 1'b0;
  logic        arm = 1'b0;
  logic        disarm = 1'b1;
  logic        op = 1'b0;
  logic        en = 1'b0;
  logic        clear = 1'b1;
  logic        early;
  logic [32:0] tap;
  real         current;
  real         lead;
  real         step;

  ullage_model model (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // first edge of every tap after the launch
  realtime     launched;
  realtime     arrival [33];
  logic [32:0] seen = '1;

  for (genvar k = 0; k <= 32; k++) begin : watch
    always @(tap[k])
      if (!seen[k]) begin
        arrival[k] = $realtime - launched;
        seen[k] = 1'b1;
      end
  end

  // a nan or an infinity fails the second test
  function automatic bit usable(input real value);
    return value > 0.0 && value - value == 0.0;
  endfunction

  // one launch as the logic makes it: armed on a falling edge, reset one period after the launch
  task automatic launch(input int value);
    @(negedge ref_clk);
    {code, fine} = value[7:0];
    repeat (2) @(negedge ref_clk);
    if (!(usable(lead) && usable(step)))
      $fatal(1, "setting %0d: lead %g ns and step %g ns must be positive and finite", value, lead, step);
    arm = 1'b1;
    disarm = 1'b0;
    @(posedge ref_clk);
    launched = $realtime;
    seen = '0;
    @(negedge ref_clk);
    arm = 1'b0;
    disarm = 1'b1;

    fork
      wait (&seen && tap === REST);
      #(SLOT_LIMIT * PERIOD);
    join_any
    disable fork;
    if (!(&seen) || tap !== REST)
      $fatal(1, "setting %0d: the line did not launch and clear within %0d periods", value, SLOT_LIMIT);

    $write("launch code %0d fine %0d done %0d current_ua %.6f lead_ns %.6f step_ns %.6f taps_ns",
           code, fine, done, current, lead, step);
    for (int k = 0; k <= 32; k++)
      $write(" %.6f", arrival[k]);
    $write("\n");
  endtask

  // settings in half-LSB steps, 2 x code + fine, from first to last
  int first = 0;
  int last;
  int quarter = 0;

  initial begin
    if ($value$plusargs("first=%d", first)) ;
    last = first;
    if ($value$plusargs("last=%d", last)) ;
    if ($value$plusargs("done=%d", quarter)) ;
    done = quarter != 0;
    if (first < 0 || last > 255 || last < first)
      $fatal(1, "settings %0d to %0d outside 0 to 255", first, last);

    clear = 1'b0;
    for (int setting = first; setting <= last; setting++)
      launch(setting);
    $display("launches = %0d", last - first + 1);
    $finish;
  end

endmodule

module model_calibration_tb;

  localparam real PERIOD = 3.2;
  localparam int CYCLE_LIMIT = 100;
  localparam int USE_EDGES = 17;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        early;
  logic [6:0]  code;
  logic        fine, done, arm, disarm, op, en, clear;
  logic [32:0] tap;
  real         current;
  real         lead;
  real         step;
  realtime     started;

  ullage_logic control (.*);
  ullage_model model (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  initial begin
    #(2.3 * PERIOD) rst_n = 1'b1;
    #(3.7 * PERIOD) start = 1'b1;
    started = $realtime;

    // the gate is in use from the 17th rising edge after done, the fifth after op, once the bias
    // lines have recovered
    fork
      @(posedge done);
      #(CYCLE_LIMIT * PERIOD);
    join_any
    disable fork;
    if (done !== 1'b1)
      $fatal(1, "no done within %0d cycles", CYCLE_LIMIT);
    repeat (USE_EDGES) @(posedge ref_clk);
    if (op !== 1'b1)
      $fatal(1, "no op by the %0dth rising edge after done", USE_EDGES);

    $display("cycles = %.3f", ($realtime - started) / PERIOD);
    $display("searched_code = %0d", code);
    $display("searched_fine = %0d", fine);
    $display("current_ua = %.6f", current);
    $display("lead_ns = %.6f", lead);
    $display("span_ns = %.6f", 32 * step);
    $finish;
  end

endmodule
