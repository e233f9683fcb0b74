`timescale 1ns / 1fs

module ullage_model #(
  parameter real A = 0.0338,
  parameter real B = 1.736,
  parameter real C = 0.4249,
  parameter real D = 2.709,
  parameter real OFFSET = 0.0,
  parameter real IREF_SCALE = 1.0
) (
  input  logic        ref_clk,
  input  logic [6:0]  code,
  input  logic        fine,
  input  logic        done,
  input  logic        arm,
  input  logic        disarm,
  input  logic        op,
  input  logic        en,
  input  logic        clear,
  output logic        early,
  output logic [32:0] tap,
  output real         current,
  output real         lead,
  output real         step
);

  // Times are in ns and currents in uA. a and c are the fixed parts of a stage and of the lead-in,
  // b and d their starved parts (ns x uA). The defaults are the fit at tt.
  localparam real UNIT = 0.89;

  real a = A;
  real b = B;
  real c = C;
  real d = D;
  real offset = OFFSET;
  real iref_scale = IREF_SCALE;

  // a corner's fit may be given at run time instead
  initial begin
    if ($value$plusargs("a=%g", a)) ;
    if ($value$plusargs("b=%g", b)) ;
    if ($value$plusargs("c=%g", c)) ;
    if ($value$plusargs("d=%g", d)) ;
    if ($value$plusargs("offset=%g", offset)) ;
    if ($value$plusargs("iref_scale=%g", iref_scale)) ;
  end

  // starve dac: base branch 33 units, 2 units an lsb, half-lsb branch on fine, three eighths of an lsb on done
  assign current = UNIT * iref_scale * (33.0 + 2.0 * code + fine + 0.75 * done);

  // stage and lead-in laws
  assign step = a + b / current;
  assign lead = c + d / current;

  // launch latch: set by arm on the high reference, reset by disarm on the high reference or by
  // op on the low one, so with op it passes the reference into the line
  logic q = 1'b0;

  always @(ref_clk or arm or disarm or op)
    if (ref_clk && arm)
      q = 1'b1;
    else if (ref_clk && disarm || !ref_clk && op)
      q = 1'b0;

  // tap k follows the latch one lead-in and k stages later, odd taps inverted
  // Transport delays keep every edge in flight, because a launched pulse is shorter than the line.
  logic [32:0] line = 33'h0aaaaaaaa;

  for (genvar k = 0; k <= 32; k++) begin : stage
    always @(q)
      line[k] <= #(lead + k * step) q ^ (k % 2 == 1);
  end

  assign tap = line;

  // phase detector: tap 32 against the replica clock, the gated reference one lead-in later, which
  // rises one period after tap 0
  // The offset is added to the replica clock's delay, so tap 32 counts as early when it arrives
  // before the replica edge plus the offset. The offset may be negative, down to minus the lead-in.
  logic replica = 1'b0;

  always @(ref_clk or en)
    replica <= #(lead + offset) ref_clk && en;

  // output latch
  always @(posedge replica or posedge clear)
    if (clear)
      early <= 1'b0;
    else
      early <= line[32];

  initial early = 1'b0;

endmodule
