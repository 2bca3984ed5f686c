* ==============================================================================
* dsm_ctrl.spice              Generated from rtl/dsm_ctrl.sv, do not edit
* ==============================================================================
* Written by synth/dsm_ctrl.ys and synth/json_to_spice.py from rtl/dsm_ctrl.sv.
* Rebuild it from the source instead of editing this file.

.subckt dsm_ctrl clk rst_n range_in decision int_reset range_slow bs bs_valid VDDD VSSD
Xbs bs clk decision rst_sync_n VDDD VSSD sg13g2_dfrbpq_1
Xbs_valid bs_valid clk stage_3 rst_n VDDD VSSD sg13g2_dfrbpq_1
Xint_reset int_reset stage_3 VDDD VSSD sg13g2_inv_1
Xlogic_one logic_one VDDD VSSD sg13g2_tiehi
Xrange_slow range_slow range_in VDDD VSSD sg13g2_buf_1
Xrst_sync_n rst_sync_n clk stage_0 rst_n VDDD VSSD sg13g2_dfrbpq_1
Xstage_0 stage_0 clk logic_one rst_n VDDD VSSD sg13g2_dfrbpq_1
Xstage_2 stage_2 clk rst_sync_n rst_n VDDD VSSD sg13g2_dfrbpq_1
Xstage_3 stage_3 clk stage_2 rst_n VDDD VSSD sg13g2_dfrbpq_1
.ends dsm_ctrl
