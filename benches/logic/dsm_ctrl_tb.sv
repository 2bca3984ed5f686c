// =============================================================================
// dsm_ctrl_tb.sv              Self-checking testbench of the control logic
// =============================================================================

`timescale 1ns/1ps

module dsm_ctrl_tb;

  localparam realtime HALF   = 39.0625;
  localparam realtime PERIOD = 2.0 * HALF;
  localparam realtime GUARD  = 3.0;
  localparam int      SEED   = 6521;
  localparam int      PULSES = 80;

  logic clk      = 1'b0;
  logic rst_n;
  logic range_in = 1'b0;
  logic decision = 1'b0;
  wire  int_reset, range_slow, bs, bs_valid;

  integer decision_seed = SEED;
  integer pulse_seed    = SEED + 1;

  dsm_ctrl dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .range_in   (range_in),
    .decision   (decision),
    .int_reset  (int_reset),
    .range_slow (range_slow),
    .bs         (bs),
    .bs_valid   (bs_valid)
  );

  // ---------------------------------------------------------------------------
  // Clock and decisions
  // ---------------------------------------------------------------------------

  // Rising edges fall at HALF + n * PERIOD
  always #HALF clk = ~clk;

  always @(negedge clk) decision <= $random(decision_seed);

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  // edges counts the rising clock edges since rst_n last rose, up to five, and
  // is -1 while the state is unknown before the first reset.
  int   edges        = -1;
  logic expected_bs  = 1'bx;

  always @(negedge rst_n) begin
    edges       = 0;
    expected_bs = 1'b0;
  end

  always @(posedge clk)
    if (rst_n === 1'b1 && edges >= 0) begin
      expected_bs = (edges >= 2) ? decision : 1'b0;
      if (edges < 5) edges++;
    end

  function automatic logic expected_int_reset();
    if (edges < 0) return 1'bx;
    return edges < 4;
  endfunction

  function automatic logic expected_bs_valid();
    if (edges < 0) return 1'bx;
    return edges >= 5;
  endfunction

  // ---------------------------------------------------------------------------
  // Comparison
  // ---------------------------------------------------------------------------

  int checks   = 0;
  int failures = 0;

  task automatic compare(string moment, string port, logic actual, logic expected);
    if (expected !== 1'bx) begin
      checks++;
      if (actual !== expected) begin
        failures++;
        $display("mismatch at %0.3f ns, 1 ns after %s: %s is %b, model %b",
                 $realtime, moment, port, actual, expected);
      end
    end
  endtask

  task automatic compare_all(string moment);
    compare(moment, "int_reset",  int_reset,  expected_int_reset());
    compare(moment, "range_slow", range_slow, range_in);
    compare(moment, "bs",         bs,         expected_bs);
    compare(moment, "bs_valid",   bs_valid,   expected_bs_valid());
  endtask

  always @(posedge clk)   #1 compare_all("a rising clock edge");
  always @(negedge clk)   #1 compare_all("a falling clock edge");
  always @(negedge rst_n) #1 compare_all("rst_n fell");
  always @(range_in)      #1 compare_all("range_in changed");

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  // Stretches a delay so that it ends at least GUARD away from a rising edge.
  // rst_n released on the edge itself would be a metastable synchroniser, which
  // neither the RTL nor the model describes.
  function automatic realtime clear_of_rise(realtime delay);
    realtime since_rise;
    since_rise = $realtime + delay - HALF;
    since_rise = since_rise - PERIOD * $floor(since_rise / PERIOD);
    if (since_rise < GUARD)          return delay + GUARD - since_rise;
    if (since_rise > PERIOD - GUARD) return delay + PERIOD - since_rise + GUARD;
    return delay;
  endfunction

  // rst_n low for low_time, released, then held high for edges rising edges
  // and a further offset before the next step
  task automatic pulse(realtime low_time, int edges_after, realtime offset);
    rst_n = 1'b0;
    #(clear_of_rise(low_time)) rst_n = 1'b1;
    repeat (edges_after) @(posedge clk);
    #(clear_of_rise(offset));
  endtask

  function automatic int draw(int low, int high);
    return low + {$random(pulse_seed)} % (high - low + 1);
  endfunction

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  initial begin : stimulus
    realtime low_time;

    // Power-up, rst_n unknown until the pin settles low
    #0.1 rst_n = 1'b0;
    #(clear_of_rise(1.6 * PERIOD)) range_in = 1'b1;
    #(clear_of_rise(PERIOD))       range_in = 1'b0;
    #(clear_of_rise(PERIOD))       range_in = 1'b1;
    #(clear_of_rise(0.7 * PERIOD)) rst_n    = 1'b1;
    repeat (40) @(posedge clk);
    #20;

    // Short pulses against a running sequence
    pulse(5.0,                 20, 25.0);  // no clock edge while low
    pulse(60.0,                20, 10.0);  // one rising edge while low
    pulse(1.5 * PERIOD,        20, 50.0);
    pulse(2.0 * PERIOD + 7.0,  30, 12.0);
    pulse(7.3 * PERIOD,        25, 60.0);
    pulse(40.0 * PERIOD,       30, 33.0);

    // rst_n falls again after 0 to 6 edges of the sequence
    for (int count = 0; count <= 6; count++) begin
      pulse(2.4 * PERIOD, count, 30.0);
      pulse(3.2 * PERIOD, 12,    20.0);
    end

    // RANGE both ways during one reset
    rst_n = 1'b0;
    #(clear_of_rise(2.2 * PERIOD)) range_in = 1'b0;
    #(clear_of_rise(2.0 * PERIOD)) range_in = 1'b1;
    #(clear_of_rise(2.0 * PERIOD)) range_in = 1'b0;
    #(clear_of_rise(1.3 * PERIOD)) rst_n    = 1'b1;
    repeat (200) @(posedge clk);
    #15;

    // Random pulses, RANGE redrawn inside the longer ones
    repeat (PULSES) begin
      low_time = draw(1000, 900000) / 1000.0;
      rst_n = 1'b0;
      if (low_time > 2.0 * PERIOD) begin
        #(clear_of_rise(low_time / 2.0)) range_in = $random(pulse_seed);
        low_time = low_time / 2.0;
      end
      #(clear_of_rise(low_time)) rst_n = 1'b1;
      repeat (draw(0, 12)) @(posedge clk);
      #(clear_of_rise(draw(1000, 150000) / 1000.0));
    end

    rst_n = 1'b0;
    #(clear_of_rise(PERIOD)) rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #5;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // The run takes under 0.2 ms of simulated time
  initial begin
    #2_000_000;
    $display("stimulus did not finish within 2 ms");
    $fatal(1);
  end

endmodule
