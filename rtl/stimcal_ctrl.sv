// Calibration, stimulation and program control of the stimcal channel.
`timescale 1ns/1ps
module stimcal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       recal,
  input  logic       bypass,
  input  logic [4:0] trim_in,
  input  logic       en,
  input  logic       sign,       // 1 sources into ELEC
  input  logic [5:0] mag,
  input  logic       cmp,        // 1 when INT is above VMID
  input  logic       prog,       // 1 runs the committed program, SIGN and MAG ignored
  input  logic       csn,
  input  logic       sck,
  input  logic       sdi,
  output logic       ready,
  output logic       err,        // the last committed program was refused
  output logic [4:0] trim,       // trim legs and the TRIM pins
  output logic       round_on,   // half-step rounding leg
  output logic [5:0] dac_p,      // PMOS bank bits into X, sinking at OUT
  output logic [5:0] dac_n,      // NMOS bank bits out of X, sourcing at OUT
  output logic       sel_e,
  output logic       sel_r,
  output logic       sel_i,
  output logic       sel_d,
  output logic       int_rst,
  output logic       cmp_clk
);

  localparam int STEP_CLOCKS = 49;
  localparam int TAIL_CLOCKS = 4;

  // stages of a programmed burst
  typedef enum logic [1:0] {RISE, PLATEAU, FALL, REST} stage_t;

  // clocks of a programmed period: LEAD at its first clock, OPEN with S_D opened, the phases and
  // their tails, CLOSE with S_E open and S_D still open, then SHORT to the period's end
  typedef enum logic [3:0] {LEAD, OPEN, FIRST, TAIL_1, GAP, SECOND, TAIL_2, CLOSE, SHORT} segment_t;

  // a burst's move at the start of a period
  typedef enum logic [1:0] {COUNT, HOLD, STEP, ENTER} move_t;

  // STOP holds a pulse cut short by RECAL until its tail is out
  typedef enum logic [1:0] {START, SEARCH, RUN, STOP} state_t;

  // RESET SYNCHRONISER
  logic [1:0] rst_sync;
  logic       rst_int_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_int_n = rst_sync[1];

  // STATE
  state_t     state, state_next;
  logic [5:0] count, count_next;       // clock within a bit step
  logic [2:0] bit_index, bit_index_next;
  logic [4:0] trim_next;
  logic       ready_next, done, done_next;

  // stimulation
  logic       en_q;
  logic       armed, armed_next;        // EN rose with READY high and is still high
  logic [2:0] idle_count, idle_count_next;
  logic       e_on, e_on_next;
  logic [5:0] mag_next;

  // program engine
  logic        prog_armed, prog_armed_next;  // EN rose with READY high in program mode and is still high
  logic        running, running_next;        // a period of the program is under way
  segment_t    segment, segment_next;
  logic [6:0]  segment_left, segment_left_next;  // clocks of the segment after this one
  logic [15:0] period_left, period_left_next;    // clocks of the period after this one
  logic        fresh, fresh_next;            // the next period starts the program from its beginning
  logic        resume, resume_next;          // stopped for RECAL, to continue after the search
  logic        halt, halt_next;              // EN or PROG fell during the period
  logic        recal_wait, recal_wait_next;  // RECAL seen during the period
  logic [1:0]  shorted;                      // clocks of S_D closed, up to 2
  logic        take;
  stage_t      stage, stage_next;
  logic [5:0]  level, level_next;            // code of the present period
  logic [15:0] remaining, remaining_next;    // periods of the stage or ramp step after this one
  logic        boundary;                     // the period's last clock
  move_t       move;
  stage_t      target;
  logic [15:0] reload;

  logic        pending, loaded;
  logic [5:0]  amplitude;
  logic [6:0]  phase;
  logic [5:0]  gap;
  logic [15:0] period;
  logic        polarity;
  logic [7:0]  ramp;
  logic [15:0] on_count, off_count;

  stimcal_registers registers (
    .clk, .rst_n(rst_int_n), .csn, .sck, .sdi, .take, .pending, .loaded, .err,
    .amplitude, .phase, .gap, .period, .polarity, .ramp, .on_count, .off_count
  );

  // registered outputs
  logic [5:0] dac_p_next, dac_n_next;
  logic       sel_e_next, sel_r_next, sel_i_next, sel_d_next, int_rst_next, round_next;

  // CALIBRATION SCHEDULE
  // Clock c of a step: phases of three clocks (settle, settle, integrate) for c < 48, the compare at 48.
  // Even pairs run cathodic first, odd pairs anodic first, so a linear drift cancels.
  function automatic logic cathodic(input logic [5:0] c);
    int phase;
    phase = c / 3;
    return ((phase >> 1) & 1) == (phase & 1);
  endfunction

  function automatic logic integrating(input logic [5:0] c);
    return (c < 48) && (c % 3 == 2);
  endfunction

  // PROGRAM SEQUENCE
  // A stage entered empty passes on to the next: no ramps at RAMP 0 or AMPLITUDE 1, no plateau at
  // ON 0 unless OFF 0 runs it for good. The set's values come in as arguments, so that always_comb
  // sees every one of them change.
  function automatic stage_t entered(input stage_t stage, input logic [5:0] amplitude, input logic [7:0] ramp,
                                     input logic [15:0] on_count, input logic [15:0] off_count);
    logic ramps;
    ramps = ramp != 0 && amplitude > 1;
    if (stage == RISE && !ramps) stage = PLATEAU;
    if (stage == PLATEAU && off_count != 0 && on_count == 0) stage = FALL;
    if (stage == FALL && !ramps) stage = REST;
    return stage;
  endfunction

  always_comb begin
    state_next      = state;
    count_next      = count;
    bit_index_next  = bit_index;
    trim_next       = trim;
    ready_next      = ready;
    done_next       = 1'b0;
    idle_count_next = idle_count;
    e_on_next       = e_on;
    armed_next      = 1'b0;
    mag_next        = '0;

    running_next      = running;
    segment_next      = segment;
    segment_left_next = segment_left;
    period_left_next  = period_left;
    fresh_next        = fresh;
    resume_next       = resume;
    halt_next         = halt;
    recal_wait_next   = recal_wait;
    stage_next        = stage;
    level_next        = level;
    remaining_next    = remaining;
    take              = 1'b0;
    move              = HOLD;
    target            = RISE;
    reload            = '0;
    boundary        = segment == SHORT && period_left == 0;

    // EN rose with READY high in program mode; kept through a search, so the program continues
    prog_armed_next = en && prog && (prog_armed || (!en_q && ready));

    dac_p_next   = '0;
    dac_n_next   = '0;
    sel_e_next   = 1'b0;
    sel_r_next   = 1'b1;
    sel_i_next   = 1'b0;
    sel_d_next   = 1'b1;
    int_rst_next = 1'b1;
    round_next   = 1'b1;

    // A RECAL held for many clocks keeps the logic in START, so it restarts once on release.
    if (recal && (state == START || state == SEARCH)) begin
      state_next = START;
      ready_next = 1'b0;
    end else begin
      case (state)
        START: begin
          if (bypass) begin
            trim_next  = trim_in;
            ready_next = 1'b1;
            state_next = RUN;
          end else begin
            trim_next      = 5'b10000;
            bit_index_next = 3'd4;
            count_next     = '0;
            state_next     = SEARCH;
          end
        end

        SEARCH: begin
          if (count == STEP_CLOCKS - 1) begin
            // keep the trial bit while the source is still weak
            if (cmp) trim_next[bit_index] = 1'b0;
            count_next = '0;
            if (bit_index == 0) begin
              done_next  = 1'b1;
              state_next = RUN;
            end else begin
              bit_index_next            = bit_index - 1'b1;
              trim_next[bit_index - 1'b1] = 1'b1;
            end
          end else begin
            count_next = count + 1'b1;
          end
        end

        RUN, STOP: begin
          if (done) ready_next = 1'b1;

          // An EN already high when READY rises is a host pulse under way, which must not be
          // picked up halfway, so only an EN rise seen with READY high arms a pulse. The same
          // holds for an EN that was high before PROG changed or while a program finished.
          if (state == RUN && !recal) armed_next = en && !prog && !running && (armed || (!en_q && ready));

          // RECAL ends a host pulse as EN falling does and restarts once S_E has opened. A
          // program runs its period out first.
          if (recal) begin
            ready_next = 1'b0;
            if (running) recal_wait_next = 1'b1;
            else         state_next      = STOP;
          end
          if (state_next == STOP && !e_on) state_next = START;

          // code applied one clock after an armed EN is seen, when S_D is already open
          if (armed && armed_next) mag_next = mag;

          // PROGRAM
          // A period once started runs to its end whatever EN, PROG, RECAL or a commit do.
          if (running) begin
            if (!prog_armed_next) halt_next = 1'b1;
            if (boundary) begin
              take         = 1'b1;
              segment_next = LEAD;
              if (pending) fresh_next = 1'b1;
              if (recal_wait_next || halt_next) begin
                if (recal_wait_next) state_next = START;
                running_next    = 1'b0;
                resume_next     = recal_wait_next && !halt_next && !pending;
                halt_next       = 1'b0;
                recal_wait_next = 1'b0;
              end
            end else begin
              // PROGRAM PERIOD
              // The burst moves on at LEAD, after a boundary has handed over a committed set, so
              // both it and the period's length come from the set that runs.
              period_left_next = period_left - 1'b1;
              if (segment_left != 0) segment_left_next = segment_left - 1'b1;
              case (segment)
                LEAD: begin
                  // the burst: count down, step a ramp's code, or enter a stage
                  move   = COUNT;
                  target = RISE;
                  if (fresh) move = ENTER;
                  else case (stage)
                    RISE:
                      if (remaining == 0 && level + 1'b1 == amplitude) begin
                        move   = ENTER;
                        target = PLATEAU;
                      end else if (remaining == 0) move = STEP;
                    PLATEAU:
                      if (off_count == 0) move = HOLD;
                      else if (remaining == 0) begin
                        move   = ENTER;
                        target = FALL;
                      end
                    FALL:
                      if (remaining == 0 && level == 1) begin
                        move   = ENTER;
                        target = REST;
                      end else if (remaining == 0) move = STEP;
                    default:
                      if (remaining == 0) move = ENTER;
                  endcase
                  if (move == ENTER) stage_next = entered(target, amplitude, ramp, on_count, off_count);
                  case (stage_next)
                    PLATEAU: reload = on_count;
                    REST:    reload = off_count;
                    default: reload = {8'd0, ramp};
                  endcase
                  case (move)
                    COUNT: remaining_next = remaining - 1'b1;
                    STEP: begin
                      level_next     = stage == RISE ? level + 1'b1 : level - 1'b1;
                      remaining_next = reload - 1'b1;
                    end
                    ENTER: begin
                      case (stage_next)
                        RISE:    level_next = 6'd1;
                        PLATEAU: level_next = amplitude;
                        FALL:    level_next = amplitude - 1'b1;
                        default: level_next = '0;
                      endcase
                      remaining_next = reload - 1'b1;
                    end
                    default: ;
                  endcase
                  fresh_next       = 1'b0;
                  period_left_next = period - 2'd2;
                  if (stage_next == REST) segment_next = SHORT;
                  else                    segment_next = OPEN;
                end
                OPEN: begin
                  segment_next      = FIRST;
                  segment_left_next = phase - 1'b1;
                end
                FIRST:
                  if (segment_left == 0) begin
                    segment_next      = TAIL_1;
                    segment_left_next = TAIL_CLOCKS - 1;
                  end
                TAIL_1:
                  if (segment_left == 0 && gap == 0) begin
                    segment_next      = SECOND;
                    segment_left_next = phase - 1'b1;
                  end else if (segment_left == 0) begin
                    segment_next      = GAP;
                    segment_left_next = gap - 1'b1;
                  end
                GAP:
                  if (segment_left == 0) begin
                    segment_next      = SECOND;
                    segment_left_next = phase - 1'b1;
                  end
                SECOND:
                  if (segment_left == 0) begin
                    segment_next      = TAIL_2;
                    segment_left_next = TAIL_CLOCKS - 1;
                  end
                TAIL_2:
                  if (segment_left == 0) segment_next = CLOSE;
                CLOSE:
                  segment_next = SHORT;
                default: ;
              endcase
            end
          end else begin
            take = 1'b1;
            if (pending || !resume) fresh_next = 1'b1;
            if (pending) resume_next = 1'b0;
            // S_D closed for at least 2 clocks before the clock that opens it
            if (state == RUN && ready && !recal && prog_armed_next && (loaded || pending)
                && !e_on && shorted == 2) begin
              running_next = 1'b1;
              segment_next = LEAD;
            end
          end
          if (mag_next != 0) begin
            e_on_next       = 1'b1;
            idle_count_next = '0;
          end else if (e_on) begin
            if (idle_count == TAIL_CLOCKS) e_on_next = 1'b0;
            else idle_count_next = idle_count + 1'b1;
          end
        end
      endcase
    end

    if (!prog_armed_next && !running_next) resume_next = 1'b0;

    // OUTPUT DECODE
    if (state_next == SEARCH) begin
      round_next   = 1'b0;
      int_rst_next = (count_next == 0);
      sel_i_next   = integrating(count_next);
      sel_r_next   = !sel_i_next;
      if (count_next < 48) begin
        if (cathodic(count_next)) dac_p_next = '1;
        else                      dac_n_next = '1;
      end
    end else if (running_next) begin
      sel_d_next = segment_next == LEAD || segment_next == SHORT;
      sel_e_next = segment_next == FIRST || segment_next == TAIL_1 || segment_next == SECOND
                   || segment_next == TAIL_2;
      sel_r_next = !sel_e_next;
      // the first phase sinks through the PMOS bank when cathodic first
      if (segment_next == FIRST) begin
        if (polarity) dac_n_next = level_next;
        else          dac_p_next = level_next;
      end else if (segment_next == SECOND) begin
        if (polarity) dac_p_next = level_next;
        else          dac_n_next = level_next;
      end
    end else if (state_next == STOP || (state_next == RUN && ready_next)) begin
      dac_p_next = sign ? 6'd0 : mag_next;
      dac_n_next = sign ? mag_next : 6'd0;
      sel_e_next = e_on_next;
      sel_r_next = !e_on_next;
      // S_D closes only a clock after S_E has opened
      sel_d_next = !armed_next && !e_on && !e_on_next;
    end
  end

  always_ff @(posedge clk or negedge rst_int_n)
    if (!rst_int_n) begin
      state      <= START;
      count      <= '0;
      bit_index  <= '0;
      trim       <= '0;
      ready      <= 1'b0;
      done       <= 1'b0;
      en_q       <= 1'b0;
      armed      <= 1'b0;
      prog_armed <= 1'b0;
      running    <= 1'b0;
      segment      <= LEAD;
      segment_left <= '0;
      period_left  <= '0;
      fresh      <= 1'b1;
      resume     <= 1'b0;
      halt       <= 1'b0;
      recal_wait <= 1'b0;
      shorted    <= '0;
      stage      <= REST;
      level      <= '0;
      remaining  <= '0;
      idle_count <= '0;
      e_on       <= 1'b0;
      dac_p      <= '0;
      dac_n      <= '0;
      sel_e      <= 1'b0;
      sel_r      <= 1'b1;
      sel_i      <= 1'b0;
      sel_d      <= 1'b1;
      int_rst    <= 1'b1;
      round_on   <= 1'b1;
    end else begin
      state      <= state_next;
      count      <= count_next;
      bit_index  <= bit_index_next;
      trim       <= trim_next;
      ready      <= ready_next;
      done       <= done_next;
      en_q       <= en;
      armed      <= armed_next;
      prog_armed <= prog_armed_next;
      running    <= running_next;
      segment      <= segment_next;
      segment_left <= segment_left_next;
      period_left  <= period_left_next;
      fresh      <= fresh_next;
      resume     <= resume_next;
      halt       <= halt_next;
      recal_wait <= recal_wait_next;
      shorted    <= !sel_d_next ? 2'd0 : shorted == 2 ? shorted : shorted + 1'b1;
      stage      <= stage_next;
      level      <= level_next;
      remaining  <= remaining_next;
      idle_count <= idle_count_next;
      e_on       <= e_on_next;
      dac_p      <= dac_p_next;
      dac_n      <= dac_n_next;
      sel_e      <= sel_e_next;
      sel_r      <= sel_r_next;
      sel_i      <= sel_i_next;
      sel_d      <= sel_d_next;
      int_rst    <= int_rst_next;
      round_on   <= round_next;
    end

  // COMPARATOR STROBE
  // Raised on the falling edge inside the compare clock, so INT has settled after S_I opened,
  // and the decision is in by the next rising edge.
  always_ff @(negedge clk or negedge rst_int_n)
    if (!rst_int_n) cmp_clk <= 1'b0;
    else            cmp_clk <= (state == SEARCH) && (count == STEP_CLOCKS - 1);

endmodule
