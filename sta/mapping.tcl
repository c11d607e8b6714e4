# ITAL timing of a mapped netlist through OpenSTA
#
# Set by the driver: library, netlist, top and output. A virtual clock with
# zero input and output delays constrains every path from an input to an
# output, so the worst path is the one that arrives last. The inputs switch
# with zero transition and the outputs drive no load.

read_liberty $library
read_verilog $netlist
link_design $top
set_cmd_units -time ns

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

report_checks -path_delay max -fields {slew cap input_pins} -digits 3

# Write the longest path for the driver
set channel [open $output w]
set ends [find_timing_paths -path_delay max -group_path_count 1]
if {[llength $ends] == 0} {
    puts $channel "no path"
}
foreach end $ends {
    set points [get_property $end points]
    set start [get_full_name [get_property [lindex $points 0] pin]]
    set finish [get_full_name [get_property [lindex $points end] pin]]
    puts $channel [list longest $start $finish [get_property [lindex $points end] arrival]]
}
puts $channel "end of timing"
close $channel
