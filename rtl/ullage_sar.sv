module ullage_sar (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       decide,
  input  logic       early,
  output logic [6:0] code,
  output logic       fine,
  output logic       finished
);

  // seven code bits, then the half-LSB branch as an eighth trial bit
  logic [7:0] trial;

  // a high early clears the trial bit, then the next bit is tried
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      code  <= 7'd64;
      fine  <= 1'b0;
      trial <= 8'h80;
    end else if (decide) begin
      {code, fine} <= (early ? {code, fine} & ~trial : {code, fine}) | (trial >> 1);
      trial        <= trial >> 1;
    end

  assign finished = trial == 8'd0;

endmodule
