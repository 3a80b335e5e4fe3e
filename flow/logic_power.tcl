# sta -exit flow/logic_power.tcl, from the project root with NETLIST and ACTIVITY set
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(NETLIST)
link_design bamquad_ctrl
read_sdc flow/bamquad_ctrl.sdc

# every data input and register toggles at the given share of the reference cycles
set_power_activity -input -activity $::env(ACTIVITY)
set_power_activity -global -activity $::env(ACTIVITY)
report_power
