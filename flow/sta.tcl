# One corner: sta -no_init -exit flow/sta.tcl, with FM_LIB, FM_NETLIST, FM_SPEF and FM_SDC set.
read_liberty $::env(FM_LIB)
read_verilog $::env(FM_NETLIST)
link_design fm_ctrl
read_spef $::env(FM_SPEF)

# Every loaded net annotated: the unannotated drivers may only be unconnected outputs
# (the tree's dummy loads, the tie cells' unused HI).
with_output_to_variable text { report_parasitic_annotation -report_unannotated }
foreach word $text {
  set pin [get_pins -quiet $word]
  if {$pin eq ""} continue
  set net [$pin net]
  if {$net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
    error "loaded net of $word has no parasitics"
  }
}

set ::clock_tree_built 1
read_sdc $::env(FM_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_check_types -violators

# Read by flow/run.sh.
puts "fm_slack setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "fm_slack hold [sta::format_time [sta::worst_slack_cmd min] 4]"
