# Timing check without wires: OpenROAD's repair and OpenSTA at the slow and fast corners.
set platform $::env(FLOW_HOME)/platforms/sky130hd
set libdir   $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set build    $::env(BUILD)

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
define_corners slow fast
read_liberty -corner slow $libdir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libdir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_verilog $build/netlist.v
link_design $::env(TOP)
read_sdc $::env(SDC)

# REPAIR
# There is no placement, so each net carries its pin loads and the Liberty's wire load model. The
# platform's layer resistance only bounds the buffer spacing that repair_timing considers.
source $platform/setRC.tcl
set_dont_use [list sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8 sky130_fd_sc_hd__lpflow_*]
buffer_ports -inputs -outputs
repair_design -pre_placement
repair_timing -setup -setup_margin 0.2
repair_timing -hold -hold_margin 0.05
write_verilog $build/repaired.v

# REPORT
# Recovery and removal are the asynchronous group, the reset's release against each clock.
proc worst {scene delay group} {
  set paths [find_timing_paths -path_delay $delay -scenes $scene -path_group $group -group_path_count 1]
  if {[llength $paths] == 0} { error "no $delay path in group $group at the $scene corner" }
  return [format %.3f [get_property [lindex $paths 0] slack]]
}

foreach scene {slow fast} {
  foreach clock {CK125 CK250} {
    puts "setup_slack_${clock}_$scene = [worst $scene max $clock]"
    puts "hold_slack_${clock}_$scene = [worst $scene min $clock]"
  }
  puts "recovery_slack_$scene = [worst $scene max asynchronous]"
  puts "removal_slack_$scene = [worst $scene min asynchronous]"
  report_checks -path_delay max -scenes $scene -group_path_count 1 -fields {fanout} > $build/paths_max_$scene.txt
  report_checks -path_delay min -scenes $scene -group_path_count 1 -fields {fanout} > $build/paths_min_$scene.txt
}
puts "cells = [llength [get_cells *]]"
puts "flops = [llength [all_registers]]"
