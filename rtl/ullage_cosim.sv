`timescale 1ns / 1ps

// d_cosim maps its first listed node to the most significant bit of each vector
module ullage_cosim (
  input  wire [3:0]  din,
  output wire [13:0] dout
);

  ullage_logic core (
    .ref_clk (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .early   (din[3]),
    .code    (dout[6:0]),
    .fine    (dout[7]),
    .done    (dout[8]),
    .arm     (dout[9]),
    .disarm  (dout[10]),
    .op      (dout[11]),
    .en      (dout[12]),
    .clear   (dout[13])
  );

endmodule
