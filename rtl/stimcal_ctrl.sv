// Calibration and stimulation control of the stimcal channel.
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
  output logic       ready,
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
          // picked up halfway, so only an EN rise seen with READY high arms a pulse.
          if (state == RUN && !recal) armed_next = en && (armed || (!en_q && ready));

          // RECAL ends a pulse as EN falling does and restarts once S_E has opened
          if (recal) begin
            ready_next = 1'b0;
            state_next = STOP;
          end
          if (state_next == STOP && !e_on) state_next = START;

          // code applied one clock after an armed EN is seen, when S_D is already open
          if (armed && armed_next) mag_next = mag;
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
