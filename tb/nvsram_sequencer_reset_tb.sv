// ============================================================================
// nvsram_sequencer_reset_tb.sv : reset with the clock stopped, no unknowns
// ============================================================================
`timescale 1ns / 1ps

module nvsram_sequencer_reset_tb;

  // The clock never runs: only the asynchronous reset can set the flops, as
  // before VDD has risen far enough for the clock to start.
  logic       clk = 1'b0;
  logic       rst_n;
  logic       store_req = 1'b0;
  logic       restore_req = 1'b0;
  logic [4:0] set_cycles = 5'd25;
  logic [4:0] reset_cycles = 5'd12;
  logic [3:0] host_addr = 4'd0;
  logic [3:0] addr;
  logic       nv_store, nv_set, nv_reset, nv_restore, pwr_en, busy, off_ready;

  nvsram_sequencer dut (
    .clk, .rst_n, .store_req, .restore_req, .set_cycles, .reset_cycles, .host_addr,
    .addr, .nv_store, .nv_set, .nv_reset, .nv_restore, .pwr_en, .busy, .off_ready
  );

  int unknown_outputs = 0;

  task automatic check(input string when);
    logic [10:0] outputs;
    string       names [11] = '{"off_ready", "busy", "pwr_en", "nv_restore", "nv_reset",
                                "nv_set", "nv_store", "addr[0]", "addr[1]", "addr[2]",
                                "addr[3]"};

    outputs = {addr, nv_store, nv_set, nv_reset, nv_restore, pwr_en, busy, off_ready};
    for (int bit_index = 0; bit_index < 11; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("UNKNOWN %s: %s = %b", when, names[bit_index], outputs[bit_index]);
      end
    end
  endtask

  // Reset is asserted with a nonblocking assignment, so that its edge from
  // x at time zero reaches flops whose processes have started.
  initial begin
    rst_n <= 1'b0;

    #10;
    check("after 10 ns of reset");

    // requests and the host address move, the clock still stopped
    store_req   = 1'b1;
    restore_req = 1'b1;
    host_addr   = 4'd9;
    #10;
    check("with requests held");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
