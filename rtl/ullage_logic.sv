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
  // move half a period away from the rising edges that they gate.

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] start_sync;
  state_t     state;
  logic [3:0] count;
  logic       decide;
  logic       finished;

  // reset synchroniser
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // start synchroniser
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n)
      start_sync <= 2'b00;
    else
      start_sync <= {start_sync[0], start};

  // successive approximation register
  assign decide = state == SEARCH && count == 4'd2;

  ullage_sar sar (
    .ref_clk  (ref_clk),
    .reset_n  (reset_n),
    .decide   (decide),
    .early    (early),
    .code     (code),
    .fine     (fine),
    .finished (finished)
  );

  // sequencer
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state  <= IDLE;
      count  <= 4'd0;
      done   <= 1'b0;
      arm    <= 1'b0;
      disarm <= 1'b1;
      op     <= 1'b0;
      en     <= 1'b0;
      clear  <= 1'b1;
    end else begin
      case (state)
        IDLE:
          if (start_sync[1]) begin
            state <= SETTLE;
            count <= 4'd0;
          end

        SETTLE: begin
          count <= count + 4'd1;
          if (count == 4'd7) begin
            state  <= SEARCH;
            count  <= 4'd0;
            arm    <= 1'b1;
            disarm <= 1'b0;
            clear  <= 1'b0;
          end
        end

        // one slot of four periods a decision: the launch pulse spans the first period and tap 32
        // is sampled at the second rising edge. The code moves one and a half periods after the
        // sample, since the sense amplifier can take more than half a period to decide at the
        // slow corners, and the bias then settles for one and a half periods before the next
        // launch.
        SEARCH: begin
          count <= count == 4'd3 ? 4'd0 : count + 4'd1;
          case (count)
            4'd0: begin
              arm    <= 1'b0;
              disarm <= 1'b1;
              en     <= 1'b1;
            end
            4'd1:
              en <= 1'b0;
            4'd2:
              clear <= 1'b1;
            4'd3:
              if (finished) begin
                state <= RECOVER;
                done  <= 1'b1;
              end else begin
                clear  <= 1'b0;
                disarm <= 1'b0;
                arm    <= 1'b1;
              end
            default: ;
          endcase
        end

        // done stops the DAC's off branches, whose switches kick the shared bias lines; the line
        // stays cleared for 16 periods while the bias recovers, then carries the reference
        RECOVER: begin
          count <= count + 4'd1;
          if (count == 4'd15) begin
            state  <= OPERATE;
            clear  <= 1'b0;
            disarm <= 1'b0;
            arm    <= 1'b1;
            op     <= 1'b1;
          end
        end

        OPERATE: ;
      endcase
    end

endmodule
