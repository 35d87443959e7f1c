source /opt/signoff/sdc.tcl

current_design zifamp_cal

set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# bench drivers and analog loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# The comparator is strobed by cclk at the falling edge of clk, decides within
# 150 ns, and its SR latch holds q until the next strobe.
set_input_delay {*}$outside -clock_fall -max 150.0 [get_ports q]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports q]

# en is asynchronous to clk. At the first edge after its release only
# wait_count[0] can leave its reset value (0 to 1). Every other flop loads its
# reset value again, since wait_count[4:1] stay 0, search and done are low, and
# cclk_arm and g16_reg load step[2] and done & highgain, both low. A release
# close to that edge either counts it or not, which only stretches the 20-cycle
# wait by one cycle, so paths from en are false.
set_false_path -from [get_ports en]

# Every output must settle within 25 ns of the edge that launches it, which
# leaves the switches, the trim DAC and the comparator the rest of the half
# cycle. cclk is launched by both edges, so both capture it.
set settle 25.0
set outputs [all_outputs]
set_output_delay {*}$outside -max [expr {$clk_period / 2 - $settle}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -clock_fall -add_delay -max [expr {$clk_period / 2 - $settle}] $outputs
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 $outputs
