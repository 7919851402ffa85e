# ==================================================================================================
# mul_loader.sdc  timing constraints of the serial weight loader
# ==================================================================================================
current_design mul_loader

# clock
# The platform's synthesis script reads the period from the variable clk_period.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drive and load
# Every input comes through a kit buffer, and each bit of w drives one level-shifting switch driver.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# port budgets
# The controller and the switch drivers share this clock, so the budgets count from the mean clock
# arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set data_inputs [get_ports {sdi ld rst_n}]
set_input_delay  {*}$outside -max 200.0 $data_inputs
set_input_delay  {*}$outside -min   0.0 $data_inputs
set_output_delay {*}$outside -max 200.0 [all_outputs]
set_output_delay {*}$outside -min   0.0 [all_outputs]
