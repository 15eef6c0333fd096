# ----------------------------------------------------------------------
# constraint.sdc    Timing constraints of the conversion controller
# ----------------------------------------------------------------------

source /opt/signoff/sdc.tcl

current_design lairs_ctrl

# Clock
# The 6 MHz stretch clock is the faster of the two, so closing at its
# period covers the 4 MHz one as well.
set clk_period  166.67
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# Derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port electricals
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 [all_outputs]

# Port delays
# Once the tree is built, the delays count from the register nearest the
# mean clock arrival, so that the tree latency doesn't eat the budget.
# The least delays are zero to keep hold repair on every port path.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$clk_period * $io_fraction}] $inputs
set_input_delay  {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_fraction}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
