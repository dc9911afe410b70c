`timescale 1ns / 1ps
// Vector wrapper of sar_logic for d_cosim, because vlnggen does not keep port order.
module sar_logic_cosim (
  input  logic [4:0]  pins_in,   // {en, band, cmp, pgood, clk}
  output logic [19:0] pins_out   // {code, code_hb, sel_hi, track_lo, track_hi, strobe, pd, pd_hb, off_lb, off_hb, done}
);

  sar_logic logic_core (
    .clk      (pins_in[0]),
    .pgood    (pins_in[1]),
    .cmp      (pins_in[2]),
    .band     (pins_in[3]),
    .en       (pins_in[4]),
    .code     (pins_out[19:15]),
    .code_hb  (pins_out[14:9]),
    .sel_hi   (pins_out[8]),
    .track_lo (pins_out[7]),
    .track_hi (pins_out[6]),
    .strobe   (pins_out[5]),
    .pd       (pins_out[4]),
    .pd_hb    (pins_out[3]),
    .off_lb   (pins_out[2]),
    .off_hb   (pins_out[1]),
    .done     (pins_out[0])
  );

endmodule
