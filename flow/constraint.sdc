# ==============================================================================
# constraint.sdc                Timing constraints of the control logic
# ==============================================================================

current_design dsm_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# The fast range binds (12.8 MHz against 3.2 MHz)
create_clock -name clk -period 78.125 [get_ports clk]
set period [get_property [get_clocks clk] period]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5% on every cell and net delay, clock and data, at each corner
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# int_reset and range_slow each carry 60 fF of estimated wire in the top cell
set_load 0.06 [get_ports {int_reset range_slow}]
set_load 0.02 [get_ports {bs bs_valid}]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# decision: the retiming latch opens on the falling edge and passes the bit within its 1 ns budget
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports decision]

# rst_n: released with no relation to clk, so a quarter period of input delay only bounds its own path into stage[0]
set_input_delay -clock clk -max [expr {0.25 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# The later stages hold 0 at D when rst_n rises, so a late release there
# changes nothing. stage[0] takes the release and stage[1] resolves it. An
# empty pin list would make the exception cover every path from rst_n.
set later_stages [get_pins {stage[1]*/RESET_B stage[2]*/RESET_B stage[3]*/RESET_B stage[4]*/RESET_B}]
if {[llength $later_stages] != 4} {
    error "found [llength $later_stages] reset pins of stage 1 to 4, expected 4"
}
set_false_path -from [get_ports rst_n] -to $later_stages

# A release close to an edge can miss removal as well as recovery, and the
# synchroniser absorbs either
set_false_path -hold -from [get_ports rst_n]

# range_in: static and changed only in reset; a bound well inside one cycle keeps the path timed
set_max_delay 5.0 -from [get_ports range_in] -to [get_ports range_slow]
set_false_path -hold -from [get_ports range_in] -to [get_ports range_slow]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# bs, bs_valid: sampled on the next rising edge past the output pad, which takes half the period
set_output_delay -clock clk -max [expr {0.5 * $period}] [get_ports {bs bs_valid}]
set_output_delay -clock clk -min 0.0 [get_ports {bs bs_valid}]

# int_reset: the reset switches must have opened before the falling edge starts the first DAC pulse
set_output_delay -clock clk -max [expr {0.5 * $period}] [get_ports int_reset]
set_output_delay -clock clk -min 0.0 [get_ports int_reset]
