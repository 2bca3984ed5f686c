// =============================================================================
// dsm_ctrl_reset_tb.sv        Control logic outputs in reset, clock stopped
// =============================================================================

`timescale 1ns/1ps

module dsm_ctrl_reset_tb;

  // CLK is held low for the whole run
  logic clk = 1'b0;

  // ---------------------------------------------------------------------------
  // Pin high at power-up, then pulled low
  // ---------------------------------------------------------------------------

  logic rst_n_late = 1'b1;
  logic range_late = 1'b0;
  wire  int_reset_late, range_slow_late, bs_late, bs_valid_late;

  dsm_ctrl dut_late (
    .clk        (clk),
    .rst_n      (rst_n_late),
    .range_in   (range_late),
    .decision   (1'b1),
    .int_reset  (int_reset_late),
    .range_slow (range_slow_late),
    .bs         (bs_late),
    .bs_valid   (bs_valid_late)
  );

  // ---------------------------------------------------------------------------
  // Pin low from power-up
  // ---------------------------------------------------------------------------

  // The test assumes that rst_n comes out of power-up unknown and settles low
  // 100 ps later, as a pin does while the supply ramps. In hardware the reset
  // is a level, but the RTL acts only on an edge of rst_n, and a net that is
  // low from time zero gives none.
  logic rst_n_early = 1'bx;
  logic range_early = 1'b1;
  wire  int_reset_early, range_slow_early, bs_early, bs_valid_early;

  dsm_ctrl dut_early (
    .clk        (clk),
    .rst_n      (rst_n_early),
    .range_in   (range_early),
    .decision   (1'b1),
    .int_reset  (int_reset_early),
    .range_slow (range_slow_early),
    .bs         (bs_early),
    .bs_valid   (bs_valid_early)
  );

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  int reads           = 0;
  int unknown_outputs = 0;
  int clock_edges     = 0;

  always @(clk) clock_edges++;

  task automatic read(string moment, string port, logic value);
    reads++;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown_outputs++;
      $display("unknown at %0.3f ns, %s: %s is %b", $realtime, moment, port, value);
    end
    else
      $display("read    at %0.3f ns, %s: %s is %b", $realtime, moment, port, value);
  endtask

  task automatic read_late(string moment);
    read({"high first, ", moment}, "int_reset",  int_reset_late);
    read({"high first, ", moment}, "range_slow", range_slow_late);
    read({"high first, ", moment}, "bs",         bs_late);
    read({"high first, ", moment}, "bs_valid",   bs_valid_late);
  endtask

  task automatic read_early(string moment);
    read({"low from power-up, ", moment}, "int_reset",  int_reset_early);
    read({"low from power-up, ", moment}, "range_slow", range_slow_early);
    read({"low from power-up, ", moment}, "bs",         bs_early);
    read({"low from power-up, ", moment}, "bs_valid",   bs_valid_early);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    #0.1 rst_n_early = 1'b0;
    #1   read_early("rst_n fell");

    #8.9 rst_n_late = 1'b0;
    #1   read_late("rst_n fell");

    #9 range_late = 1'b1;
       range_early = 1'b0;
    #1 read_late("range_in rose in reset");
       read_early("range_in fell in reset");

    #9 range_late = 1'b0;
       range_early = 1'b1;
    #1 read_late("range_in fell in reset");
       read_early("range_in rose in reset");

    if (clock_edges != 0) begin
      $display("clk moved %0d times", clock_edges);
      $fatal(1);
    end

    $display("reads = %0d", reads);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
