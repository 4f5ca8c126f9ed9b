// Directed bench of RECAL and READY changing while the host is pulsing.
// Each broken expectation prints a FAIL line; the last line is the count of them.
`timescale 1ns/1ps
module mode_change_tb;

  localparam int SEARCH_CLOCKS = 5 * 49;
  localparam int FOUND_TRIM    = 13;

  logic       clk = 0, rst_n = 0, recal = 0, bypass = 1, en = 0, sign = 0;
  logic [4:0] trim_in = 5'd7;
  logic [5:0] mag = 0;
  logic       prog = 0, csn = 1, sck = 0, sdi = 0, err;
  logic       cmp;
  logic       ready, round_on, sel_e, sel_r, sel_i, sel_d, int_rst, cmp_clk;
  logic [4:0] trim;
  logic [5:0] dac_p, dac_n;
  int         errors = 0;

  stimcal_ctrl dut (.*);

  always #500 clk = !clk;

  // The search lands on FOUND_TRIM: INT ends above VMID whenever the trial code is larger
  assign cmp = (trim > FOUND_TRIM);

  // The cases take about 710 clocks; a bench still running after 1000 prints a line that is
  // neither a FAIL nor the count, which the runner refuses.
  initial begin
    repeat (1000) @(posedge clk);
    $display("bench still running after 1000 clocks");
    $finish;
  end

  task automatic fail(string what);
    $display("FAIL: %s at %0t", what, $time);
    errors++;
  endtask

  task automatic expect_bits(string what, logic got, logic want);
    if (got !== want) fail($sformatf("%s is %b, expected %b", what, got, want));
  endtask

  task automatic expect_number(string what, int got, int want);
    if (got != want) fail($sformatf("%s is %0d, expected %0d", what, got, want));
  endtask

  // code on the bank that SIGN selects, and nothing on the other
  task automatic expect_code(string what, int want);
    if ((sign ? dac_n : dac_p) !== want || (sign ? dac_p : dac_n) !== 0)
      fail($sformatf("code %0d/%0d %s, expected %0d", dac_p, dac_n, what, want));
  endtask

  // MONITORS
  // The search is the only time the rounding leg is off.
  int   clocks = 0, ready_rises = 0, ready_rise_at = -1, search_start_at = -1, strobes = 0;
  logic recal_sampled, ready_before = 0, round_before = 1;
  logic [4:0] trim_at_start;
  logic int_rst_at_start;

  always @(posedge clk) begin
    clocks++;
    recal_sampled = recal;
    #1;
    if (sel_e && sel_d) fail("S_E and S_D closed together");
    if (!round_on && (sel_e || !sel_d)) fail("S_E closed or S_D open during the search");
    if (recal_sampled && ready) fail("READY high with RECAL high");
    if (recal_sampled && !round_on) fail("search running with RECAL high");
    if (ready && !ready_before) begin
      ready_rises++;
      ready_rise_at = clocks;
    end
    if (!round_on && round_before) begin
      search_start_at  = clocks;
      trim_at_start    = trim;
      int_rst_at_start = int_rst;
    end
    ready_before = ready;
    round_before = round_on;
  end

  always @(posedge cmp_clk) strobes++;

  // STIMULUS
  // RECAL high from now for a number of falling edges
  task automatic raise_recal(int length);
    recal = 1;
    fork
      begin
        repeat (length) @(negedge clk);
        recal = 0;
      end
    join_none
  endtask

  // A full-scale phase armed by an EN rise while READY is high
  task automatic start_phase(logic anodic);
    expect_bits("READY before the pulse", ready, 1);
    en   = 1;
    sign = anodic;
    @(negedge clk) mag = 63;
    repeat (5) @(negedge clk);
    expect_bits("S_E during the phase", sel_e, 1);
    expect_bits("S_D during the phase", sel_d, 0);
    expect_code("during the phase", 63);
  endtask

  // The end of a pulse seen at the last rising edge: code 0 at once, S_E closed for the
  // 4-clock tail with nothing else started, S_E opens, then S_D closes a clock later.
  task automatic expect_tail(string cause, logic ready_after);
    @(negedge clk);
    expect_code({"one clock after ", cause}, 0);
    for (int k = 1; k <= 4; k++) begin
      expect_bits($sformatf("S_E %0d clocks into the tail after %s", k, cause), sel_e, 1);
      expect_bits($sformatf("S_D %0d clocks into the tail after %s", k, cause), sel_d, 0);
      expect_bits($sformatf("rounding leg %0d clocks into the tail after %s", k, cause), round_on, 1);
      expect_bits($sformatf("READY %0d clocks into the tail after %s", k, cause), ready, ready_after);
      @(negedge clk);
    end
    expect_bits({"S_E after the tail after ", cause}, sel_e, 0);
    expect_bits({"S_D as S_E opens after ", cause}, sel_d, 0);
    expect_bits({"rounding leg as S_E opens after ", cause}, round_on, 1);
    @(negedge clk);
    expect_bits({"S_D a clock after S_E opened after ", cause}, sel_d, 1);
    expect_bits({"S_E a clock after it opened after ", cause}, sel_e, 0);
  endtask

  // Neither S_E nor a code for a number of clocks, with S_D closed
  task automatic expect_no_pulse(string what, int length);
    repeat (length) begin
      @(negedge clk);
      expect_bits({"S_E ", what}, sel_e, 0);
      expect_bits({"S_D ", what}, sel_d, 1);
      expect_code(what, 0);
    end
  endtask

  task automatic wait_ready(string what, int limit);
    for (int k = 0; k < limit && !ready; k++) @(negedge clk);
    if (!ready) fail({"READY never rose ", what});
  endtask

  initial begin
    int released_at, recal_at, rises;

    // POWER-UP IN BYPASS
    repeat (2) @(negedge clk);
    rst_n = 1;
    released_at = clocks;
    repeat (6) @(negedge clk);
    expect_bits("READY in bypass", ready, 1);
    expect_number("edge of READY after release in bypass", ready_rise_at - released_at, 3);

    // CASE 1: RECAL DURING A FULL-SCALE PHASE
    // The host goes on with its pulse through the search, EN high and MAG at 63.
    start_phase(0);
    bypass = 0;
    raise_recal(1);
    recal_at = clocks + 1;
    expect_tail("RECAL", 0);
    @(negedge clk);
    expect_number("first search clock after RECAL in a phase", search_start_at - recal_at, 6);
    expect_number("trial code at the start of the search", trim_at_start, 5'b10000);
    expect_bits("integrator reset at the start of the search", int_rst_at_start, 1);

    // CASE 2: READY RISES WITH EN HIGH AND MAG AT 63
    wait_ready("after RECAL in a phase", SEARCH_CLOCKS + 10);
    expect_number("edge of READY after RECAL in a phase", ready_rise_at - recal_at, 6 + SEARCH_CLOCKS + 1);
    expect_number("trim found", trim, FOUND_TRIM);
    expect_no_pulse("with EN high since before READY", 8);
    @(negedge clk) en = 0;
    expect_no_pulse("after an unarmed EN fell", 3);
    en = 1;
    @(negedge clk);
    expect_bits("S_D once EN rose with READY high", sel_d, 0);
    expect_bits("S_E on the clock EN is seen", sel_e, 0);
    @(negedge clk);
    expect_bits("S_E a clock after EN is seen", sel_e, 1);
    expect_code("a clock after EN is seen", 63);
    repeat (4) @(negedge clk);
    en = 0;
    expect_tail("EN falling", 1);
    mag = 0;

    // CASE 3: RECAL HELD HIGH FOR SEVERAL CLOCKS
    // Held for 3 clocks, less than the tail, in bypass: the tail is not drawn out and the
    // trim is loaded once S_D has closed.
    bypass  = 1;
    trim_in = 5'd21;
    @(negedge clk) start_phase(1);
    raise_recal(3);
    rises    = ready_rises;
    recal_at = clocks + 1;
    expect_tail("RECAL held for 3 clocks", 0);
    expect_no_pulse("with EN high since RECAL", 8);
    expect_number("edge of READY after RECAL held for 3 clocks", ready_rise_at - recal_at, 6);
    expect_number("READY rises after RECAL held for 3 clocks", ready_rises - rises, 1);
    expect_number("trim loaded in bypass", trim, 21);
    en  = 0;
    mag = 0;

    // Held for 8 clocks, longer than the tail
    @(negedge clk) start_phase(0);
    raise_recal(8);
    rises    = ready_rises;
    recal_at = clocks + 1;
    expect_tail("RECAL held for 8 clocks", 0);
    expect_no_pulse("while RECAL is held and after", 10);
    expect_number("edge of READY after RECAL held for 8 clocks", ready_rise_at - recal_at, 8);
    expect_number("READY rises after RECAL held for 8 clocks", ready_rises - rises, 1);
    en  = 0;
    mag = 0;

    // Held for 8 clocks between pulses with BYPASS low: one search from the release
    @(negedge clk) bypass = 0;
    raise_recal(8);
    recal_at = clocks + 1;
    repeat (12) @(negedge clk);
    expect_number("first search clock after RECAL held for 8 clocks", search_start_at - recal_at, 8);

    // CASE 4: RECAL DURING THE SEARCH
    // Taken in the third bit, with trial bits set; EN toggles meanwhile.
    repeat (100) @(negedge clk);
    en = 1;
    mag = 63;
    repeat (10) @(negedge clk);
    en = 0;
    repeat (5) @(negedge clk);
    if (trim[2:0] == 0 || trim == 5'b10000) fail($sformatf("trim %b holds no trial bit below the first", trim));
    raise_recal(1);
    recal_at = clocks + 1;
    strobes  = 0;
    @(negedge clk) en = 1;
    @(negedge clk);
    expect_number("first search clock after RECAL in the search", search_start_at - recal_at, 1);
    expect_number("trial code at the restart", trim_at_start, 5'b10000);
    expect_bits("integrator reset at the restart", int_rst_at_start, 1);
    wait_ready("after RECAL in the search", SEARCH_CLOCKS + 10);
    expect_number("edge of READY after RECAL in the search", ready_rise_at - recal_at, 1 + SEARCH_CLOCKS + 1);
    expect_number("comparator strobes after RECAL in the search", strobes, 5);
    expect_number("trim found after the restart", trim, FOUND_TRIM);
    expect_no_pulse("with EN high since the search", 4);

    $display("sequence_errors = %0d", errors);
    $finish;
  end

endmodule
