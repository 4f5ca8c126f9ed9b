// Flat-vector wrapper of stimcal_ctrl for ngspice's d_cosim.
`timescale 1ns/1ps
module stimcal_ctrl_cosim (
  input  logic [21:0] din,
  output logic [25:0] dout
);

  // din, MSB first: clk rst_n recal bypass trim_in[4:0] en sign mag[5:0] cmp prog csn sck sdi
  // dout, MSB first: ready trim[4:0] round_on dac_p[5:0] dac_n[5:0] sel_e sel_r sel_i sel_d int_rst cmp_clk err
  stimcal_ctrl ctrl (
    .clk     (din[21]),
    .rst_n   (din[20]),
    .recal   (din[19]),
    .bypass  (din[18]),
    .trim_in (din[17:13]),
    .en      (din[12]),
    .sign    (din[11]),
    .mag     (din[10:5]),
    .cmp     (din[4]),
    .prog    (din[3]),
    .csn     (din[2]),
    .sck     (din[1]),
    .sdi     (din[0]),
    .ready   (dout[25]),
    .trim    (dout[24:20]),
    .round_on(dout[19]),
    .dac_p   (dout[18:13]),
    .dac_n   (dout[12:7]),
    .sel_e   (dout[6]),
    .sel_r   (dout[5]),
    .sel_i   (dout[4]),
    .sel_d   (dout[3]),
    .int_rst (dout[2]),
    .cmp_clk (dout[1]),
    .err     (dout[0])
  );

endmodule
