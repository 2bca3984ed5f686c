// =============================================================================
// dsm_ctrl.sv                 Modulator reset, range and bitstream control
// =============================================================================

module dsm_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic range_in,
  input  logic decision,
  output logic int_reset,
  output logic range_slow,
  output logic bs,
  output logic bs_valid
);

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------

  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= '0;
    else        sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // ---------------------------------------------------------------------------
  // Integrator reset and valid flag
  // ---------------------------------------------------------------------------

  // The released reset shifts through four stages before int_reset drops, and
  // a fifth stage raises bs_valid together with the first bitstream sample.
  logic [4:0] stage;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) stage <= '0;
    else             stage <= {stage[3:0], rst_sync_n};

  assign int_reset = ~stage[3];
  assign bs_valid  = stage[4];

  // ---------------------------------------------------------------------------
  // Bitstream register
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) bs <= 1'b0;
    else             bs <= decision;

  // Left unregistered so that the range is defined in reset with no clock
  assign range_slow = range_in;

endmodule
