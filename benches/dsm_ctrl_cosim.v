// =============================================================================
// dsm_ctrl_cosim.v            Control logic as seen by the loop testbenches
// =============================================================================

`timescale 1ps/1ps

module dsm_ctrl_cosim (
  input  wire clk,
  input  wire rst_n,
  input  wire range_in,
  input  wire decision,
  output wire int_reset,
  output wire range_slow,
  output wire bs,
  output wire bs_valid
);

  // ---------------------------------------------------------------------------
  // Reset arming
  // ---------------------------------------------------------------------------

  // An input held low from time zero gives Verilog no edge, so the asynchronous
  // reset would never be seen. A 20 ps high pulse at the start gives it one, and
  // an unknown pin level counts as reset.
  reg  kick = 1'b1;
  wire rst_n_armed = kick | (rst_n === 1'b1);

  initial #20 kick = 1'b0;

  // ---------------------------------------------------------------------------
  // Control logic
  // ---------------------------------------------------------------------------

  dsm_ctrl core (
    .clk        (clk),
    .rst_n      (rst_n_armed),
    .range_in   (range_in),
    .decision   (decision),
    .int_reset  (int_reset),
    .range_slow (range_slow),
    .bs         (bs),
    .bs_valid   (bs_valid)
  );

endmodule
