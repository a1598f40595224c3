# ----------------------------------------------------------------------------
# constraint.sdc    Clocks and interface timing of trim_reg
# ----------------------------------------------------------------------------

current_design trim_reg

# ---- clocks -----------------------------------------------------------------

set clk_period 100.0

create_clock -name trim_sclk -period $clk_period -waveform {0 50} [get_ports trim_sclk]

# trim_senb clocks the code register and is data to the shift side. Its
# edges are placed so that every path between the two clocks gets 25 to 50 ns,
# well inside the 100 ns from the last trim_sclk edge that the host must keep.
create_clock -name trim_senb -period $clk_period -waveform {50 75} [get_ports trim_senb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold  0.1 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- derates ----------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- inputs and outputs -----------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# trim_sdi settles 20 ns before a rising trim_sclk edge and holds 10 ns after.
set_input_delay -clock trim_sclk -max [expr {$clk_period - 20.0}] [get_ports trim_sdi]
set_input_delay -clock trim_sclk -min 10.0 [get_ports trim_sdi]

# The enables feed static DAC switches and only need to settle within a cycle.
set_output_delay -clock trim_senb -max 0.0 [all_outputs]
set_output_delay -clock trim_senb -min 0.0 [all_outputs]

# The resets are released asynchronously while the host is idle. Their
# release is bounded rather than cut, and has no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {trim_rstn por_n}]
set_false_path -hold -from [get_ports {trim_rstn por_n}]
