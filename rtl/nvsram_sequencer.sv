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
  localparam int         RESTORE_LEAD  = 50;
  localparam int         RESTORE_HOLD  = 1200;
  localparam logic [4:0] SET_DEFAULT   = 5'd25;
  localparam logic [4:0] RESET_DEFAULT = 5'd12;

  // --------------------------------------------------------------------------
  // timers
  // --------------------------------------------------------------------------
  // Both timers are maximal-length LFSRs (x^5 + x^3 + 1 and x^11 + x^9 + 1),
  // so that no carry chain lies between two flops at 1 GHz. The pulse timer
  // ends on PULSE_END and starts from a state looked up from the width. The
  // restore timer runs once from RESTORE_START through the lead and the hold,
  // and each end is matched two periods early in three registered groups.
  localparam logic [4:0]  PULSE_END     = 5'b00001;
  localparam logic [10:0] RESTORE_START = 11'h001;

  function automatic logic [4:0] pulse_step(input logic [4:0] state);
    return {state[3:0], state[4] ^ state[2]};
  endfunction

  function automatic logic [4:0] pulse_back(input logic [4:0] state);
    return {state[0] ^ state[3], state[4:1]};
  endfunction

  function automatic logic [10:0] restore_step(input logic [10:0] state);
    return {state[9:0], state[10] ^ state[8]};
  endfunction

  function automatic logic [10:0] restore_after(input int periods);
    logic [10:0] state = RESTORE_START;
    for (int step = 0; step < periods; step++) state = restore_step(state);
    return state;
  endfunction

  // state of the pulse timer as the pulse begins, for widths 0 to 31
  function automatic logic [159:0] pulse_starts();
    logic [159:0] table_bits = '0;
    logic [4:0]   state      = PULSE_END;
    for (int width = 1; width < 32; width++) begin
      state = pulse_back(state);
      table_bits[width * 5 +: 5] = state;
    end
    return table_bits;
  endfunction

  localparam logic [159:0] PULSE_START    = pulse_starts();
  localparam logic [4:0]   PULSE_BEFORE   = pulse_back(PULSE_END);
  localparam logic [10:0]  LEAD_MATCH     = restore_after(RESTORE_LEAD - 3);
  localparam logic [10:0]  HOLD_MATCH     = restore_after(RESTORE_LEAD + RESTORE_HOLD - 3);

  // A width of zero selects the default (25 SET, 12 RESET) rather than a
  // zero-width pulse or a stall, because an unloaded trim field reads zero.
  function automatic logic [4:0] pulse_start(input logic [4:0] width, input logic [4:0] fallback);
    logic [4:0] used;
    used = (width == 5'd0) ? fallback : width;
    return PULSE_START[used * 5 +: 5];
  endfunction

  // --------------------------------------------------------------------------
  // state
  // --------------------------------------------------------------------------
  // One flop a step: idle with the array off (after reset) or on; lead and
  // hold of the restore; arm, which raises nv_store one period before the
  // first word is addressed; then setup, pulse and gap of every word's RESET
  // and SET.
  logic        idle_off, idle_on;
  logic        lead, hold, arm, setup1, setup2, pulse, gap1, gap2;
  logic        phase;
  logic        power_off;
  logic [3:0]  word, word_plus, word_next;
  logic        last_word;
  logic [4:0]  pulse_timer, set_start, reset_start, set_table, reset_table;
  logic        pulse_end;
  logic [10:0] restore_timer;
  logic [2:0]  lead_match, hold_match;
  logic        lead_end, hold_end;

  logic        start_store, start_restore, store_done;

  assign start_store   = idle_on && store_req;
  assign start_restore = idle_off && restore_req;
  assign store_done    = gap2 && last_word && phase;
  assign word_next     = gap2 ? word_plus : word;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle_off <= 1'b1;
      idle_on  <= 1'b0;
      lead   <= 1'b0;
      hold   <= 1'b0;
      arm    <= 1'b0;
      setup1 <= 1'b0;
      setup2 <= 1'b0;
      pulse  <= 1'b0;
      gap1   <= 1'b0;
      gap2   <= 1'b0;
    end else begin
      idle_off <= idle_off && !restore_req;
      idle_on  <= (idle_on && !store_req) || (store_done && !power_off);
      lead   <= start_restore || (lead && !lead_end);
      hold   <= (lead && lead_end) || (hold && !hold_end);
      arm    <= start_store || (hold && hold_end);
      setup1 <= arm || (gap2 && !store_done);
      setup2 <= setup1;
      pulse  <= setup2 || (pulse && !pulse_end);
      gap1   <= pulse && pulse_end;
      gap2   <= gap1;
    end
  end

  // Word and phase. The widths are looked up a period before use and taken
  // as an operation starts, then held until it ends.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= 1'b0;
      power_off   <= 1'b0;
      word        <= 4'd0;
      word_plus   <= 4'd1;
      last_word   <= 1'b0;
      set_table   <= pulse_start(SET_DEFAULT, SET_DEFAULT);
      reset_table <= pulse_start(RESET_DEFAULT, RESET_DEFAULT);
      set_start   <= pulse_start(SET_DEFAULT, SET_DEFAULT);
      reset_start <= pulse_start(RESET_DEFAULT, RESET_DEFAULT);
    end else begin
      phase     <= phase ^ (gap2 && last_word);
      power_off <= idle_on || (power_off && !idle_off);
      word      <= word_next;
      word_plus <= word + 4'd1;
      last_word <= (word == 4'd15);
      set_table   <= pulse_start(set_cycles, SET_DEFAULT);
      reset_table <= pulse_start(reset_cycles, RESET_DEFAULT);
      if (idle_on || idle_off) begin
        set_start   <= set_table;
        reset_start <= reset_table;
      end
    end
  end

  // timers; each rests at its start state while it does not run
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pulse_timer   <= pulse_start(RESET_DEFAULT, RESET_DEFAULT);
      pulse_end     <= 1'b0;
      restore_timer <= RESTORE_START;
      lead_match    <= 3'b000;
      hold_match    <= 3'b000;
      lead_end      <= 1'b0;
      hold_end      <= 1'b0;
    end else begin
      if (setup2 || pulse) pulse_timer <= pulse_step(pulse_timer);
      else                 pulse_timer <= phase ? set_start : reset_start;
      pulse_end <= (setup2 || pulse) && (pulse_timer == PULSE_BEFORE);

      if (lead || hold) restore_timer <= restore_step(restore_timer);
      else              restore_timer <= RESTORE_START;
      lead_match <= {restore_timer[10:8] == LEAD_MATCH[10:8],
                     restore_timer[7:4]  == LEAD_MATCH[7:4],
                     restore_timer[3:0]  == LEAD_MATCH[3:0]};
      hold_match <= {restore_timer[10:8] == HOLD_MATCH[10:8],
                     restore_timer[7:4]  == HOLD_MATCH[7:4],
                     restore_timer[3:0]  == HOLD_MATCH[3:0]};
      lead_end   <= lead && (&lead_match);
      hold_end   <= hold && (&hold_match);
    end
  end

  // --------------------------------------------------------------------------
  // outputs
  // --------------------------------------------------------------------------
  // Every pin comes straight from a flop, so that no decode glitch reaches a
  // tie, the header or the row decoder. The address follows the host one
  // period late while idle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      nv_store   <= 1'b0;
      nv_set     <= 1'b0;
      nv_reset   <= 1'b0;
      nv_restore <= 1'b0;
      busy       <= 1'b0;
      off_ready  <= 1'b0;
      addr       <= 4'd0;
    end else begin
      nv_store   <= start_store || (hold && hold_end) || (nv_store && !store_done);
      nv_set     <= (setup2 && phase) || (nv_set && !pulse_end);
      nv_reset   <= (setup2 && !phase) || (nv_reset && !pulse_end);
      nv_restore <= start_restore || (nv_restore && !(hold && hold_end));
      busy       <= start_store || start_restore || (busy && !store_done);
      off_ready  <= off_ready || (store_done && power_off);
      addr       <= busy ? word_next : host_addr;
    end
  end

  // header enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pwr_en <= 1'b0;
    else        pwr_en <= (lead && lead_end) || (pwr_en && !(store_done && power_off));
  end

endmodule
