# openroad -exit flow/logic_resize.tcl, from the project root with OUT set: the stock
# flow's gate sizing and buffering on the mapped netlist at the slow corner, with no
# placement, so no wire enters the repair
set platform $::env(FLOW_HOME)/platforms/sky130hd
set out      $::env(OUT)

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_verilog $out/bamquad_ctrl.v
link_design bamquad_ctrl
source $platform/setRC.tcl
read_sdc flow/bamquad_ctrl.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_dont_use {*probe* *lpflow*}

repair_design
repair_timing -setup -setup_margin 0.0 -max_passes 200
report_design_area
write_verilog $out/bamquad_ctrl_resized.v
