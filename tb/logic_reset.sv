// Reset test of the control logic in the channel model: no output bit unknown once reset is asserted.
// Each unknown bit prints a FAIL line at each clock; the last line is the count of them.
`timescale 1ns/1ps
module logic_reset;

  localparam int UNKNOWN_NS     = 4000;      // every input unknown, reset and clock too
  localparam int HELD_CLOCKS    = 4;         // reset asserted, the other inputs still unknown
  localparam int DEFINED_CLOCKS = 2;         // reset asserted, every input defined
  localparam int RUN_CLOCKS     = 320;       // after the release: search, READY and a pulse
  localparam int PROGRAM_CLOCKS = 100;       // periods of a short program after its words
  localparam int BENCH_CLOCKS   = 1200;

  logic       clk;
  logic       rst_n, recal, bypass, en, sign, prog, csn, sck, sdi;
  logic [4:0] trim_in;
  logic [5:0] mag;
  logic       ready, err;
  logic [4:0] trim;
  int         unknown = 0;
  bit         counting = 0;

  stimcal_model dut (.*);

  // The clock stays unknown until reset is asserted. Icarus reads a reset at X as released, so
  // a running clock would load the flops before reset and hide the power-up state.
  initial begin
    #(UNKNOWN_NS);
    clk = 0;
    forever #500 clk = !clk;
  end

  initial begin
    wait (clk === 0);
    repeat (BENCH_CLOCKS) @(posedge clk);
    $display("bench still running after %0d clocks", BENCH_CLOCKS);
    $finish;
  end

  task automatic count_unknown(string name, logic [5:0] value, int width);
    for (int k = 0; k < width; k++)
      if ($isunknown(value[k])) begin
        $display("FAIL: %s[%0d] unknown at %0d ns", name, k, $time);
        unknown++;
      end
  endtask

  // OUTPUTS
  // Sampled once a clock, a quarter period after the rising edge and before the strobe's falling edge
  always @(posedge clk) begin
    #250;
    if (counting) begin
      count_unknown("ctrl.ready", dut.ctrl.ready, 1);
      count_unknown("ctrl.trim", dut.ctrl.trim, 5);
      count_unknown("ctrl.round_on", dut.ctrl.round_on, 1);
      count_unknown("ctrl.dac_p", dut.ctrl.dac_p, 6);
      count_unknown("ctrl.dac_n", dut.ctrl.dac_n, 6);
      count_unknown("ctrl.sel_e", dut.ctrl.sel_e, 1);
      count_unknown("ctrl.sel_r", dut.ctrl.sel_r, 1);
      count_unknown("ctrl.sel_i", dut.ctrl.sel_i, 1);
      count_unknown("ctrl.sel_d", dut.ctrl.sel_d, 1);
      count_unknown("ctrl.int_rst", dut.ctrl.int_rst, 1);
      count_unknown("ctrl.cmp_clk", dut.ctrl.cmp_clk, 1);
      count_unknown("ctrl.err", dut.ctrl.err, 1);
      count_unknown("ready", ready, 1);
      count_unknown("err", err, 1);
      count_unknown("trim", trim, 5);
    end
  end

  // One word on the serial port, SDI changing as SCK falls, SCK 2 clocks high and 2 low
  task automatic write_word(logic [4:0] address, logic [15:0] data);
    logic [23:0] bits;
    bits = {address, 3'b000, data};
    csn  = 0;
    repeat (2) @(negedge clk);
    for (int k = 23; k >= 0; k--) begin
      sdi = bits[k];
      repeat (2) @(negedge clk);
      sck = 1;
      repeat (2) @(negedge clk);
      sck = 0;
    end
    sdi = 0;
    @(negedge clk);
    csn = 1;
    repeat (2) @(negedge clk);
  endtask

  // STIMULUS
  // Inputs change on falling edges.
  initial begin
    #(UNKNOWN_NS);
    rst_n    = 0;
    counting = 1;
    repeat (HELD_CLOCKS) @(negedge clk);

    recal   = 0;
    bypass  = 0;
    trim_in = 0;
    en      = 0;
    sign    = 0;
    mag     = 0;
    prog    = 0;
    csn     = 1;
    sck     = 0;
    sdi     = 0;
    repeat (DEFINED_CLOCKS) @(negedge clk);

    rst_n = 1;
    wait (ready);
    @(negedge clk);
    en = 1;
    @(negedge clk);
    mag = 63;
    repeat (20) @(negedge clk);
    sign = 1;
    repeat (20) @(negedge clk);
    mag = 0;
    repeat (8) @(negedge clk);
    en = 0;
    repeat (RUN_CLOCKS - 260) @(negedge clk);

    // a ramp to 5 at PHASE 3, GAP 2 and the shortest PERIOD
    write_word(5'd0, 16'd5);
    write_word(5'd1, 16'd3);
    write_word(5'd2, 16'd2);
    write_word(5'd3, 16'd20);
    write_word(5'd5, 16'd1);
    write_word(5'd8, 16'd0);
    prog = 1;
    @(negedge clk);
    en = 1;
    repeat (PROGRAM_CLOCKS) @(negedge clk);
    en = 0;
    repeat (30) @(negedge clk);

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
