# trim_sar constraints, TCLK at 100 kHz

set clk_period 10000
create_clock -name tclk -period $clk_period [get_ports tclk]
set_clock_uncertainty 0.1 [get_clocks tclk]

# The analog loop gets most of the period. A new code passes the level
# shifters and the ladder, and the comparator must settle before BOD33 is
# sampled, so each half of that loop is given 40% of the period. TM, PD, TRIM
# and TCODE change or are read around the search, never against a TCLK edge,
# and share the same budget. The minimum delays are 0, the hardest case for hold.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_input_delay -clock tclk -max [expr {0.4 * $clk_period}] $inputs
set_input_delay -clock tclk -min 0 $inputs
set_output_delay -clock tclk -max [expr {0.4 * $clk_period}] $outputs
set_output_delay -clock tclk -min 0 $outputs

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
