create_clock -name ref -period 10 [get_ports clk_ref]

# the TDC's outputs are valid 2 ns after the rising edge and held until the next one
set tdc_ports [get_ports {tdc_vern[*]}]
set_input_delay -clock ref -max 2.0 $tdc_ports
set_input_delay -clock ref -min 0.0 $tdc_ports

# The quadrant record is valid from its stop gate's decision, within the vernier's 2 ns, and
# holds until its clear pulse at the next sampler clock, 0.29 ns or more after the next rising
# edge at the reference pin (ff, code 0); 0.2 ns is taken.
set quad_ports [get_ports {tdc_quad[*]}]
set_input_delay -clock ref -max 2.0 $quad_ports
set_input_delay -clock ref -min 0.2 $quad_ports

set other_inputs [delete_from_list [all_inputs] [get_ports {clk_ref tdc_quad[*] tdc_vern[*]}]]
set_input_delay -clock ref -max 2.0 $other_inputs
set_input_delay -clock ref -min 0.0 $other_inputs
set_output_delay -clock ref -max 2.0 [all_outputs]
set_output_delay -clock ref -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk_ref]]
set_load 0.005 [all_outputs]

# The settings registers change only on preset edges, and the loop waits 4 edges after the
# last of them (loop_settings): the unwrapped offset first moves on the 4th edge after it,
# and the filter and the LMS decision on the 5th. The unwrap takes the set point on the
# edges in between, a single-cycle path.
set settings [get_cells {settings.gain_p_held* settings.gain_integral* settings.nq* settings.quadrant_set* settings.count_set*}]
set products [get_cells {filter.* unwrap.offset* unwrap.relative* unwrap.error* unwrap.limited* unwrap.negative* unwrap.single* unwrap.double* dithering.gain* dithering.raise* dithering.lower*}]
set_multicycle_path -setup 4 -from $settings -to $products
set_multicycle_path -hold 3 -from $settings -to $products

# rst_n is asynchronous to the reference: it sets the release flops at once, and they
# release the reset two edges after it rises, so its timing to them is not checked
set_false_path -from [get_ports rst_n] -to [get_cells releasing.hold*]

# div_out clocks the divider's own counter (div_count): 100 MHz in lock, up to about
# 130 MHz at the highest band. Its count crosses into the reference domain in Gray code
# through two flops, so the domains are asynchronous to each other.
create_clock -name div -period 7.5 [get_ports div_out]
set_clock_groups -asynchronous -group ref -group div
