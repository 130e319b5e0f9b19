# Sequencer constraints

# Clock
create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set inputs [get_ports {en rst_n}]
set outputs [get_ports {bias_en rst ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en rst_n}]
set_load 0.01 $outputs

# Count port delays from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Bound the asynchronous inputs
# en and rst_n come from outside the clock domain and only clear or release the two-stage
# synchronisers and the counter, so their arrival has no clock edge to meet. A 5 ns bound from the
# port keeps the clear's skew across the flops a fifth of the period, and there is no hold check
# on an asynchronous edge.
set_input_delay {*}$outside 0.0 $inputs
set_max_delay -ignore_clock_latency 5.0 -from $inputs
set_false_path -hold -from $inputs

# Outputs
# bias_en, rst and ready go to the bias and the switch drivers, which sample them on later clocks.
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
