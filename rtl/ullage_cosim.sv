`timescale 1ns / 1ps

// d_cosim maps its first listed node to the most significant bit of each vector
module ullage_cosim (
  input  wire [3:0]  din,
  output wire [12:0] dout
);

  ullage_logic core (
    .ref_clk (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .early   (din[3]),
    .code    (dout[6:0]),
    .done    (dout[7]),
    .arm     (dout[8]),
    .disarm  (dout[9]),
    .op      (dout[10]),
    .en      (dout[11]),
    .clear   (dout[12])
  );

endmodule
