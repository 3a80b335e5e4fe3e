# sta -exit flow/logic_timing.tcl, from the project root with NETLIST, CORNER and LABEL set
set corner $::env(CORNER)
set label  $::env(LABEL)

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
read_verilog $::env(NETLIST)
link_design bamquad_ctrl
read_sdc flow/bamquad_ctrl.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set latches  [all_registers -level_sensitive]
set settings [get_cells {settings.gain_p_held* settings.gain_integral* settings.nq* settings.quadrant_set* settings.count_set*}]
set flops    [delete_from_list [all_registers -edge_triggered] $settings]
set tdc      [get_ports {tdc_quad[*] tdc_vern[*]}]
set inputs   [delete_from_list [all_inputs] [concat [get_ports clk_ref] $tdc]]
set half     [expr [get_property [get_clocks ref] period] / 2]
set report   [file rootname $::env(NETLIST)]_$corner.paths

set worst 0.0

proc show {group slack endpoint} {
    global corner label worst
    puts [format "%-8s %-13s %-36s %8.3f ns  %s" $label $corner $group $slack $endpoint]
    set worst [expr min($worst, $slack)]
}

# worst path of a group, with its report kept beside the netlist
proc group {name delay args} {
    global report
    set paths [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack {*}$args]
    if {[llength $paths] == 0} {
        show $name 0 "no paths"
        return
    }
    set path [lindex $paths 0]
    show $name [get_property $path slack] [get_full_name [get_property $path endpoint]]
    report_checks -path_delay $delay -group_path_count 1 -digits 3 {*}$args >> $report
}

file delete -force $report

# The capture latches borrow: a sample that arrives while they are open flows on, and the
# check that matters for them is the time left before they close on the falling edge.
set path [lindex [find_timing_paths -to $latches -path_delay max -sort_by_slack -group_path_count 1] 0]
show "tdc to latch close (falling edge)" \
    [expr ($half * 1e-9 - [$path margin] - [$path data_arrival_time]) * 1e9] \
    [get_full_name [get_property $path endpoint]]

group "sample: latches to unwrap registers" max -from $latches -to $flops
group "full cycle: registers"              max -from $flops -to $flops
group "settings (multicycle)"              max -from $settings
group "other inputs"                       max -from $inputs
group "outputs"                            max -to [all_outputs]
group "hold"                               min

# the resized netlist is the estimate; the mapped one is shown beside it
if {$label == "resized" && $worst < 0} {
    puts [format "resized  %-13s fails by %.3f ns" $corner [expr -$worst]]
    exit 1
}
