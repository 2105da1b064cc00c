# Search logic on the phie fall, every port facing the analog section

set period 35.05
create_clock -name phie -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks phie]
set_clock_uncertainty -hold 0.1 [get_clocks phie]

# dec comes from the comparator's SR latch, which decides in the first half of the slot
set_input_delay -clock phie -clock_fall [expr {0.5 * $period}] [get_ports dec]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {dec rst_n}]

# The switch drivers act at the slot start, 3.7 ns after the phie fall, so every output
# must settle within 3 ns of the fall.
set_output_delay -clock phie -clock_fall -max [expr {$period - 3.0}] [all_outputs]
set_output_delay -clock phie -clock_fall -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# rst_n is asynchronous and the logic synchronises its release
set_false_path -from [get_ports rst_n]
