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
  localparam int  BENCH_CLOCKS  = 16000;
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

  // The model steps every 100 ns, as on the long programs: the bench runs some 13,000 clocks, and
  // the coarser step moves a pulse's charge by under 0.0002% of full scale against the 0.02% that
  // the bench allows.
  stimcal_model #(.STEP_NS(100.0)) dut (.*);

  always #500 clk = !clk;

  // The cases take about 13000 clocks; a bench still running after BENCH_CLOCKS prints a line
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
    expect_bits({"ERR in reset ", what}, err, 0);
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

  // PROGRAM MODE
  // Words are shifted as the channel bench shifts them: SDI changes as SCK falls, SCK is 2 clocks
  // high and 2 low, CSN falls 2 clocks before the first bit and rises a clock after the last SCK
  // fall, then stays high 2 clocks. The word is written on the rising edge after that.
  localparam int WORD_BITS    = 24;
  localparam int SCK_HALF     = 2;
  localparam int SERIAL_LEAD  = 2;
  localparam int SERIAL_TRAIL = 1;
  localparam int SERIAL_GAP   = 2;
  localparam int WORD_CLOCKS  = SERIAL_LEAD + 2 * SCK_HALF * WORD_BITS + SERIAL_TRAIL + SERIAL_GAP;

  localparam int AMPLITUDE = 0;
  localparam int PHASE     = 1;
  localparam int GAP       = 2;
  localparam int PERIOD    = 3;
  localparam int POLARITY  = 4;
  localparam int RAMP      = 5;
  localparam int ON        = 6;
  localparam int OFF       = 7;
  localparam int COMMIT    = 8;

  typedef struct packed {
    int amplitude;
    int phase;
    int gap;
    int period;
    int polarity;
    int ramp;
    int on_count;
    int off_count;
  } program_t;

  function automatic program_t program_set(int amplitude, int phase, int gap, int period, int polarity,
                                           int ramp, int on_count, int off_count);
    program_t set;
    set.amplitude = amplitude;
    set.phase     = phase;
    set.gap       = gap;
    set.period    = period;
    set.polarity  = polarity;
    set.ramp      = ramp;
    set.on_count  = on_count;
    set.off_count = off_count;
    return set;
  endfunction

  function automatic int shortest_period(int phase, int gap);
    return 2 * phase + gap + 12;
  endfunction

  function automatic string describe(program_t set);
    return $sformatf("AMPLITUDE %0d PHASE %0d GAP %0d PERIOD %0d POLARITY %0d RAMP %0d ON %0d OFF %0d",
                     set.amplitude, set.phase, set.gap, set.period, set.polarity, set.ramp, set.on_count,
                     set.off_count);
  endfunction

  // Data bits above a register's width are dropped
  function automatic program_t with_word(program_t set, int address, int data);
    case (address)
      AMPLITUDE: set.amplitude = data % 64;
      PHASE:     set.phase     = data % 128;
      GAP:       set.gap       = data % 64;
      PERIOD:    set.period    = data % 65536;
      POLARITY:  set.polarity  = data % 2;
      RAMP:      set.ramp      = data % 256;
      ON:        set.on_count  = data % 65536;
      OFF:       set.off_count = data % 65536;
      default: ;
    endcase
    return set;
  endfunction

  function automatic bit refused(program_t set);
    return set.phase == 0 || set.phase > 100 || set.amplitude == 0
           || set.period < shortest_period(set.phase, set.gap);
  endfunction

  // Code of period n of a set's burst, 0 for a silent period
  function automatic int burst_code(program_t set, int n);
    int ramp_periods, cycle;
    ramp_periods = (set.ramp > 0 && set.amplitude > 1) ? set.ramp * (set.amplitude - 1) : 0;
    if (set.off_count == 0) return n < ramp_periods ? n / set.ramp + 1 : set.amplitude;
    cycle = 2 * ramp_periods + set.on_count + set.off_count;
    n = n % cycle;
    if (n < ramp_periods) return n / set.ramp + 1;
    n -= ramp_periods;
    if (n < set.on_count) return set.amplitude;
    n -= set.on_count;
    if (n < ramp_periods) return set.amplitude - 1 - n / set.ramp;
    return 0;
  endfunction

  // Register sets as the port should hold them
  program_t staged, committed, running_set;
  bit       set_pending  = 0;
  bit       err_expected = 0;
  int       commit_clock;              // clock whose rising edge wrote the pending set
  bit       engine_on    = 0;          // a program is meant to be running
  int       position;                  // periods since the running set's burst began
  int       period_start;              // clocks at the first clock of the period under check
  bit       words_done;

  // One frame of length bits, MSB first, from a falling edge; returns on the falling edge before
  // the rising edge that writes it
  task automatic shift_frame(logic [31:0] frame, int length);
    csn = 0;
    repeat (SERIAL_LEAD) @(negedge clk);
    for (int k = length - 1; k >= 0; k--) begin
      sdi = frame[k];
      repeat (SCK_HALF) @(negedge clk);
      sck = 1;
      repeat (SCK_HALF) @(negedge clk);
      sck = 0;
    end
    sdi = 0;
    repeat (SERIAL_TRAIL) @(negedge clk);
    csn = 1;
    repeat (SERIAL_GAP) @(negedge clk);
  endtask

  function automatic logic [31:0] word(int address, int data);
    return (address << 19) | (data & 16'hffff);
  endfunction

  // A word, with ERR checked before it and after a COMMIT. An accepted set is taken at once while
  // no program runs.
  task automatic write_word(int address, int data);
    expect_bits("ERR before a word", err, err_expected);
    shift_frame(word(address, data), WORD_BITS);
    if (address == COMMIT) begin
      err_expected = refused(staged);
      if (!err_expected) begin
        committed    = staged;
        set_pending  = 1;
        commit_clock = clocks;
        if (!engine_on) begin
          running_set = committed;
          set_pending = 0;
        end
      end
      @(negedge clk);
      expect_bits({"ERR after COMMIT of ", describe(staged)}, err, err_expected);
    end else begin
      staged = with_word(staged, address, data);
    end
  endtask

  // Words for the registers that differ from the staged set, then COMMIT
  task automatic load_program(program_t set);
    if (set.amplitude != staged.amplitude) write_word(AMPLITUDE, set.amplitude);
    if (set.phase != staged.phase)         write_word(PHASE, set.phase);
    if (set.gap != staged.gap)             write_word(GAP, set.gap);
    if (set.period != staged.period)       write_word(PERIOD, set.period);
    if (set.polarity != staged.polarity)   write_word(POLARITY, set.polarity);
    if (set.ramp != staged.ramp)           write_word(RAMP, set.ramp);
    if (set.on_count != staged.on_count)   write_word(ON, set.on_count);
    if (set.off_count != staged.off_count) write_word(OFF, set.off_count);
    write_word(COMMIT, 0);
  endtask

  // Registers at their reset values, as RST_N leaves them
  task automatic forget_program;
    staged       = '0;
    committed    = '0;
    running_set  = '0;
    set_pending  = 0;
    err_expected = 0;
    engine_on    = 0;
  endtask

  // Waits from a falling edge until a word started there is written on clock k of a period
  task automatic wait_to_write_at(int k);
    int write_clock;
    write_clock = period_start + k;
    while (write_clock - WORD_CLOCKS < clocks) write_clock += running_set.period;
    while (clocks < write_clock - WORD_CLOCKS) @(negedge clk);
  endtask

  // EN rising at a falling edge with PROG high: the first period starts at the next rising edge
  task automatic start_program;
    en           = 1;
    position     = 0;
    period_start = clocks + 1;
    engine_on    = 1;
  endtask

  // EN falling on the last clock of a period stops the program at its end. A program going on
  // would open S_D on the second clock.
  task automatic stop_program(string what);
    en        = 0;
    engine_on = 0;
    expect_no_pulse({"after ", what}, 5);
  endtask

  // Outputs at clocks from to to of the period under check, from the running set and the code of
  // its burst; the first clock that differs is reported
  task automatic check_ticks(string what, int from, int to);
    int   code, phase, gap, want_p, want_n;
    logic want_d, want_e;
    bit   reported;
    code     = burst_code(running_set, position);
    phase    = running_set.phase;
    gap      = running_set.gap;
    reported = 0;
    for (int t = from; t <= to; t++) begin
      @(negedge clk);
      period_start = clocks - t;
      want_d = !(code > 0 && t >= 1 && t <= 2 * phase + gap + 10);
      want_e = code > 0 && ((t >= 2 && t <= phase + 5) || (t >= phase + gap + 6 && t <= 2 * phase + gap + 9));
      want_p = 0;
      want_n = 0;
      if (code > 0 && t >= 2 && t <= phase + 1) begin
        if (running_set.polarity) want_n = code;
        else                      want_p = code;
      end
      if (code > 0 && t >= phase + gap + 6 && t <= 2 * phase + gap + 5) begin
        if (running_set.polarity) want_p = code;
        else                      want_n = code;
      end
      if (!reported && (dut.s_d !== want_d || dut.s_e !== want_e || dut.dac_p !== want_p || dut.dac_n !== want_n)) begin
        fail($sformatf("%s: clock %0d of period %0d at code %0d has S_D %b, S_E %b, code %0d/%0d, expected %b, %b, %0d/%0d",
                       what, t, position, code, dut.s_d, dut.s_e, dut.dac_p, dut.dac_n, want_d, want_e, want_p, want_n));
        reported = 1;
      end
    end
  endtask

  // A committed set is taken at the first boundary after the clock that wrote it. The decision
  // waits 1 ns so that a word written on the boundary's own clock is seen.
  task automatic next_period;
    #1;
    if (set_pending && commit_clock < clocks) begin
      running_set = committed;
      set_pending = 0;
      position    = 0;
    end else begin
      position++;
    end
  endtask

  task automatic check_period(string what);
    check_ticks(what, 0, running_set.period - 1);
    next_period();
  endtask

  // READY after a RECAL that a program let run out, and no pulse meanwhile
  task automatic wait_ready_after_period(string what, bit searching, int want);
    int  waited;
    bit  reported;
    waited   = 0;
    reported = 0;
    do begin
      @(negedge clk);
      waited++;
      if (!reported && (dut.s_e !== 0 || dut.s_d !== 1 || (!searching && (dut.dac_p !== 0 || dut.dac_n !== 0)))) begin
        fail($sformatf("pulse before READY %s", what));
        reported = 1;
      end
    end while (!ready && waited < want + 10);
    if (!ready) fail({"READY never rose ", what});
    else expect_number({"clocks from the period's end to READY ", what}, waited, want);
  endtask

  // PULSE LOG
  // Each pulse's first phase as a signed code, positive sourcing, and its length in clocks
  int log_code [$];
  int log_length [$];
  int phase_code = 0, phase_length = 0;
  bit awaiting_phase = 0;

  always @(posedge clk) begin : pulse_log
    int code;
    #1;
    code = int'(dut.dac_n) - int'(dut.dac_p);
    if (phase_code != 0 && (code != phase_code || dut.s_d)) begin
      log_code.push_back(phase_code);
      log_length.push_back(phase_length);
      phase_code = 0;
    end
    if (dut.s_d) awaiting_phase = 1;
    else if (awaiting_phase && code != 0) begin
      phase_code     = code;
      phase_length   = 0;
      awaiting_phase = 0;
    end
    if (phase_code != 0) phase_length++;
  end

  task automatic clear_log;
    log_code.delete();
    log_length.delete();
  endtask

  // The log against the first periods of a set's burst: the pulses at each code, each one's
  // first phase on the bank of its polarity and for PHASE clocks
  task automatic expect_burst_log(string what, program_t set, int periods);
    int want [64], got [64];
    int pulses;
    foreach (want[c]) begin
      want[c] = 0;
      got[c]  = 0;
    end
    pulses = 0;
    for (int n = 0; n < periods; n++)
      if (burst_code(set, n) != 0) begin
        want[burst_code(set, n)]++;
        pulses++;
      end
    expect_number({"pulses of ", what}, log_code.size(), pulses);
    foreach (log_code[k]) begin
      got[log_code[k] < 0 ? -log_code[k] : log_code[k]]++;
      if ((log_code[k] > 0) != (set.polarity == 1))
        fail($sformatf("%s: pulse %0d starts at code %0d, against POLARITY %0d", what, k, log_code[k], set.polarity));
      if (log_length[k] != set.phase)
        fail($sformatf("%s: pulse %0d has a first phase of %0d clocks, PHASE is %0d", what, k, log_length[k], set.phase));
    end
    for (int c = 0; c < 64; c++)
      if (got[c] != want[c]) fail($sformatf("%s: %0d pulses at code %0d, expected %0d", what, got[c], c, want[c]));
  endtask

  // S_D closed at least 2 clocks before each programmed pulse
  int shorted_clocks = 0;

  always @(posedge clk) begin
    #1;
    if (dut.s_d) shorted_clocks++;
    else begin
      if (prog && shorted_clocks > 0 && shorted_clocks < 2)
        fail($sformatf("S_D closed for %0d clock before a programmed pulse", shorted_clocks));
      shorted_clocks = 0;
    end
  end

  // Net charge of each programmed pulse, from S_D opening to S_D closing
  real q_open = 0, q_pulse = 0;

  always @(negedge dut.s_d) q_open  = q_edge;
  always @(posedge dut.s_d) q_pulse = q_edge - q_open;

  // Charge of a pulse at a code of the tables, sinking and sourcing PHASE clocks each, with the
  // code-0 current over the two tails
  function automatic real programmed_charge(int sink_index, int source_index, int code, int phase, int trim_code);
    return (phase_current(sink_index, -code, trim_code) + phase_current(source_index, code, trim_code)) * phase * CLOCK
           + 2 * TAIL_CLOCKS * CLOCK * phase_current(5, 0, trim_code);
  endfunction

  // CASES
  initial begin
    int       found, mark;
    real      charge, zero_t0, zero_t31;
    program_t set;
    bit       searching;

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

    // PROGRAM MODE
    // Programs run in bypass at the trim found, so that RECAL reloads it at once, and with a host
    // code set that program mode must ignore. The sets follow each other so that few words change.
    forget_program();
    bypass  = 1;
    trim_in = found;
    sign    = 1;
    mag     = 45;
    prog    = 1;
    @(negedge clk);

    // PERIOD ONE SHORT OF THE LIMIT WITH NO PROGRAM
    set = program_set(3, 2, 1, shortest_period(2, 1), 0, 2, 2, 2);
    write_word(AMPLITUDE, set.amplitude);
    write_word(PHASE, set.phase);
    write_word(GAP, set.gap);
    write_word(RAMP, set.ramp);
    write_word(ON, set.on_count);
    write_word(OFF, set.off_count);
    write_word(PERIOD, set.period - 1);
    write_word(COMMIT, 0);
    en = 1;
    expect_no_pulse("with EN risen after the only COMMIT was refused", set.period + 2);
    en = 0;
    @(negedge clk);

    // RAMP AND BURST AT THE SHORTEST PERIOD
    load_program(set);
    expect_bits("ERR after a set accepted with nothing running", err, 0);
    clear_log();
    start_program();
    repeat (14) check_period("burst of 2 at 3 with a ramp of 2 and 2 off");
    stop_program("the burst with a ramp");
    expect_burst_log("the burst with a ramp", set, 14);

    // GAP 63 WITH A CODE-0 CURRENT
    // The design values carry no code-0 current, so this case sets the model's code-0 entries to
    // 0.2 uA, the largest a model_mc draw shows at its calibrated trim, and puts them back after it.
    // The gap's S_R current must not reach the electrode. A burst of 2 and 1 off, without a ramp.
    zero_t0  = dut.iout_t0[5];
    zero_t31 = dut.iout_t31[5];
    dut.iout_t0[5]  = 0.2e-6;
    dut.iout_t31[5] = 0.2e-6;
    set = program_set(1, 10, 63, shortest_period(10, 63), 0, 0, 2, 1);
    load_program(set);
    clear_log();
    start_program();
    repeat (2) begin
      check_period("GAP 63 at code 1");
      expect_charge("pulse at code 1 with GAP 63", q_pulse, programmed_charge(4, 6, 1, set.phase, found), set.phase);
    end
    check_period("GAP 63 at code 1, off");
    stop_program("GAP 63 at code 1");
    expect_burst_log("the burst at code 1", set, 3);
    set.amplitude = 63;
    set.polarity  = 1;
    load_program(set);
    start_program();
    repeat (2) begin
      check_period("GAP 63 at code 63");
      expect_charge("pulse at code 63 with GAP 63", q_pulse, programmed_charge(0, 10, 63, set.phase, found), set.phase);
    end
    stop_program("GAP 63 at code 63");
    dut.iout_t0[5]  = zero_t0;
    dut.iout_t31[5] = zero_t31;

    // TWO WORDS OF A CHANGE ACROSS A BOUNDARY
    // AMPLITUDE is written 30 clocks before a boundary and PHASE a word later, then COMMIT. No
    // pulse may mix the two sets, and the new one starts at a boundary.
    set = program_set(20, 60, 4, 220, 1, 0, 2, 0);
    load_program(set);
    clear_log();
    start_program();
    words_done = 0;
    fork
      begin
        wait_to_write_at(set.period - 30);
        write_word(AMPLITUDE, 60);
        write_word(PHASE, 20);
        write_word(COMMIT, 0);
        words_done = 1;
      end
    join_none
    while (!words_done) check_period("change from AMPLITUDE 20 PHASE 60 to AMPLITUDE 60 PHASE 20");
    repeat (2) check_period("AMPLITUDE 60 PHASE 20 after the change");
    foreach (log_code[k]) begin
      if (log_code[k] == 60 && log_length[k] == 60)
        fail("pulse at AMPLITUDE 60 with PHASE 60, a mixture of the old and new sets");
      else if (!(log_code[k] == 20 && log_length[k] == 60) && !(log_code[k] == 60 && log_length[k] == 20))
        fail($sformatf("pulse at code %0d for %0d clocks, of neither set", log_code[k], log_length[k]));
    end
    if (log_code.size() < 2 || log_code[log_code.size() - 1] != 60)
      fail("the change to AMPLITUDE 60 PHASE 20 never ran");

    // REFUSED PROGRAMS
    // Each raises ERR and the running program goes on; the last COMMIT is accepted and lowers it.
    // PERIOD 220 holds PHASE 101, so that only its PHASE refuses it.
    words_done = 0;
    fork
      begin
        write_word(AMPLITUDE, 0);
        write_word(COMMIT, 0);
        write_word(AMPLITUDE, 60);
        write_word(PHASE, 0);
        write_word(COMMIT, 0);
        write_word(PHASE, 101);
        write_word(COMMIT, 0);
        write_word(PHASE, 20);
        write_word(COMMIT, 0);
        words_done = 1;
      end
    join_none
    while (!words_done) check_period("refused programs");
    repeat (2) check_period("after the refused programs");
    expect_bits("ERR after an accepted COMMIT", err, 0);
    stop_program("the refused programs");

    // EN, PROG, RECAL AND COMMIT AT EVERY CLOCK OF A PERIOD
    // A ramp of 1 period a code to a plateau shows whether the program goes on or starts afresh.
    set = program_set(4, 1, 1, shortest_period(1, 1), 1, 1, 2, 0);
    load_program(set);

    // EN falling: the period runs out, then nothing until EN rises again, which starts afresh
    for (int k = 0; k < set.period; k++) begin
      start_program();
      check_ticks($sformatf("EN falling at clock %0d", k), 0, k);
      en = 0;
      check_ticks($sformatf("EN falling at clock %0d", k), k + 1, set.period - 1);
      engine_on = 0;
      expect_no_pulse($sformatf("after EN fell at clock %0d", k), set.period + 2);
    end

    // PROG falling with EN high: no host pulse at MAG either
    for (int k = 0; k < set.period; k++) begin
      start_program();
      check_ticks($sformatf("PROG falling at clock %0d", k), 0, k);
      prog = 0;
      check_ticks($sformatf("PROG falling at clock %0d", k), k + 1, set.period - 1);
      engine_on = 0;
      expect_no_pulse($sformatf("after PROG fell at clock %0d with EN high", k), set.period + 2);
      en = 0;
      @(negedge clk);
      prog = 1;
      @(negedge clk);
    end

    // RECAL: the period runs out, the bypass load or the search runs, and after READY the ramp
    // goes on where it was. The search runs once, from RECAL in the first phase.
    for (int k = 0; k < set.period; k++) begin
      searching = (k == 2);
      bypass    = !searching;
      start_program();
      check_ticks($sformatf("RECAL at clock %0d", k), 0, k);
      raise_recal(1);
      check_ticks($sformatf("RECAL at clock %0d", k), k + 1, set.period - 1);
      next_period();
      wait_ready_after_period($sformatf("after RECAL at clock %0d", k), searching,
                              1 + (searching ? RECAL_CLOCKS : 1));
      expect_number($sformatf("trim after RECAL at clock %0d of a program", k), trim, found);
      check_period($sformatf("ramp going on after RECAL at clock %0d", k));
      stop_program($sformatf("the ramp after RECAL at clock %0d", k));
    end
    bypass = 1;

    // COMMIT of the same set: it is taken at the period's end and starts the ramp afresh
    start_program();
    words_done = 0;
    fork
      begin
        for (int k = 0; k < set.period; k++) begin
          wait_to_write_at(k);
          write_word(COMMIT, 0);
        end
        words_done = 1;
      end
    join_none
    while (!words_done) check_period("COMMIT at each clock of a period");
    repeat (2) check_period("after COMMIT at each clock of a period");

    // WORDS OF 23 AND 25 BITS
    // Either would write RAMP 0 if taken: the 23-bit frame follows a word whose last bit is 0.
    words_done = 0;
    fork
      begin
        shift_frame(word(RAMP, 0), WORD_BITS - 1);
        shift_frame(word(RAMP, 0) | 32'h100_0000, WORD_BITS + 1);
        write_word(COMMIT, 0);
        words_done = 1;
      end
    join_none
    while (!words_done) check_period("words of 23 and 25 bits");
    repeat (3) check_period("COMMIT after words of 23 and 25 bits");
    stop_program("words of 23 and 25 bits");

    // RESET IN A PROGRAMMED PULSE
    // A refused COMMIT leaves ERR high, which the reset clears with the registers.
    write_word(PHASE, 0);
    write_word(COMMIT, 0);
    start_program();
    check_ticks("program before reset", 0, 2);
    reset_now("in a programmed pulse");
    en = 0;
    release_reset(1, found);
    forget_program();
    wait_ready("after reset in a programmed pulse", released_at, READY_LIMIT, BYPASS_CLOCKS);
    write_word(COMMIT, 0);
    en = 1;
    expect_no_pulse("with EN risen after reset and a COMMIT without words", 2 * set.period);
    en = 0;

    // RESET IN THE MIDDLE OF A WORD
    // The word's end after the release makes a short frame, dropped, and a COMMIT is refused.
    words_done = 0;
    fork
      begin
        shift_frame(word(AMPLITUDE, 40), WORD_BITS);
        words_done = 1;
      end
    join_none
    repeat (WORD_CLOCKS / 2) @(negedge clk);
    reset_now("in the middle of a word");
    release_reset(1, found);
    forget_program();
    wait (words_done);
    @(negedge clk);
    write_word(COMMIT, 0);
    en = 1;
    expect_no_pulse("with EN risen after reset in a word", 2 * set.period);
    en   = 0;
    prog = 0;
    sign = 0;
    mag  = 0;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
