# ITAL per-instance SDF through OpenSTA
#
# Set by the driver: mode, library, netlist, top, sdf, output, slew, paths
# and throughs. The inputs switch with the library's smallest slew and the outputs
# drive no load, in every mode, so that the delays written and read agree.
#
#   write   link the netlist of per-instance copies and write the SDF
#   read    link the original netlist, read the SDF, list what it left
#           unannotated and write the longest paths
#   edges   write the delays of every timing arc of every instance
#   through read the SDF and report each path of throughs, a list of start,
#           end and pins, from each edge of its start

read_liberty $library
read_verilog $netlist
link_design $top
set_cmd_units -time ns
set_input_transition $slew [all_inputs]

# Constrain every path from an input to an output
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

if {$mode eq "write"} {
    write_sdf -digits 6 $sdf
    puts "ital: wrote $sdf"
    return
}

if {$mode in {read through}} {
    read_sdf $sdf
}

set channel [open $output w]

# Write every instance's arcs
if {$mode in {read edges}} {
    foreach instance [get_cells *] {
        set name [get_full_name $instance]
        foreach edge [join [get_timing_edges -of_objects $instance]] {
            set from [file tail [get_full_name [get_property $edge from_pin]]]
            set to [file tail [get_full_name [get_property $edge to_pin]]]
            puts $channel [list edge $name $from $to [get_property $edge sense] \
                [get_property $edge delay_max_rise] [get_property $edge delay_max_fall]]
        }
    }
}

# Count what the SDF left unannotated
if {$mode eq "read"} {
    sta::redirect_string_begin
    report_annotated_delay -cell -report_unannotated
    set text [sta::redirect_string_end]
    puts $channel [list annotation $text]

    # Report the longest paths, one a path end, with each pin's edge and slew
    sta::redirect_string_begin
    report_checks -path_delay max -group_path_count $paths -endpoint_path_count 1 \
        -fields {slew cap input_pins} -digits 6
    puts $channel [list paths [sta::redirect_string_end]]
}

# Report each given path from each edge of its start
if {$mode eq "through"} {
    set index 0
    foreach through $throughs {
        lassign $through start end pins
        set arguments {}
        foreach pin $pins {
            lappend arguments -through [get_pins $pin]
        }
        foreach edge {rise fall} {
            sta::redirect_string_begin
            report_checks -path_delay max -${edge}_from [get_ports $start] {*}$arguments -to [get_ports $end] \
                -fields {slew cap input_pins} -digits 6
            puts $channel [list through $index $edge [sta::redirect_string_end]]
        }
        incr index
    }
}
puts $channel "end of timing"
close $channel
