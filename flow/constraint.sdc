# Conversion control at 40 MHz
source /opt/signoff/sdc.tcl

current_design converter_control

set clock_period 25.0
create_clock -name clk -period $clock_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Ports count from the mean clock arrival at the registers once the tree is built.
set outside [at_mean_arrival clk]

# rst_n comes from the chip's reset synchroniser on the same clock
set_input_delay {*}$outside -max 5.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.5 [get_ports rst_n]

# Switch controls, codes and flags go to the column drivers and the readout,
# which take them on the next edge.
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The comparator outputs are asynchronous and reach only the first stage of
# each column's two-stage synchroniser. Their wire and buffer delay keeps a
# bound of 5 ns, a fifth of the period, and the hold check is dropped because
# an early or late edge only moves the sample by one clock.
set comparators [get_ports cmp*]
set_input_delay -clock clk 0.0 $comparators
set_max_delay 5.0 -ignore_clock_latency -from $comparators
set_false_path -hold -from $comparators
