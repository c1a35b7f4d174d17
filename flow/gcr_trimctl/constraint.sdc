# gcr_trimctl timing constraints

current_design gcr_trimctl

# Clock the block at 50 MHz
# Jitter shortens a setup check's cycle but moves both edges of a hold check alike, so hold keeps a smaller
# margin, for the skew to the neighbouring block's clock.
create_clock -name CLK -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set clock_period [get_property [get_clocks CLK] period]

# Leave 40% of the period to the logic block on either side
# RST_N is timed as well. Its assertion is asynchronous, but gcr_trimctl has no reset synchronizer, so the chip
# must release it from a register on CLK, and its release meets the flip-flops' recovery and removal checks.
set neighbour_delay [expr {0.4 * $clock_period}]
set synchronous_inputs [get_ports {RST_N TRIM_LOAD TRIM_IN[*]}]
set_input_delay -max $neighbour_delay -clock CLK $synchronous_inputs
set_input_delay -min 0.0 -clock CLK $synchronous_inputs
set_output_delay -max $neighbour_delay -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]

# Drive the inputs and load the outputs as the neighbouring cells do
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Leave PD untimed, since it enters through the two-stage synchronizer
set_false_path -from [get_ports PD]
