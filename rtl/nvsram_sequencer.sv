// ============================================================================
// nvsram_sequencer.sv : store and restore sequencer of the nvsram macro
// ============================================================================

`timescale 1ns / 1ps

module nvsram_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       store_req,
  input  logic       restore_req,
  input  logic [4:0] set_cycles,
  input  logic [4:0] reset_cycles,
  input  logic [3:0] host_addr,
  output logic [3:0] addr,
  output logic       nv_store,
  output logic       nv_set,
  output logic       nv_reset,
  output logic       nv_restore,
  output logic       pwr_en,
  output logic       busy,
  output logic       off_ready
);

  // --------------------------------------------------------------------------
  // timing, clk periods
  // --------------------------------------------------------------------------
  localparam logic [10:0] RESTORE_LEAD  = 11'd50;
  localparam logic [10:0] RESTORE_HOLD  = 11'd1200;
  localparam logic [10:0] ADDRESS_SETUP = 11'd2;
  localparam logic [10:0] PULSE_GAP     = 11'd2;
  localparam logic [4:0]  SET_DEFAULT   = 5'd25;
  localparam logic [4:0]  RESET_DEFAULT = 5'd12;

  typedef enum logic [2:0] {
    IDLE,
    LEAD,
    HOLD,
    SETUP,
    PULSE,
    GAP,
    OFF
  } state_t;

  localparam logic PHASE_RESET = 1'b0;
  localparam logic PHASE_SET   = 1'b1;

  state_t      state, state_next;
  logic        phase, phase_next;
  logic [3:0]  word, word_next;
  logic [10:0] count, count_next;
  logic        power_off, power_off_next;
  logic [4:0]  set_width, set_width_next;
  logic [4:0]  reset_width, reset_width_next;
  logic        pwr_en_next;
  logic        step_done;

  // --------------------------------------------------------------------------
  // next state
  // --------------------------------------------------------------------------
  // Each step lasts count + 1 periods. The pulse widths are taken from the
  // pins when a store begins and held to its end, so a pin that moves during
  // a store never shortens a pulse. A width of zero selects the default
  // (25 SET, 12 RESET) rather than a zero-width pulse or a stall, because
  // an unloaded trim field reads zero.
  assign step_done = (count == 11'd0);

  always_comb begin
    state_next       = state;
    phase_next       = phase;
    word_next        = word;
    count_next       = count - 11'd1;
    power_off_next   = power_off;
    set_width_next   = set_width;
    reset_width_next = reset_width;
    pwr_en_next      = pwr_en;

    case (state)
      IDLE: begin
        count_next = count;
        if (store_req && pwr_en) begin
          state_next       = SETUP;
          phase_next       = PHASE_RESET;
          word_next        = 4'd0;
          count_next       = ADDRESS_SETUP - 11'd1;
          power_off_next   = 1'b1;
          set_width_next   = (set_cycles == 5'd0) ? SET_DEFAULT : set_cycles;
          reset_width_next = (reset_cycles == 5'd0) ? RESET_DEFAULT : reset_cycles;
        end else if (restore_req && !pwr_en) begin
          state_next = LEAD;
          count_next = RESTORE_LEAD - 11'd1;
        end
      end

      LEAD: if (step_done) begin
        state_next  = HOLD;
        count_next  = RESTORE_HOLD - 11'd1;
        pwr_en_next = 1'b1;
      end

      // every restore ends with a store of all 16 words
      HOLD: if (step_done) begin
        state_next       = SETUP;
        phase_next       = PHASE_RESET;
        word_next        = 4'd0;
        count_next       = ADDRESS_SETUP - 11'd1;
        power_off_next   = 1'b0;
        set_width_next   = (set_cycles == 5'd0) ? SET_DEFAULT : set_cycles;
        reset_width_next = (reset_cycles == 5'd0) ? RESET_DEFAULT : reset_cycles;
      end

      SETUP: if (step_done) begin
        state_next = PULSE;
        count_next = {6'd0, (phase == PHASE_SET) ? set_width : reset_width} - 11'd1;
      end

      PULSE: if (step_done) begin
        state_next = GAP;
        count_next = PULSE_GAP - 11'd1;
      end

      GAP: if (step_done) begin
        word_next  = word + 4'd1;
        count_next = ADDRESS_SETUP - 11'd1;
        if (word != 4'd15) begin
          state_next = SETUP;
        end else if (phase == PHASE_RESET) begin
          state_next = SETUP;
          phase_next = PHASE_SET;
        end else if (power_off) begin
          state_next  = OFF;
          pwr_en_next = 1'b0;
        end else begin
          state_next = IDLE;
        end
      end

      // held until reset, so that VDD can be cut
      OFF: count_next = count;

      default: begin
        state_next  = IDLE;
        pwr_en_next = 1'b0;
      end
    endcase
  end

  // --------------------------------------------------------------------------
  // registers
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      phase       <= PHASE_RESET;
      word        <= 4'd0;
      count       <= 11'd0;
      power_off   <= 1'b0;
      set_width   <= SET_DEFAULT;
      reset_width <= RESET_DEFAULT;
    end else begin
      state       <= state_next;
      phase       <= phase_next;
      word        <= word_next;
      count       <= count_next;
      power_off   <= power_off_next;
      set_width   <= set_width_next;
      reset_width <= reset_width_next;
    end
  end

  // --------------------------------------------------------------------------
  // outputs
  // --------------------------------------------------------------------------
  // Every macro control comes straight from a flop, decoded from the next
  // state, so that no decode glitch reaches a tie or the header.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      nv_store   <= 1'b0;
      nv_set     <= 1'b0;
      nv_reset   <= 1'b0;
      nv_restore <= 1'b0;
      busy       <= 1'b0;
      off_ready  <= 1'b0;
    end else begin
      nv_store   <= (state_next == SETUP) || (state_next == PULSE) || (state_next == GAP);
      nv_set     <= (state_next == PULSE) && (phase_next == PHASE_SET);
      nv_reset   <= (state_next == PULSE) && (phase_next == PHASE_RESET);
      nv_restore <= (state_next == LEAD) || (state_next == HOLD);
      busy       <= (state_next != IDLE) && (state_next != OFF);
      off_ready  <= (state_next == OFF);
    end
  end

  // header enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pwr_en <= 1'b0;
    else        pwr_en <= pwr_en_next;
  end

  // the host owns the address while no store or restore runs
  assign addr = busy ? word : host_addr;

endmodule
