// Directed bench of the switch sequence when EN falls with the code still set.
// Each broken expectation prints a FAIL line; the last line is the count of them.
`timescale 1ns/1ps
module en_fall_tb;

  logic       clk = 0, rst_n = 0, recal = 0, bypass = 1, en = 0, sign = 0, cmp = 0;
  logic [4:0] trim_in = 5'd7;
  logic [5:0] mag = 0;
  logic       prog = 0, csn = 1, sck = 0, sdi = 0, err;
  logic       ready, round_on, sel_e, sel_r, sel_i, sel_d, int_rst, cmp_clk;
  logic [4:0] trim;
  logic [5:0] dac_p, dac_n;
  int         errors = 0;

  stimcal_ctrl dut (.*);

  always #500 clk = !clk;

  // The sequence takes about 45 clocks; a bench still running after 200 prints a line that is
  // neither a FAIL nor the count, which the runner refuses.
  initial begin
    repeat (200) @(posedge clk);
    $display("bench still running after 200 clocks");
    $finish;
  end

  // S_E and S_D must never be closed together
  always @(posedge clk) #1
    if (sel_e && sel_d) begin
      $display("FAIL: S_E and S_D closed together at %0t", $time);
      errors++;
    end

  task automatic expect_bits(string what, logic got, logic want);
    if (got !== want) begin
      $display("FAIL: %s is %b, expected %b at %0t", what, got, want, $time);
      errors++;
    end
  endtask

  // A full-scale phase, then EN drops; MAG falls with it when drop_mag is set
  task automatic phase_then_en_low(logic drop_mag);
    @(negedge clk) en = 1;
    @(negedge clk) mag = 63;
    repeat (5) @(negedge clk);
    expect_bits("S_E during the phase", sel_e, 1);
    expect_bits("S_D during the phase", sel_d, 0);
    if (dac_p !== 6'd63) begin
      $display("FAIL: code %0d during the phase", dac_p);
      errors++;
    end
    en = 0;
    if (drop_mag) mag = 0;
    @(negedge clk);
    if (dac_p !== 0 || dac_n !== 0) begin
      $display("FAIL: code %0d/%0d one clock after EN fell", dac_p, dac_n);
      errors++;
    end
    for (int k = 1; k <= 4; k++) begin
      expect_bits($sformatf("S_E %0d clocks into the tail", k), sel_e, 1);
      expect_bits($sformatf("S_D %0d clocks into the tail", k), sel_d, 0);
      @(negedge clk);
    end
    expect_bits("S_E after the tail", sel_e, 0);
    expect_bits("S_D as S_E opens", sel_d, 0);
    @(negedge clk);
    expect_bits("S_D a clock after S_E opened", sel_d, 1);
    expect_bits("S_R after the tail", sel_r, 1);
    mag = 0;
    repeat (3) @(negedge clk);
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1;
    repeat (6) @(negedge clk);
    expect_bits("READY in bypass", ready, 1);
    phase_then_en_low(0);
    phase_then_en_low(1);
    $display("sequence_errors = %0d", errors);
    $finish;
  end

endmodule
