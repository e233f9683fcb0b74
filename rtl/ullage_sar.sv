module ullage_sar (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       decide,
  input  logic       early,
  output logic [6:0] code,
  output logic       finished
);

  logic [6:0] trial;

  // a high early clears the trial bit, then the next bit is tried
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      code  <= 7'd64;
      trial <= 7'd64;
    end else if (decide) begin
      code  <= (early ? code & ~trial : code) | (trial >> 1);
      trial <= trial >> 1;
    end

  assign finished = trial == 7'd0;

endmodule
