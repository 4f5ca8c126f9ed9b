// Serial write port and program registers of the stimcal channel.
`timescale 1ns/1ps
module stimcal_registers (
  input  logic        clk,
  input  logic        rst_n,        // ctrl's synchronised reset
  input  logic        csn,
  input  logic        sck,
  input  logic        sdi,
  input  logic        take,         // a pulse boundary, where a pending set starts to run
  output logic        pending,      // a set accepted by COMMIT, waiting for a boundary
  output logic        loaded,       // a set is running
  output logic        err,          // the last COMMIT was refused
  output logic [5:0]  amplitude,
  output logic [6:0]  phase,
  output logic [5:0]  gap,
  output logic [15:0] period,
  output logic        polarity,
  output logic [7:0]  ramp,
  output logic [15:0] on_count,
  output logic [15:0] off_count
);

  localparam int WORD_BITS = 24;

  localparam logic [4:0] AMPLITUDE = 5'd0;
  localparam logic [4:0] PHASE     = 5'd1;
  localparam logic [4:0] GAP       = 5'd2;
  localparam logic [4:0] PERIOD    = 5'd3;
  localparam logic [4:0] POLARITY  = 5'd4;
  localparam logic [4:0] RAMP      = 5'd5;
  localparam logic [4:0] ON        = 5'd6;
  localparam logic [4:0] OFF       = 5'd7;
  localparam logic [4:0] COMMIT    = 5'd8;

  // A program set, as staged, committed and running
  typedef struct packed {
    logic [5:0]  amplitude;
    logic [6:0]  phase;
    logic [5:0]  gap;
    logic [15:0] period;
    logic        polarity;
    logic [7:0]  ramp;
    logic [15:0] on_count;
    logic [15:0] off_count;
  } program_t;

  // SYNCHRONISERS
  // The third flop of CSN and SCK keeps the previous level for their edges.
  logic [2:0] csn_sync, sck_sync;
  logic [1:0] sdi_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      csn_sync <= 3'b111;
      sck_sync <= 3'b000;
      sdi_sync <= 2'b00;
    end else begin
      csn_sync <= {csn_sync[1:0], csn};
      sck_sync <= {sck_sync[1:0], sck};
      sdi_sync <= {sdi_sync[0], sdi};
    end

  logic framed, sck_rise, frame_end;

  assign framed    = !csn_sync[1];
  assign sck_rise  = sck_sync[1] && !sck_sync[2];
  assign frame_end = csn_sync[1] && !csn_sync[2];

  // SHIFT REGISTER
  // The count stops at one past a word, so a frame of more bits than a word is dropped too.
  logic [WORD_BITS-1:0] shift;
  logic [4:0]           bits;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      shift <= '0;
      bits  <= '0;
    end else if (!framed) begin
      bits <= '0;
    end else if (sck_rise) begin
      shift <= {shift[WORD_BITS-2:0], sdi_sync[1]};
      if (bits <= WORD_BITS) bits <= bits + 1'b1;
    end

  logic        write;
  logic [4:0]  address;
  logic [15:0] data;

  assign write   = frame_end && bits == WORD_BITS;
  assign address = shift[23:19];
  assign data    = shift[15:0];

  // REGISTER SETS
  program_t staged, committed, running;
  logic     refused;

  // PERIOD must hold both phases, their tails, the two interlock clocks and 2 clocks of S_D
  assign refused = staged.phase == 0 || staged.phase > 7'd100 || staged.amplitude == 0
                   || {1'b0, staged.period} < 17'd2 * staged.phase + staged.gap + 17'd12;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      staged    <= '0;
      committed <= '0;
      running   <= '0;
      pending   <= 1'b0;
      loaded    <= 1'b0;
      err       <= 1'b0;
    end else begin
      if (write)
        case (address)
          AMPLITUDE: staged.amplitude <= data[5:0];
          PHASE:     staged.phase     <= data[6:0];
          GAP:       staged.gap       <= data[5:0];
          PERIOD:    staged.period    <= data;
          POLARITY:  staged.polarity  <= data[0];
          RAMP:      staged.ramp      <= data[7:0];
          ON:        staged.on_count  <= data;
          OFF:       staged.off_count <= data;
          default: ;
        endcase

      // a set committed on the boundary's own clock waits for the next one
      if (take && pending) begin
        running <= committed;
        loaded  <= 1'b1;
        pending <= 1'b0;
      end
      if (write && address == COMMIT) begin
        err <= refused;
        if (!refused) begin
          committed <= staged;
          pending   <= 1'b1;
        end
      end
    end

  assign amplitude = running.amplitude;
  assign phase     = running.phase;
  assign gap       = running.gap;
  assign period    = running.period;
  assign polarity  = running.polarity;
  assign ramp      = running.ramp;
  assign on_count  = running.on_count;
  assign off_count = running.off_count;

endmodule
