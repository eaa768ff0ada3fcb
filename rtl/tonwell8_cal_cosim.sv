// tonwell8_cal for d_cosim

// The ports are one vector each way because vlnggen orders separate ports
// by its own rule, not by declaration.
module tonwell8_cal_cosim (
  input  logic [18:0] din,
  output logic [10:0] dout
);

  tonwell8_cal calibration (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .recal      (din[2]),
    .q          (din[18:3]),
    .cal_sel    (dout[0]),
    .cal_we     (dout[1]),
    .cal_re     (dout[2]),
    .cal_pat    (dout[3]),
    .code       (dout[7:4]),
    .ready      (dout[8]),
    .fail       (dout[9]),
    .recal_seen (dout[10])
  );

endmodule
