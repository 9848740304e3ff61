# ---------------------------------------------------------------------------
# havel_capture.sdc  Timing constraints of the capture block
# ---------------------------------------------------------------------------

current_design havel_capture

# 50 MHz clock of the digital domain
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# firmware side, in the clock domain
set_input_delay  4.0 -clock clk [get_ports clear]
set_output_delay 4.0 -clock clk [get_ports {sticky count[*] level_up[*] level_dn[*]}]

# flag and the code bits come from the detector and rst_n from the power-on
# reset, all without a clock. Each enters through a two-stage synchroniser,
# so its paths are not timed.
set_false_path -from [get_ports {flag up[*] dn[*] rst_n}]

set_input_transition 0.2  [all_inputs]
set_load             0.01 [all_outputs]
