create_clock -name ref -period 10 [get_ports clk_ref]

# the TDC's outputs are valid 2 ns after the rising edge and held until the next one
set tdc_ports [get_ports {tdc_quad[*] tdc_vern[*]}]
set_input_delay -clock ref -max 2.0 $tdc_ports
set_input_delay -clock ref -min 0.0 $tdc_ports

set other_inputs [delete_from_list [all_inputs] [get_ports {clk_ref tdc_quad[*] tdc_vern[*]}]]
set_input_delay -clock ref -max 2.0 $other_inputs
set_input_delay -clock ref -min 0.0 $other_inputs
set_output_delay -clock ref -max 2.0 [all_outputs]
set_output_delay -clock ref -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk_ref]]
set_load 0.005 [all_outputs]

# The gain tables and bounds are combinational from the settings registers, which change
# only during a preset. After a change the loop waits 4 edges (loop_settings): the fine
# code, the integral and their flags take nothing from the settings for 4 cycles, and the
# unwrap state for 3 (it takes the set point on the restart edges in between).
set settings [get_cells {settings.gain_p_held* settings.gain_integral* settings.nq* settings.seam* settings.set_point*}]
set products [get_cells {filter.fine* filter.integral* filter.clamped* filter.at_rail*}]
set unwrap   [get_cells {unwrap.*}]
set_multicycle_path -setup 4 -from $settings -to $products
set_multicycle_path -hold 3 -from $settings -to $products
set_multicycle_path -setup 3 -from $settings -to $unwrap
set_multicycle_path -hold 2 -from $settings -to $unwrap
