// ============================================================================
// nvsram_sequencer_tb.sv : self-checking testbench against a pin model
// ============================================================================
`timescale 1ns / 1ps

module nvsram_sequencer_tb;

  // --------------------------------------------------------------------------
  // pins
  // --------------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n;
  logic       store_req = 1'b0;
  logic       restore_req = 1'b0;
  logic [4:0] set_cycles = 5'd25;
  logic [4:0] reset_cycles = 5'd12;
  logic [3:0] host_addr = 4'd0;
  logic [3:0] addr;
  logic       nv_store, nv_set, nv_reset, nv_restore, pwr_en, busy, off_ready;

  always #0.5 clk = ~clk;

  nvsram_sequencer dut (
    .clk, .rst_n, .store_req, .restore_req, .set_cycles, .reset_cycles, .host_addr,
    .addr, .nv_store, .nv_set, .nv_reset, .nv_restore, .pwr_en, .busy, .off_ready
  );

  // --------------------------------------------------------------------------
  // reference model
  // --------------------------------------------------------------------------
  // The model walks the pin events of each operation in the order the macro
  // expects them, counted in clk edges from the edge that takes the request.
  localparam int WORDS        = 16;
  localparam int SETUP_EDGES  = 2;
  localparam int GAP_EDGES    = 2;
  localparam int LEAD_EDGES   = 51;
  localparam int HOLD_EDGES   = 1200;

  logic [3:0] model_word;
  logic       model_store, model_set, model_reset, model_restore;
  logic       model_pwr_en, model_busy, model_off_ready;
  int         stores_seen, restores_seen, resets_seen;

  task automatic model_clear();
    model_word      = 4'd0;
    model_store     = 1'b0;
    model_set       = 1'b0;
    model_reset     = 1'b0;
    model_restore   = 1'b0;
    model_pwr_en    = 1'b0;
    model_busy      = 1'b0;
    model_off_ready = 1'b0;
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // A pulse takes its width from the pins as they stood three edges before
  // the edge that starts it; element k holds the pins k edges back.
  logic [4:0] set_history [4];
  logic [4:0] reset_history [4];

  function automatic int set_length();
    return (set_history[3] == 5'd0) ? 25 : int'(set_history[3]);
  endfunction

  function automatic int reset_length();
    return (reset_history[3] == 5'd0) ? 12 : int'(reset_history[3]);
  endfunction

  // nv_store rises one period before the first word is addressed
  task automatic model_store_all(input bit then_off);
    model_busy  = 1'b1;
    model_store = 1'b1;
    model_word  = 4'd0;
    edges(1);

    // RESET of every word
    for (int word = 0; word < WORDS; word++) begin
      model_word = 4'(word);
      edges(SETUP_EDGES);
      model_reset = 1'b1;
      edges(reset_length());
      model_reset = 1'b0;
      edges(GAP_EDGES);
    end

    // SET of every word
    for (int word = 0; word < WORDS; word++) begin
      model_word = 4'(word);
      edges(SETUP_EDGES);
      model_set = 1'b1;
      edges(set_length());
      model_set = 1'b0;
      edges(GAP_EDGES);
    end

    model_store = 1'b0;
    model_busy  = 1'b0;
    model_word  = 4'd0;
    stores_seen++;
    if (then_off) begin
      model_pwr_en    = 1'b0;
      model_off_ready = 1'b1;
    end
  endtask

  task automatic model_restore_all();
    model_busy    = 1'b1;
    model_restore = 1'b1;
    model_word    = 4'd0;
    edges(LEAD_EDGES);
    model_pwr_en = 1'b1;
    edges(HOLD_EDGES);
    model_restore = 1'b0;
    restores_seen++;
    model_store_all(1'b0);
  endtask

  task automatic model_run();
    forever begin
      @(posedge clk);
      if (store_req && model_pwr_en)
        model_store_all(1'b1);
      else if (restore_req && !model_pwr_en && !model_off_ready)
        model_restore_all();
    end
  endtask

  // reset stops the model wherever it stands
  initial forever begin
    model_clear();
    wait (rst_n === 1'b1);
    fork
      model_run();
      @(negedge rst_n);
    join_any
    disable fork;
    resets_seen++;
  end

  // --------------------------------------------------------------------------
  // checker
  // --------------------------------------------------------------------------
  // Pins are compared 0.1 ns before each rising edge. A failure is counted
  // where a pin departs from the model, not in every cycle that it stays
  // away, so that one slip reads as one failure per pin. The address is a
  // register: it shows the word if the sequencer was busy in the period
  // before, else the host address of that period, and zero from reset until
  // the first edge after it.
  localparam int PINS = 8;
  string         pin_names [PINS] = '{"addr", "nv_store", "nv_set", "nv_reset",
                                      "nv_restore", "pwr_en", "busy", "off_ready"};
  int            failures = 0;
  bit [PINS-1:0] apart = '0;
  logic          busy_before = 1'b0;
  logic [3:0]    host_before = 4'd0;
  bit            clocked = 1'b0;

  task automatic compare(input int pin, input logic [3:0] seen, input logic [3:0] expected);
    if (seen !== expected) begin
      if (!apart[pin]) begin
        failures++;
        $display("FAIL %0.1f ns: %s = %0d, model %0d", $realtime, pin_names[pin], seen, expected);
      end
      apart[pin] = 1'b1;
    end else begin
      apart[pin] = 1'b0;
    end
  endtask

  always @(negedge clk) begin
    #0.4;
    compare(0, addr, (!clocked || rst_n !== 1'b1) ? 4'd0 : busy_before ? model_word : host_before);
    compare(1, {3'd0, nv_store}, {3'd0, model_store});
    compare(2, {3'd0, nv_set}, {3'd0, model_set});
    compare(3, {3'd0, nv_reset}, {3'd0, model_reset});
    compare(4, {3'd0, nv_restore}, {3'd0, model_restore});
    compare(5, {3'd0, pwr_en}, {3'd0, model_pwr_en});
    compare(6, {3'd0, busy}, {3'd0, model_busy});
    compare(7, {3'd0, off_ready}, {3'd0, model_off_ready});
    busy_before = model_busy;
    host_before = host_addr;
    clocked     = (rst_n === 1'b1);
    for (int back = 3; back > 0; back--) begin
      set_history[back]   = set_history[back - 1];
      reset_history[back] = reset_history[back - 1];
    end
    set_history[0]   = set_cycles;
    reset_history[0] = reset_cycles;
  end

  // --------------------------------------------------------------------------
  // stimulus
  // --------------------------------------------------------------------------
  // Inputs move on the falling edge, the asynchronous reset half way between
  // edges. The host address changes every cycle, so that the idle pass-through
  // and the store's own address are both seen.
  int seed = 7;
  int address_seed = 11;

  always @(negedge clk) host_addr <= 4'($unsigned($random(address_seed)));

  function automatic int draw(input int range);
    return int'($unsigned($random(seed)) % range);
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic request_store();
    @(negedge clk) store_req <= 1'b1;
    @(negedge clk) store_req <= 1'b0;
  endtask

  task automatic request_restore();
    @(negedge clk) restore_req <= 1'b1;
    @(negedge clk) restore_req <= 1'b0;
  endtask

  task automatic apply_reset(input int length);
    @(negedge clk);
    #0.25 rst_n = 1'b0;
    cycles(length);
    rst_n = 1'b1;
  endtask

  // a hang counts as a failure and is cleared by a reset
  task automatic wait_idle(input int limit);
    int waited;

    waited = 0;
    cycles(2);
    while (busy === 1'b1 && waited < limit) begin
      cycles(1);
      waited++;
    end
    if (waited >= limit) begin
      failures++;
      $display("FAIL %0.1f ns: busy for more than %0d cycles", $realtime, limit);
      apply_reset(3);
    end
  endtask

  task automatic set_widths(input int set_width, input int reset_width);
    @(negedge clk);
    set_cycles   <= 5'(set_width);
    reset_cycles <= 5'(reset_width);
  endtask

  // restore with its store, then a store to power-off, then reset
  task automatic power_cycle(input int set_width, input int reset_width);
    set_widths(set_width, reset_width);
    request_restore();
    wait_idle(4000);
    cycles(5);
    request_store();
    wait_idle(4000);
    cycles(20);
    apply_reset(4);
    cycles(3);
  endtask

  // reset a given number of cycles after a restore request
  task automatic reset_in_restore(input int after);
    request_restore();
    cycles(after);
    apply_reset(3);
    cycles(4);
  endtask

  // reset a given number of cycles after a store request, from idle with
  // pwr_en high (a restore is run first)
  task automatic reset_in_store(input int after);
    request_restore();
    wait_idle(4000);
    cycles(3);
    request_store();
    cycles(after);
    apply_reset(3);
    cycles(4);
  endtask

  // longest operation at the widest pins, plus margin
  localparam int LIMIT = LEAD_EDGES + HOLD_EDGES + 2 * WORDS * (31 + 4) + 100;

  // Cycles from a request to a reset: in a restore at the default widths,
  // lead, pwr_en edge, hold, store start, address setup, RESET, gap, SET and
  // the last gap; in a store requested by the host, the same and the off
  // state after it.
  int restore_resets [23] = '{1, 10, 49, 50, 51, 700, 1249, 1250, 1251, 1252, 1253, 1260,
                              1264, 1265, 1266, 1506, 1507, 1509, 1520, 1534, 1969,
                              1970, 1971};
  int store_resets [16] = '{0, 1, 2, 3, 14, 15, 100, 256, 257, 259, 300, 719, 720, 721,
                            722, 760};

  initial begin
    int set_width, reset_width, after;

    // reset from time zero, released on a falling edge
    rst_n <= 1'b0;
    cycles(5);
    rst_n = 1'b1;
    cycles(5);

    // requests the idle state must refuse: store with the array off
    request_store();
    cycles(20);

    // restore and its store at the default widths, with requests while busy
    request_restore();
    cycles(30);
    request_store();
    cycles(100);
    request_restore();
    cycles(1140);
    request_store();
    cycles(40);
    request_restore();
    wait_idle(LIMIT);

    // restore refused with pwr_en high, then store and power off
    request_restore();
    cycles(10);
    request_store();
    cycles(300);
    request_restore();
    request_store();
    wait_idle(LIMIT);

    // off until reset: requests are refused
    cycles(10);
    request_restore();
    cycles(10);
    request_store();
    cycles(10);
    apply_reset(2);
    cycles(3);

    // widths: zero selects the defaults, then short, long and swapped ones
    power_cycle(0, 0);
    power_cycle(0, 7);
    power_cycle(3, 0);
    power_cycle(1, 1);
    power_cycle(31, 31);
    power_cycle(12, 25);
    power_cycle(2, 30);

    // width pins that move during a store
    set_widths(20, 9);
    request_restore();
    cycles(1300);
    set_widths(4, 5);
    wait_idle(LIMIT);
    request_store();
    cycles(200);
    set_widths(0, 2);
    wait_idle(LIMIT);
    apply_reset(3);
    set_widths(25, 12);

    // widths that move together with the request
    set_widths(6, 4);
    cycles(3);
    @(negedge clk);
    set_cycles   <= 5'd9;
    reset_cycles <= 5'd3;
    restore_req  <= 1'b1;
    @(negedge clk) restore_req <= 1'b0;
    wait_idle(LIMIT);
    apply_reset(3);
    set_widths(25, 12);

    // width pins that change every period through a restore and its store
    fork
      begin
        request_restore();
        wait_idle(LIMIT);
      end
      repeat (2500) begin
        @(negedge clk);
        set_cycles   <= 5'(draw(32));
        reset_cycles <= 5'(draw(32));
      end
    join
    apply_reset(3);
    set_widths(25, 12);

    // reset in each state of a restore
    foreach (restore_resets[index])
      reset_in_restore(restore_resets[index]);

    // reset in each state of a store requested by the host, and while off
    foreach (store_resets[index])
      reset_in_store(store_resets[index]);

    // random widths, requests and resets
    for (int round = 0; round < 20; round++) begin
      set_width   = draw(32);
      reset_width = draw(32);
      after       = draw(2200);
      set_widths(set_width, reset_width);
      if (draw(2) == 1) request_store();
      request_restore();
      cycles(after);
      if (draw(3) == 0) request_store();
      cycles(draw(500));
      if (draw(2) == 1) apply_reset(1 + draw(4));
      wait_idle(LIMIT);
      cycles(5);
      request_store();
      wait_idle(LIMIT);
      apply_reset(2);
      cycles(2);
    end

    $display("checked %0d stores, %0d restores and %0d resets", stores_seen, restores_seen, resets_seen);
    $display("failures = %0d", failures);
    $finish;
  end

  // a run that never reaches its end must not print a count
  initial begin
    #2ms;
    $fatal(1, "testbench did not finish");
  end

endmodule
