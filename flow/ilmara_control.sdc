# ------------------------------------------------------------------------------
# ilmara_control.sdc: serial interface timing of the controller
# ------------------------------------------------------------------------------
current_design ilmara_control

# clock
set clk_period 20.0
create_clock -name sclk -period $clk_period [get_ports sclk]
set_clock_uncertainty -setup 0.25 [get_clocks sclk]
set_clock_uncertainty -hold  0.10 [get_clocks sclk]

# tester side
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# sdi, load and the release of rst_n: 5 ns setup and 5 ns hold at the pins
set serial_inputs [get_ports {sdi load rst_n}]
set_input_delay -clock sclk -max [expr {$clk_period - 5.0}] $serial_inputs
set_input_delay -clock sclk -min 5.0                        $serial_inputs

# trim_in is static in use. It gets a quarter period so that the bypass mux to
# trim is timed against the output budget below.
set_input_delay -clock sclk -max 5.0 [get_ports {trim_in[*]}]
set_input_delay -clock sclk -min 0.0 [get_ports {trim_in[*]}]

# level shifter inputs: settled 5 ns after the sclk edge
set_output_delay -clock sclk -max 5.0 [all_outputs]
set_output_delay -clock sclk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
