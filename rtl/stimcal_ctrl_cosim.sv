// Flat-vector wrapper of stimcal_ctrl for ngspice's d_cosim.
`timescale 1ns/1ps
module stimcal_ctrl_cosim (
  input  logic [17:0] din,
  output logic [24:0] dout
);

  // din, MSB first: clk rst_n recal bypass trim_in[4:0] en sign mag[5:0] cmp
  // dout, MSB first: ready trim[4:0] round_on dac_p[5:0] dac_n[5:0] sel_e sel_r sel_i sel_d int_rst cmp_clk
  stimcal_ctrl ctrl (
    .clk     (din[17]),
    .rst_n   (din[16]),
    .recal   (din[15]),
    .bypass  (din[14]),
    .trim_in (din[13:9]),
    .en      (din[8]),
    .sign    (din[7]),
    .mag     (din[6:1]),
    .cmp     (din[0]),
    .ready   (dout[24]),
    .trim    (dout[23:19]),
    .round_on(dout[18]),
    .dac_p   (dout[17:12]),
    .dac_n   (dout[11:6]),
    .sel_e   (dout[5]),
    .sel_r   (dout[4]),
    .sel_i   (dout[3]),
    .sel_d   (dout[2]),
    .int_rst (dout[1]),
    .cmp_clk (dout[0])
  );

endmodule
