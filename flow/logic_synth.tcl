# yosys -c flow/logic_synth.tcl, from the project root with OUT set: the steps of the kit's
# stock flow (SYNTH_ARGS = -noabc, Kogge-Stone carry look-ahead, the kit's full adders and
# latches, abc's speed script against the typical Liberty), without floorplan or sizing
yosys -import

set out      $::env(OUT)
set flow     $::env(FLOW_HOME)
set platform $flow/platforms/sky130hd
set liberty  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set lcu      $flow/platforms/common/lcu_kogge_stone.v
set dont_use {-dont_use *probe* -dont_use *lpflow*}

read_liberty -overwrite -setattr liberty_cell -lib $liberty

set sources [lsort [glob rtl/*.sv]]
set sources [lsearch -all -inline -not $sources rtl/cosim_top.sv]
# read_slang: read_verilog -sv was found to mis-read this RTL
read_slang -j 1 --top bamquad_ctrl {*}$sources
hierarchy -check -top bamquad_ctrl

synth -flatten -run :fine -noabc -extra-map $lcu
synth -top bamquad_ctrl -run fine: -noabc -extra-map $lcu
renames -wire
opt -purge

extract_fa
techmap -map $platform/cells_adders_hd.v
techmap
opt -fast -purge
techmap -map $platform/cells_latch_hd.v
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero

set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sky130_fd_sc_hd__buf_1"
puts $constraints "set_load 5"
close $constraints
abc -script $flow/scripts/abc_speed.script -liberty $liberty {*}$dont_use -constr $out/abc.constr -D 10000

splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert -mapped
tee -o $out/cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/bamquad_ctrl.v
