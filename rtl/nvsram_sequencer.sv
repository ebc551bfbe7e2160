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

  // At the slow corner a flop's clock-to-output and setup leave about two
  // gates of a 1 ns period. Every decision is therefore made a period ahead
  // and held in a flop, and every next state below is a gate or two of flops.

  // --------------------------------------------------------------------------
  // timing, clk periods
  // --------------------------------------------------------------------------
  // a period over the macro's 50 ns, since the pins' buffers skew the edges
  localparam int         RESTORE_LEAD  = 51;
  localparam int         RESTORE_HOLD  = 1200;
  localparam logic [4:0] SET_DEFAULT   = 5'd25;
  localparam logic [4:0] RESET_DEFAULT = 5'd12;

  // --------------------------------------------------------------------------
  // timers
  // --------------------------------------------------------------------------
  // Both timers are maximal-length LFSRs (x^5 + x^3 + 1 and x^11 + x^9 + 1),
  // so that no carry chain lies between two flops. The pulse timer ends on
  // PULSE_END and starts from a state looked up from the width. The restore
  // timer runs once from RESTORE_START through the lead and the hold, and
  // each end is matched two periods early in three registered groups.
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

  localparam logic [159:0] PULSE_START  = pulse_starts();
  localparam logic [4:0]   PULSE_BEFORE = pulse_back(PULSE_END);
  localparam logic [10:0]  LEAD_MATCH   = restore_after(RESTORE_LEAD - 3);
  localparam logic [10:0]  HOLD_MATCH   = restore_after(RESTORE_LEAD + RESTORE_HOLD - 3);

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

  // flags, each set a period before it is used
  logic        phase, phase_ahead;
  logic        last_word;
  logic        power_off;
  logic        store_done, finish_off, finish_on;
  logic        pulse_run, pulse_end;
  logic        restore_run, lead_end, hold_end;

  logic [3:0]  word, word_plus;
  logic [4:0]  pulse_timer, pulse_first;
  logic [4:0]  set_table, reset_table;
  logic [10:0] restore_timer;
  logic [2:0]  lead_match, hold_match;

  logic        start_store, start_restore;

  assign start_store   = idle_on && store_req;
  assign start_restore = idle_off && restore_req;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle_off <= 1'b1;
      idle_on  <= 1'b0;
      lead     <= 1'b0;
      hold     <= 1'b0;
      arm      <= 1'b0;
      setup1   <= 1'b0;
      setup2   <= 1'b0;
      pulse    <= 1'b0;
      gap1     <= 1'b0;
      gap2     <= 1'b0;
    end else begin
      idle_off <= idle_off && !restore_req;
      idle_on  <= (idle_on && !store_req) || finish_on;
      lead     <= start_restore || (lead && !lead_end);
      hold     <= lead_end || (hold && !hold_end);
      arm      <= start_store || hold_end;
      setup1   <= arm || (gap2 && !store_done);
      setup2   <= setup1;
      pulse    <= setup2 || (pulse && !pulse_end);
      gap1     <= pulse_end;
      gap2     <= gap1;
    end
  end

  // --------------------------------------------------------------------------
  // words and phases
  // --------------------------------------------------------------------------
  // The word moves on as its gap begins, a period before the address shows
  // it. phase_ahead turns at the same time and chooses the next pulse width.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word        <= 4'd0;
      word_plus   <= 4'd1;
      last_word   <= 1'b0;
      phase       <= 1'b0;
      phase_ahead <= 1'b0;
      power_off   <= 1'b0;
      store_done  <= 1'b0;
      finish_off  <= 1'b0;
      finish_on   <= 1'b0;
    end else begin
      word        <= gap1 ? word_plus : word;
      word_plus   <= word + 4'd1;
      last_word   <= (word == 4'd15);
      phase       <= phase ^ (gap2 && last_word);
      phase_ahead <= phase_ahead ^ (gap1 && last_word);
      power_off   <= idle_on || (power_off && !idle_off);
      store_done  <= gap1 && last_word && phase;
      finish_off  <= gap1 && last_word && phase && power_off;
      finish_on   <= gap1 && last_word && phase && !power_off;
    end
  end

  // --------------------------------------------------------------------------
  // pulse timer
  // --------------------------------------------------------------------------
  // Each pulse takes its width from the pins as they stood three periods
  // before it begins: looked up, chosen by phase, then loaded. The timer rests
  // at the next pulse's start state and runs through the last setup period
  // and the pulse, so a pin that moves never cuts a pulse short.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      set_table   <= pulse_start(SET_DEFAULT, SET_DEFAULT);
      reset_table <= pulse_start(RESET_DEFAULT, RESET_DEFAULT);
      pulse_first <= pulse_start(RESET_DEFAULT, RESET_DEFAULT);
      pulse_timer <= pulse_start(RESET_DEFAULT, RESET_DEFAULT);
      pulse_run   <= 1'b0;
      pulse_end   <= 1'b0;
    end else begin
      set_table   <= pulse_start(set_cycles, SET_DEFAULT);
      reset_table <= pulse_start(reset_cycles, RESET_DEFAULT);
      pulse_first <= phase_ahead ? set_table : reset_table;
      pulse_timer <= pulse_run ? pulse_step(pulse_timer) : pulse_first;
      pulse_run   <= setup1 || (pulse_run && !pulse_end);
      pulse_end   <= pulse_run && (pulse_timer == PULSE_BEFORE);
    end
  end

  // --------------------------------------------------------------------------
  // restore timer
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restore_timer <= RESTORE_START;
      restore_run   <= 1'b0;
      lead_match    <= 3'b000;
      hold_match    <= 3'b000;
      lead_end      <= 1'b0;
      hold_end      <= 1'b0;
    end else begin
      restore_timer <= restore_run ? restore_step(restore_timer) : RESTORE_START;
      restore_run   <= start_restore || (restore_run && !hold_end);
      lead_match    <= {restore_timer[10:8] == LEAD_MATCH[10:8],
                        restore_timer[7:4]  == LEAD_MATCH[7:4],
                        restore_timer[3:0]  == LEAD_MATCH[3:0]};
      hold_match    <= {restore_timer[10:8] == HOLD_MATCH[10:8],
                        restore_timer[7:4]  == HOLD_MATCH[7:4],
                        restore_timer[3:0]  == HOLD_MATCH[3:0]};
      lead_end      <= lead && (&lead_match);
      hold_end      <= hold && (&hold_match);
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
      nv_store   <= start_store || hold_end || (nv_store && !store_done);
      nv_set     <= (setup2 && phase) || (nv_set && !pulse_end);
      nv_reset   <= (setup2 && !phase) || (nv_reset && !pulse_end);
      nv_restore <= start_restore || (nv_restore && !hold_end);
      busy       <= start_store || start_restore || (busy && !store_done);
      off_ready  <= off_ready || finish_off;
      addr       <= busy ? word : host_addr;
    end
  end

  // header enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pwr_en <= 1'b0;
    else        pwr_en <= lead_end || (pwr_en && !finish_off);
  end

endmodule
