// Self-checking bench of the calibration and stimulation logic around the channel model.
// Each broken expectation prints a FAIL line; the last line is the count of them.
`timescale 1ns/1ps
module logic_bench;

  localparam int  STEP_CLOCKS   = 49;
  localparam int  SEARCH_CLOCKS = 5 * STEP_CLOCKS;
  localparam int  READY_CLOCKS  = 249;        // reset release to READY after a search
  localparam int  READY_LIMIT   = 260;
  localparam int  BYPASS_CLOCKS = 3;
  localparam int  RECAL_CLOCKS  = 1 + SEARCH_CLOCKS + 1;
  localparam int  TAIL_CLOCKS   = 4;
  localparam int  PHASE_CLOCKS  = 20;
  localparam int  BENCH_CLOCKS  = 6000;
  localparam real CLOCK         = 1e-6;
  localparam real FULL_SCALE    = 100e-6;

  // A pulse's charge must come within this share of its full-scale charge of the parameters'
  // balance. One trim step is 0.25% and the rounding leg 0.125%.
  localparam real CHARGE_TOLERANCE = 0.0002;

  logic       clk = 0, rst_n = 0, recal = 0, bypass = 0, en = 0, sign = 0;
  logic [4:0] trim_in = 0;
  logic [5:0] mag = 0;
  logic       prog = 0, csn = 1, sck = 0, sdi = 0, err;
  logic       ready;
  logic [4:0] trim;
  int         failures = 0;

  stimcal_model dut (.*);

  always #500 clk = !clk;

  // The cases take about 4000 clocks; a bench still running after BENCH_CLOCKS prints a line
  // that is neither a FAIL nor the count, which the runner refuses.
  initial begin
    repeat (BENCH_CLOCKS) @(posedge clk);
    $display("bench still running after %0d clocks", BENCH_CLOCKS);
    $finish;
  end

  task automatic fail(string what);
    $display("FAIL: %s at %0d ns", what, $time);
    failures++;
  endtask

  task automatic expect_bits(string what, logic got, logic want);
    if (got !== want) fail($sformatf("%s is %b, expected %b", what, got, want));
  endtask

  task automatic expect_number(string what, int got, int want);
    if (got != want) fail($sformatf("%s is %0d, expected %0d", what, got, want));
  endtask

  // code on the bank that SIGN selects, and nothing on the other
  task automatic expect_code(string what, int want, logic anodic);
    if ((anodic ? dut.dac_n : dut.dac_p) !== want || (anodic ? dut.dac_p : dut.dac_n) !== 0)
      fail($sformatf("code %0d/%0d %s, expected %0d", dut.dac_p, dut.dac_n, what, want));
  endtask

  // EXPECTATIONS FROM THE PARAMETERS
  // Full-scale balance I(+63) + I(-63) at a trim code, from the tables' ends and the legs
  function automatic real balance(int trim_code, bit rounding);
    real sum;
    sum = dut.iout_t0[10] + dut.iout_t0[0] + (rounding ? dut.round_leg : 0.0);
    for (int k = 0; k < 5; k++)
      if (trim_code[k]) sum += dut.leg[k];
    return sum;
  endfunction

  // Current into the electrode at a code of the tables, with the rounding leg on. The output
  // conductance sees OUT at 10 kohm times the current from VMID, the capacitor's few mV left out.
  function automatic real phase_current(int index, int code, int trim_code);
    real legs, static_current, conductance;
    legs = dut.round_leg;
    for (int k = 0; k < 5; k++)
      if (trim_code[k]) legs += dut.leg[k];
    static_current = dut.iout_t0[index] + legs / (dut.iout_t31[10] + dut.iout_t31[0] - dut.iout_t0[10] - dut.iout_t0[0])
                                          * (dut.iout_t31[index] - dut.iout_t0[index]);
    conductance = (code > 0 ? dut.gout_p63 : dut.gout_n63) * (code > 0 ? code : -code) / 63.0;
    return static_current * (1 - conductance * 10e3);
  endfunction

  function automatic real full_scale_charge(int trim_code, int phase);
    return (phase_current(0, -63, trim_code) + phase_current(10, 63, trim_code)) * phase * CLOCK;
  endfunction

  // Comparator input less its offset at the end of a bit: eight full-scale pairs of 1 us windows
  function automatic real compare_margin(int trim_code);
    return (8 * balance(trim_code, 0) * CLOCK + 16 * dut.q_int_window) / dut.c_int - dut.cmp_offset;
  endfunction

  // Largest trim code whose source is still weak. Where a trial lies within 1% of a step of the
  // threshold (the design values balance exactly at a code), either decision is accepted.
  int lowest_code, highest_code;

  task automatic expected_codes;
    real tie;
    tie = 0.01 * 8 * dut.leg[0] * CLOCK / dut.c_int;
    lowest_code  = 0;
    highest_code = 0;
    for (int code = 0; code < 32; code++) begin
      if (compare_margin(code) < -tie) lowest_code = code;
      if (compare_margin(code) <= tie) highest_code = code;
    end
  endtask

  task automatic expect_trim_found(string what);
    if (trim < lowest_code || trim > highest_code)
      fail($sformatf("trim %0d %s, the parameters give %0d to %0d", trim, what, lowest_code, highest_code));
  endtask

  // MONITORS
  int   clocks = 0, strobes = 0;

  always @(posedge dut.cmp_strobe) strobes++;

  logic recal_sampled;

  always @(posedge clk) begin
    clocks++;
    recal_sampled = recal;
    #1;
    if (recal_sampled && ready) fail("READY high after RECAL was sampled high");
    if (dut.s_e && dut.s_d) fail("S_E and S_D closed together");
    if (dut.s_i && dut.s_r) fail("S_I and S_R closed together");
    if (dut.s_e + dut.s_r + dut.s_i != 1) fail("OUT not on exactly one of S_E, S_R and S_I");
    if (dut.dac_p != 0 && dut.dac_n != 0) fail("both DAC banks on");
    if (ready && !dut.round_on) fail("rounding leg off with READY high");
    if (dut.s_i && dut.round_on) fail("integrating with the rounding leg on");
    if (!dut.round_on && (dut.s_e || !dut.s_d)) fail("S_E closed or S_D open during the search");
    if (ready && (dut.s_i || !dut.int_reset)) fail("integrator in use with READY high");
    if (ready && (dut.dac_p != 0 || dut.dac_n != 0) && !dut.s_e) fail("code set with S_E open");
  end

  // STIMULUS
  // Inputs change on falling edges, at whole microseconds, away from the model's time steps.
  int released_at;

  task automatic release_reset(logic with_bypass, logic [4:0] code);
    @(negedge clk);
    bypass  = with_bypass;
    trim_in = code;
    rst_n   = 1;
    released_at = clocks;
  endtask

  // Clocks from a mark until READY is seen high, at most limit
  task automatic wait_ready(string what, int mark, int limit, int want);
    while (!ready && clocks - mark < limit) @(negedge clk);
    if (!ready) fail({"READY never rose ", what});
    else expect_number({"clocks to READY ", what}, clocks - mark, want);
  endtask

  // Asynchronous reset: every switch and code in its safe state before the next edge
  task automatic reset_now(string what);
    rst_n = 0;
    #1;
    expect_bits({"READY in reset ", what}, ready, 0);
    expect_bits({"S_E in reset ", what}, dut.s_e, 0);
    expect_bits({"S_R in reset ", what}, dut.s_r, 1);
    expect_bits({"S_I in reset ", what}, dut.s_i, 0);
    expect_bits({"S_D in reset ", what}, dut.s_d, 1);
    expect_bits({"integrator reset in reset ", what}, dut.int_reset, 1);
    expect_bits({"rounding leg in reset ", what}, dut.round_on, 1);
    expect_bits({"comparator strobe in reset ", what}, dut.cmp_strobe, 0);
    expect_code({"in reset ", what}, 0, 0);
    repeat (3) @(negedge clk);
    expect_bits({"S_E held in reset ", what}, dut.s_e, 0);
    expect_bits({"S_D held in reset ", what}, dut.s_d, 1);
    expect_bits({"READY held in reset ", what}, ready, 0);
  endtask

  // Electrode charge sampled at every rising edge, so that a window can start a clock before S_E closes
  real q_edge = 0, q_edge_before = 0;

  always @(posedge clk) begin
    q_edge_before = q_edge;
    q_edge        = dut.q_electrode;
  end

  real q_start, q_end;

  always @(posedge dut.s_e) q_start = q_edge_before;

  always @(negedge dut.s_e) begin
    #500;
    q_end = dut.q_electrode;
  end

  // Net charge of the last pulse, from a clock before S_E closed to half a clock after it opened,
  // read once S_E has been open for at least a clock
  task automatic pulse_charge(output real charge);
    expect_bits("S_E as the pulse charge is read", dut.s_e, 0);
    charge = q_end - q_start;
  endtask

  task automatic expect_charge(string what, real charge, real want, int phase);
    real scale;
    scale = FULL_SCALE * phase * CLOCK;
    if (charge - want > CHARGE_TOLERANCE * scale || want - charge > CHARGE_TOLERANCE * scale)
      fail($sformatf("%s charge %.4f%% of full scale, the parameters give %.4f%%", what,
                     charge / scale * 100, want / scale * 100));
  endtask

  // A biphasic pulse armed by an EN rise: the first phase at cathodic, a gap at code 0, the
  // second phase at anodic, then EN falls once S_E has opened. The code must be on the bank
  // one clock after it is set, and S_E closed with S_D open throughout.
  task automatic biphasic(int cathodic, int anodic, int phase, int gap, bit check_codes);
    en = 1;
    @(negedge clk);
    expect_bits("S_D once EN is seen", dut.s_d, 0);
    expect_bits("S_E once EN is seen", dut.s_e, 0);
    sign = 0;
    mag  = cathodic;
    for (int k = 0; k < phase; k++) begin
      @(negedge clk);
      if (check_codes) expect_code("in the cathodic phase", cathodic, 0);
      expect_bits("S_E in the cathodic phase", dut.s_e, 1);
    end
    mag = 0;
    for (int k = 0; k < gap; k++) begin
      @(negedge clk);
      if (check_codes) expect_code("in the gap", 0, 0);
      expect_bits("S_D in the gap", dut.s_d, 0);
      expect_bits("S_E in the gap", dut.s_e, k < TAIL_CLOCKS);
    end
    sign = 1;
    mag  = anodic;
    for (int k = 0; k < phase; k++) begin
      @(negedge clk);
      if (check_codes) expect_code("in the anodic phase", anodic, 1);
      expect_bits("S_E in the anodic phase", dut.s_e, 1);
    end
    mag = 0;
    for (int k = 0; k < TAIL_CLOCKS; k++) begin
      @(negedge clk);
      expect_bits("S_E in the tail", dut.s_e, 1);
    end
    @(negedge clk);
    expect_bits("S_E after the tail", dut.s_e, 0);
    expect_bits("S_D with EN still high", dut.s_d, 0);
    @(negedge clk);
    en = 0;
  endtask

  // The end of a phase seen at the last rising edge: code 0 at once, S_E closed for the tail with
  // the current run down, S_E opens, then S_D closes a clock later
  // EN raised, then a full-scale code of the given sign held for 10 clocks of its phase
  task automatic full_scale_phase(logic anodic);
    @(negedge clk);
    en = 1;
    @(negedge clk);
    sign = anodic;
    mag  = 63;
    repeat (10) @(negedge clk);
  endtask

  task automatic expect_tail(string cause);
    @(negedge clk);
    expect_code({"one clock after ", cause}, 0, 0);
    for (int k = 1; k <= TAIL_CLOCKS; k++) begin
      expect_bits($sformatf("S_E %0d clocks into the tail after %s", k, cause), dut.s_e, 1);
      expect_bits($sformatf("S_D %0d clocks into the tail after %s", k, cause), dut.s_d, 0);
      @(negedge clk);
    end
    expect_bits({"S_E after the tail after ", cause}, dut.s_e, 0);
    expect_bits({"S_D as S_E opens after ", cause}, dut.s_d, 0);
    if (dut.i_out > 0.001 * FULL_SCALE || dut.i_out < -0.001 * FULL_SCALE)
      fail($sformatf("output current %.3g A as S_E opens after %s", dut.i_out, cause));
    @(negedge clk);
    expect_bits({"S_D a clock after S_E opened after ", cause}, dut.s_d, 1);
  endtask

  // S_E open and S_D closed for a number of clocks, and no code unless the search runs
  task automatic expect_no_pulse(string what, int length, bit searching = 0);
    repeat (length) begin
      @(negedge clk);
      expect_bits({"S_E ", what}, dut.s_e, 0);
      expect_bits({"S_D ", what}, dut.s_d, 1);
      if (!searching) expect_code(what, 0, 0);
    end
  endtask

  task automatic raise_recal(int length);
    recal = 1;
    fork
      begin
        repeat (length) @(negedge clk);
        recal = 0;
      end
    join_none
  endtask

  // CASES
  initial begin
    int  found, mark;
    real charge;

    wait (dut.loaded);
    expected_codes();

    // POWER-UP SEARCH
    repeat (2) @(negedge clk);
    release_reset(0, 0);
    strobes = 0;
    wait_ready("after release", released_at, READY_LIMIT, READY_CLOCKS);
    expect_number("comparator strobes in the search", strobes, 5);
    expect_trim_found("after the power-up search");
    found = trim;
    @(negedge clk);
    biphasic(63, 63, PHASE_CLOCKS, 0, 1);
    pulse_charge(charge);
    expect_charge("full-scale pulse after the search", charge, full_scale_charge(found, PHASE_CLOCKS), PHASE_CLOCKS);

    // BYPASS WITH TRIM_IN
    reset_now("after the power-up pulse");
    release_reset(1, 5);
    wait_ready("after release in bypass", released_at, READY_LIMIT, BYPASS_CLOCKS);
    expect_number("trim loaded in bypass", trim, 5);
    biphasic(63, 63, PHASE_CLOCKS, 0, 1);
    pulse_charge(charge);
    expect_charge("full-scale pulse at trim 5 in bypass", charge, full_scale_charge(5, PHASE_CLOCKS), PHASE_CLOCKS);

    // TRIM_IN is loaded at release or RECAL alone
    trim_in = 27;
    repeat (5) @(negedge clk);
    expect_number("trim with TRIM_IN changed and no RECAL", trim, 5);
    raise_recal(1);
    mark = clocks + 1;
    @(negedge clk);
    expect_bits("READY a clock after RECAL in bypass", ready, 0);
    wait_ready("after RECAL in bypass", mark, READY_LIMIT, 1);
    expect_number("trim loaded by RECAL in bypass", trim, 27);

    // RECAL held for 8 clocks in bypass: one load, READY rising a clock after the release
    trim_in = 12;
    raise_recal(8);
    mark = clocks + 8;
    @(negedge clk);
    expect_bits("READY a clock into RECAL held in bypass", ready, 0);
    wait_ready("after RECAL held for 8 clocks in bypass", mark, READY_LIMIT, 1);
    expect_number("trim loaded by RECAL held for 8 clocks", trim, 12);

    // RESET DURING THE BYPASS LOAD
    reset_now("after RECAL in bypass");
    release_reset(1, 9);
    @(negedge clk);
    reset_now("during the bypass load");
    release_reset(1, found);
    wait_ready("after reset in the bypass load", released_at, READY_LIMIT, BYPASS_CLOCKS);
    expect_number("trim loaded after reset in the bypass load", trim, found);

    // RECAL AT REST
    bypass = 0;
    raise_recal(1);
    mark = clocks + 1;
    strobes = 0;
    @(negedge clk);
    expect_bits("READY a clock after RECAL at rest", ready, 0);
    wait_ready("after RECAL at rest", mark, READY_LIMIT, RECAL_CLOCKS);
    expect_number("comparator strobes after RECAL at rest", strobes, 5);
    expect_number("trim found after RECAL at rest", trim, found);

    // RESET DURING THE SEARCH, then a whole power-up search again
    // RECAL is held for 8 clocks here, so the search starts once, on its release.
    raise_recal(8);
    mark = clocks + 8;
    strobes = 0;
    repeat (8 + STEP_CLOCKS + 2) @(negedge clk);
    expect_number("comparator strobes a bit into the search after RECAL held for 8 clocks", strobes, 1);
    expect_number("trial code a bit into the search after RECAL held for 8 clocks", trim[4:3], {found[4], 1'b1});
    repeat (60) @(negedge clk);
    reset_now("during the search after RECAL");
    release_reset(0, 0);
    strobes = 0;
    repeat (60) @(negedge clk);
    reset_now("during the power-up search");
    release_reset(0, 0);
    strobes = 0;
    wait_ready("after reset in the search", released_at, READY_LIMIT, READY_CLOCKS);
    expect_number("comparator strobes after reset in the search", strobes, 5);
    expect_number("trim found after reset in the search", trim, found);

    // RECAL DURING A PHASE
    // The pulse ends as for EN falling before the search starts; the host goes on with its
    // pulse through the search and the electrode sees nothing of it.
    full_scale_phase(0);
    raise_recal(1);
    mark = clocks + 1;
    expect_tail("RECAL in a phase");
    expect_bits("READY after RECAL in a phase", ready, 0);
    sign = 1;
    expect_no_pulse("while searching with EN high", 100, 1);

    // READY RISING WHILE EN IS HIGH
    wait_ready("after RECAL in a phase", mark, READY_LIMIT, RECAL_CLOCKS + TAIL_CLOCKS + 1);
    expect_number("trim found after RECAL in a phase", trim, found);
    expect_no_pulse("with EN high since before READY", 10);
    en = 0;
    expect_no_pulse("after an unarmed EN fell", 3);
    mag = 0;
    biphasic(63, 63, PHASE_CLOCKS, 0, 1);
    pulse_charge(charge);
    expect_charge("full-scale pulse after READY rose with EN high", charge,
                  full_scale_charge(found, PHASE_CLOCKS), PHASE_CLOCKS);

    // RESET WITH EN HIGH: READY in bypass arms nothing until EN rises again
    en  = 1;
    mag = 63;
    @(negedge clk);
    reset_now("with EN high and MAG at 63");
    release_reset(1, found);
    wait_ready("after reset with EN high", released_at, READY_LIMIT, BYPASS_CLOCKS);
    expect_no_pulse("with EN high since reset", 10);
    en  = 0;
    mag = 0;
    @(negedge clk);

    // RECAL DURING THE SEARCH, restarting from the first bit
    bypass = 0;
    raise_recal(1);
    repeat (100) @(negedge clk);
    raise_recal(1);
    mark = clocks + 1;
    strobes = 0;
    @(negedge clk);
    expect_bits("READY after RECAL in the search", ready, 0);
    wait_ready("after RECAL in the search", mark, READY_LIMIT, RECAL_CLOCKS);
    expect_number("comparator strobes after RECAL in the search", strobes, 5);
    expect_number("trim found after RECAL in the search", trim, found);

    // EN FALLING DURING A PHASE, MAG HELD
    full_scale_phase(0);
    en = 0;
    expect_tail("EN falling with MAG held");
    expect_no_pulse("with MAG held after EN fell", 5);
    mag = 0;

    // EN FALLING DURING A PHASE, MAG DROPPED
    full_scale_phase(1);
    en  = 0;
    mag = 0;
    expect_tail("EN falling with MAG dropped");
    expect_no_pulse("after EN fell with MAG dropped", 5);

    // RESET IN THE TAIL AFTER EN FELL
    en = 1;
    @(negedge clk);
    mag = 63;
    repeat (10) @(negedge clk);
    en = 0;
    repeat (2) @(negedge clk);
    expect_bits("S_E in the tail before reset", dut.s_e, 1);
    reset_now("in the tail after EN fell");
    mag = 0;
    release_reset(1, found);
    wait_ready("after reset in the tail", released_at, READY_LIMIT, BYPASS_CLOCKS);

    // CODE CHANGES BETWEEN PHASES
    // A gap at code 0 shorter than the tail keeps S_E closed, a longer one opens it with S_D
    // still open, and phases of other codes and lengths give the tables' charge.
    @(negedge clk);
    biphasic(63, 63, PHASE_CLOCKS, 2, 1);
    pulse_charge(charge);
    expect_charge("full-scale pulse with a 2-clock gap", charge, full_scale_charge(found, PHASE_CLOCKS), PHASE_CLOCKS);
    @(negedge clk);
    biphasic(63, 63, PHASE_CLOCKS, 8, 1);
    @(negedge clk);
    en = 1;
    @(negedge clk);
    sign = 0;
    mag  = 32;
    repeat (2 * PHASE_CLOCKS) @(negedge clk);
    sign = 1;
    mag  = 16;
    repeat (PHASE_CLOCKS) @(negedge clk);
    expect_code("after a change of code and sign", 16, 1);
    mag = 63;
    repeat (PHASE_CLOCKS) @(negedge clk);
    expect_code("after a change of code", 63, 1);
    mag = 0;
    repeat (TAIL_CLOCKS + 2) @(negedge clk);
    en = 0;
    pulse_charge(charge);
    expect_charge("pulse of 40 us at -32, 20 us at +16 and 20 us at +63", charge,
                  (2 * phase_current(1, -32, found) + phase_current(8, 16, found) + phase_current(10, 63, found))
                  * PHASE_CLOCKS * CLOCK, PHASE_CLOCKS);

    // RESET BETWEEN PHASES
    @(negedge clk);
    en = 1;
    @(negedge clk);
    mag = 63;
    repeat (PHASE_CLOCKS) @(negedge clk);
    mag = 0;
    @(negedge clk);
    reset_now("between phases");
    en = 0;
    release_reset(1, found);
    wait_ready("after reset between phases", released_at, READY_LIMIT, BYPASS_CLOCKS);

    // RESET IN THE TAIL AFTER RECAL
    @(negedge clk);
    en = 1;
    @(negedge clk);
    mag = 63;
    repeat (5) @(negedge clk);
    raise_recal(1);
    repeat (3) @(negedge clk);
    reset_now("in the tail after RECAL");
    en  = 0;
    mag = 0;
    release_reset(0, 0);
    wait_ready("after reset in the tail after RECAL", released_at, READY_LIMIT, READY_CLOCKS);
    expect_number("trim found after reset in the tail after RECAL", trim, found);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
