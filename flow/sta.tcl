read_liberty $env(CTL_LIB)
read_verilog $env(CTL_NETLIST)
link_design boxhold_ctl
read_sdc $env(CTL_SDC)
set_propagated_clock [all_clocks]
read_spef $env(CTL_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every driven net must carry the routed parasitics. Only open outputs (a tie cell's other side, the
# clock tree's dummy loads) may lack them, and OpenSTA gives those the net NULL.
with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
puts $annotation
set missing 0
foreach line [split $annotation "\n"] {
    if {[regexp {^ (\S+)$} $line -> pin] && [get_nets -quiet -of_objects [get_pins $pin]] ne "NULL"} {
        puts "no parasitics on the net of $pin"
        incr missing
    }
}
if {$missing} {exit 1}

report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    puts "no constrained path"
    exit 1
}
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
