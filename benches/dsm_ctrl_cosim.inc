* ==============================================================================
* dsm_ctrl_cosim.inc            Control logic through d_cosim and Icarus
* ==============================================================================
* Stands in for the cells of spice/dsm_ctrl.spice in the loop benches. The
* startup bench keeps the cells as transistors.

.subckt dsm_ctrl clk rst_n range_in decision int_reset range_slow bs bs_valid VDDD VSSD

* ------------------------------------------------------------------------------
* Input pin loads
* ------------------------------------------------------------------------------
* Pin capacitances of the typical library: six CLK pins of sg13g2_dfrbpq_1,
* five RESET_B pins, one D pin and the A pin of sg13g2_buf_1.
cpinclk   clk      VSSD 16.6f
cpinrst   rst_n    VSSD 25.4f
cpinrange range_in VSSD 2.3f
cpindec   decision VSSD 1.4f

* ------------------------------------------------------------------------------
* Bridges and the Verilog model
* ------------------------------------------------------------------------------
* d_cosim and the bridges default to 1 ns of delay. Here d_cosim adds the
* 200 ps clock to output of sg13g2_dfrbpq_1 (typical library), and the output
* bridges its 100 ps edges. The wrapper has no delays of its own, because Icarus
* cannot step back when ngspice rejects a time point past an output that it
* has already made, and reports a time reversal error. The outputs switch
* between fixed levels, since scaling them by the supply through B sources
* multiplied the Newton iterations.
abin [clk rst_n range_in decision] [clk_d rst_n_d range_d decision_d] logic_in
.model logic_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-12 fall_delay=1e-12)

acosim [clk_d rst_n_d range_d decision_d] [int_reset_d range_slow_d bs_d bs_valid_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm_ctrl_cosim.vvp"] delay=200e-12

aout [int_reset_d range_slow_d bs_d bs_valid_d] [int_reset range_slow bs bs_valid] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p)

.ends dsm_ctrl
