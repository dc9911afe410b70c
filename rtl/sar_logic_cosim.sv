`timescale 1ns / 1ps
// Vector wrapper of sar_logic for d_cosim, because vlnggen does not keep port order.
module sar_logic_cosim (
  input  logic [2:0]  pins_in,   // {cmp, pgood, clk}
  output logic [10:0] pins_out   // {code[4:0], sel_hi, track_lo, track_hi, strobe, pd, done}
);

  sar_logic logic_core (
    .clk      (pins_in[0]),
    .pgood    (pins_in[1]),
    .cmp      (pins_in[2]),
    .code     (pins_out[10:6]),
    .sel_hi   (pins_out[5]),
    .track_lo (pins_out[4]),
    .track_hi (pins_out[3]),
    .strobe   (pins_out[2]),
    .pd       (pins_out[1]),
    .done     (pins_out[0])
  );

endmodule
