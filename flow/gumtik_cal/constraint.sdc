# Gumtik calibration logic constraints

set clk_period 10.0
set half_period [expr {$clk_period / 2}]
set thermometer [get_ports {therm[*]}]
set trim_codes [get_ports {trim[*]}]

# Define the converter clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n recal}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $thermometer
set_load 0.02 [concat $trim_codes [get_ports done]]
set_load 0.05 [get_ports cal]

# Bound the reset release
# Hold only the wire of rst_n, to half a period: the synchroniser takes in a
# release at any time, so the port has no clock and no removal check.
set_max_delay $half_period -ignore_clock_latency -from [get_ports rst_n]

# Bound recal from the system
# latest: half the period outside
set_input_delay -clock clk -max $half_period [get_ports recal]
# earliest: straight after the rise
set_input_delay -clock clk -min 0.0 [get_ports recal]

# Time therm against the falling edge
# latest: constrained arrival, 3.0 ns after the rise
# At slow_cold therm settles later for an input near a threshold: the setup
# slack holds for this constrained arrival only.
set_input_delay -clock clk -max 3.0 $thermometer
# Count the earliest change from the rise that launches the next decision: the
# latches hold the last one until 0.5 ns after the falling edge, 4.5 ns before that rise.
set_input_delay -clock clk -min [expr {0.5 + $half_period - $clk_period}] $thermometer

# Settle cal, trim and done in the first half cycle
# latest: 4 ns after the rise
set_output_delay -clock clk -max [expr {$clk_period - 4.0}] [concat $trim_codes [get_ports {cal done}]]
# earliest: held until the rise
set_output_delay -clock clk -min 0.0 [concat $trim_codes [get_ports {cal done}]]
