// ============================================================================
// sequencer_cosim.sv : nvsram_sequencer as one ngspice d_cosim instance
// ============================================================================

// The shim counts time in units of the top module: unit and precision are
// kept equal so that Icarus and ngspice agree on the time of every edge.
`timescale 1ps / 1ps

module sequencer_cosim (
  input  logic [6:0]  bench,
  output logic [10:0] macro
);

  // --------------------------------------------------------------------------
  // bench side
  // --------------------------------------------------------------------------
  logic       rst_n, store_req, restore_req;
  logic [3:0] host_addr;

  assign {host_addr, restore_req, store_req, rst_n} = bench;

  // The 1 GHz clock is made here. From a SPICE or XSPICE source it would
  // put two time points a nanosecond into the whole run; inside Icarus only
  // the outputs' edges reach the analog side. Rising edges fall half-way
  // between whole nanoseconds, away from the bench's own edges.
  logic clk = 1'b0;

  always #500 clk = ~clk;

  // --------------------------------------------------------------------------
  // sequencer
  // --------------------------------------------------------------------------
  logic [3:0] addr;
  logic       nv_store, nv_set, nv_reset, nv_restore, pwr_en, busy, off_ready;

  nvsram_sequencer sequencer (
    .clk, .rst_n, .store_req, .restore_req,
    .set_cycles   (5'd25),
    .reset_cycles (5'd12),
    .host_addr,
    .addr, .nv_store, .nv_set, .nv_reset, .nv_restore, .pwr_en, .busy, .off_ready
  );

  // The run begins where the restore after power-up ends: idle, with the
  // header on. Only a restore brings the sequencer there, and that restore
  // with its store would add 2 us to every run, so its idle-on state is
  // loaded by name through the bench's opening reset and then released; the
  // flops hold it. A renamed flop stops the build rather than the run.
  initial begin
    force sequencer.idle_on  = 1'b1;
    force sequencer.idle_off = 1'b0;
    force sequencer.pwr_en   = 1'b1;
    @(posedge rst_n);
    @(posedge clk);
    #1;
    release sequencer.idle_on;
    release sequencer.idle_off;
    release sequencer.pwr_en;
  end

  // --------------------------------------------------------------------------
  // progress
  // --------------------------------------------------------------------------
  // A line in the ngspice log every 100 ns of the run, which make cycle shows
  // while the run goes on. Like the clock it moves no output, so it adds no
  // analog time point.
  always #100000 $display("progress: %0d ns", $time / 1000);

  // pwr_en leaves inverted: d_cosim starts every output at 0
  assign macro = {off_ready, busy, ~pwr_en, nv_restore, nv_reset, nv_set, nv_store, addr};

endmodule
