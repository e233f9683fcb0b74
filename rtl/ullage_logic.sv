module ullage_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       early,
  output logic [6:0] code,
  output logic       fine,
  output logic       done,
  output logic       arm,
  output logic       disarm,
  output logic       op,
  output logic       en,
  output logic       clear
);

  typedef enum logic [2:0] {IDLE, SETTLE, SEARCH, RECOVER, OPERATE} state_t;

  // Every flop is clocked on the falling reference edge, so that the outputs
  // move half a period away from the rising edges that they gate. The kit's
  // clock gate stops that clock in OPERATE, after which nothing in the logic
  // changes until the next reset. The five outputs that gate reference edges
  // (arm, disarm, op, en, clear) keep the ungated clock, since the gate and
  // its tree left them late at the slow corner.

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] start_sync;
  state_t     state, state_next;
  logic [3:0] count, count_next;
  logic [5:0] controls, controls_next;
  logic [4:0] gates;
  logic       decide;
  logic       finished;
  logic       clock_enable;
  logic       reference_b;
  logic       clock;

  // clock gate on the inverted reference, its latch open while ref_clk is high
  assign clock_enable = state != OPERATE;
  assign reference_b = ~ref_clk;

  sg13g2_lgcp_1 clock_gate (
    .GCLK (clock),
    .CLK  (reference_b),
    .GATE (clock_enable)
  );

  // reset synchroniser
  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // start synchroniser
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      start_sync <= 2'b00;
    else
      start_sync <= {start_sync[0], start};

  // successive approximation register
  assign decide = state == SEARCH && count == 4'd2;

  ullage_sar sar (
    .clock       (clock),
    .reset_n     (reset_n),
    .decide      (decide),
    .early       (early),
    .code        (code),
    .fine        (fine),
    .finished    (finished)
  );

  // sequencer
  assign controls = {done, gates};
  assign {arm, disarm, op, en, clear} = gates;

  always_comb begin
    state_next    = state;
    count_next    = count;
    controls_next = controls;
    case (state)
      IDLE:
        if (start_sync[1]) begin
          state_next = SETTLE;
          count_next = 4'd0;
        end

      SETTLE: begin
        count_next = count + 4'd1;
        if (count == 4'd7) begin
          state_next = SEARCH;
          count_next = 4'd0;
          controls_next = {done, 1'b1, 1'b0, op, en, 1'b0};
        end
      end

      // one slot of four periods a decision: the launch pulse spans the first period and tap 32
      // is sampled at the second rising edge. The code moves one and a half periods after the
      // sample, since the sense amplifier can take more than half a period to decide at the
      // slow corners, and the bias then settles for one and a half periods before the next
      // launch.
      SEARCH: begin
        count_next = count == 4'd3 ? 4'd0 : count + 4'd1;
        case (count)
          4'd0:
            controls_next = {done, 1'b0, 1'b1, op, 1'b1, clear};
          4'd1:
            controls_next = {done, arm, disarm, op, 1'b0, clear};
          4'd2:
            controls_next = {done, arm, disarm, op, en, 1'b1};
          4'd3:
            if (finished) begin
              state_next = RECOVER;
              controls_next = {1'b1, arm, disarm, op, en, clear};
            end else
              controls_next = {done, 1'b1, 1'b0, op, en, 1'b0};
          default: ;
        endcase
      end

      // done cuts the DAC's off branches, whose switches kick its shared lines: the line stays
      // cleared for 12 periods while they recover, then carries the reference. Its start of
      // switching kicks the stage bias lines in turn, so the gate is in use from the fifth rising
      // edge after op, the 17th after done
      RECOVER: begin
        count_next = count + 4'd1;
        if (count == 4'd11) begin
          state_next = OPERATE;
          controls_next = {done, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0};
        end
      end

      default: ;
    endcase
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      count <= 4'd0;
    else
      count <= count_next;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      state <= IDLE;
    else
      state <= state_next;

  // done, arm, op and en low, disarm and clear high in reset
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      done <= 1'b0;
    else
      done <= controls_next[5];

  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n)
      gates <= 5'b01001;
    else
      gates <= controls_next[4:0];

endmodule
