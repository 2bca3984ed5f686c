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
  // Reset sequence
  // ---------------------------------------------------------------------------

  // A released RST_N shifts a one along the chain. The first two stages are the
  // reset synchroniser, int_reset drops on the fourth rising edge after RST_N
  // rises, and bs_valid rises on the fifth with the first bitstream sample.
  logic [4:0] stage;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) stage <= '0;
    else        stage <= {stage[3:0], 1'b1};

  assign rst_sync_n = stage[1];
  assign int_reset  = ~stage[3];
  assign bs_valid   = stage[4];

  // ---------------------------------------------------------------------------
  // Bitstream register
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) bs <= 1'b0;
    else             bs <= decision;

  // Left unregistered so that the range is defined in reset with no clock
  assign range_slow = range_in;

endmodule
