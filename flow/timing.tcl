#----------------------------------------------------------------------
# timing.tcl  Routed sequencer at one Liberty corner
#----------------------------------------------------------------------
read_liberty $env(SEQ_LIBERTY)
read_verilog $env(SEQ_NETLIST)
link_design sequencer
read_sdc $env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $env(SEQ_SPEF)

# Set again here so that the figures carry the 5 % derate whatever
# the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# constraints and parasitics
check_setup -verbose
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation

# Clock-tree dummy loads drive no net, so only drivers with a net count.
set unannotated 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {[string match "Found*" $name] || $name eq ""} {
        continue
    }
    set pin [get_pins -quiet $name]
    if {$pin eq "" || ![catch {get_full_name [get_nets -of_objects $pin]}]} {
        incr unannotated
    }
}

# paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# size
set area 0.0
foreach cell [get_cells *] {
    set master [lindex [get_lib_cells */[get_property $cell ref_name]] 0]
    set area [expr {$area + [get_property $master area]}]
}

# figures
puts "figure corner $env(SEQ_CORNER)"
puts "figure setup_slack_ns [format %.4f [worst_slack -max]]"
puts "figure hold_slack_ns [format %.4f [worst_slack -min]]"
puts "figure unannotated_nets $unannotated"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"
puts "figure cells [llength [get_cells *]]"
puts "figure registers [llength [all_registers -cells]]"
puts "figure cell_area_um2 [format %.1f $area]"
