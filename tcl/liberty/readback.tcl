# ITAL readback of a library through OpenSTA

namespace eval ital::readback {
    # Port set by each variable
    variable variables {
        input_net_transition slew_related
        related_pin_transition slew_related
        input_transition_time slew_related
        constrained_pin_transition slew_own
        total_output_net_capacitance load_own
    }

    # Bytes read at once from a readback, which bounds the memory a scan or
    # a compare takes whatever the size of the library
    variable chunk_bytes 4194304

    # Why the plan leaves out a group it knows
    variable reasons {
        ccsn_first_stage "CCS noise models, which OpenSTA does not read"
        ccsn_last_stage "CCS noise models, which OpenSTA does not read"
    }
}

# Read the library's templates
proc ital::readback::templates {tree} {
    set result {}
    foreach group [ital::liberty::groups $tree] {
        if {[ital::liberty::type $group] ni {lu_table_template power_lut_template}} {
            continue
        }
        set variables {}
        set indices {}
        foreach statement [ital::liberty::attributes $group] {
            lassign $statement kind name value
            if {$kind eq "simple" && [regexp {^variable_([1-3])$} $name -> number]} {
                dict set variables $number [ital::liberty::unquote $value]
            }
            if {$kind eq "complex" && [regexp {^index_([1-3])$} $name -> number]} {
                dict set indices $number [lindex $value 0]
            }
        }
        dict set result [ital::liberty::name $group] [dict create variables $variables indices $indices]
    }
    return $result
}

# List one table's points
# Each is a list of {KIND PORT VALUE} requirements
proc ital::readback::table_points {table templates own related where} {
    variable variables
    set template [ital::liberty::name $table]
    if {$template eq "scalar"} {
        return [list {}]
    }
    if {![dict exists $templates $template]} {
        ital::fail "$where: table template $template is no lu_table_template or power_lut_template of the library"
    }
    set points [list {}]
    dict for {number variable} [dict get $templates $template variables] {
        if {![dict exists $variables $variable]} {
            ital::fail "$where: table variable $variable is not read back"
        }
        set kind [dict get $variables $variable]
        set port [expr {$kind eq "slew_related" ? $related : $own}]
        set raw ""
        foreach statement [ital::liberty::attributes $table] {
            if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "index_$number"} {
                set raw [lindex $statement 2 0]
            }
        }
        if {$raw eq ""} {
            if {![dict exists $templates $template indices $number]} {
                ital::fail "$where: no index_$number in the table or its template $template"
            }
            set raw [dict get $templates $template indices $number]
        }
        set next {}
        foreach point $points {
            foreach value [ital::liberty::numbers $raw] {
                lappend next [concat $point [list [list [string range $kind 0 3] $port $value]]]
            }
        }
        set points $next
    }
    return $points
}

# Tell a table from any other group
# A table holds a values statement, index statements at most, and no group.
# Any other group, such as a CCS noise stage, holds no values statement.
proc ital::readback::is_table {group where} {
    set names [lmap statement [ital::liberty::attributes $group] {lindex $statement 1}]
    if {"values" ni $names} {
        return 0
    }
    set others [lsort -unique [lsearch -all -inline -not -regexp $names {^(values|index_[1-3])$}]]
    if {[llength $others] > 0 || [llength [ital::liberty::groups $group]] > 0} {
        set held [concat $others [lmap child [ital::liberty::groups $group] {string cat [ital::liberty::type $child] " group"}]]
        ital::fail "$where: [ital::liberty::type $group] holds values and also [join $held {, }], which the readback does not read"
    }
    return 1
}

# Read the bus types
# Each becomes the list of its bit numbers, from bit_from to bit_to
proc ital::readback::bus_types {group} {
    set result {}
    foreach type [ital::liberty::groups $group type] {
        set name [ital::liberty::name $type]
        set width [ital::liberty::attribute_or $type bit_width ""]
        set from [ital::liberty::attribute_or $type bit_from ""]
        set to [ital::liberty::attribute_or $type bit_to ""]
        set downto [ital::liberty::attribute_or $type downto ""]
        foreach {attribute value} [list bit_width $width bit_from $from bit_to $to] {
            if {![string is digit -strict $value]} {
                ital::fail "type $name: $attribute '$value' is not a bit number"
            }
        }
        lassign [lmap value [list $width $from $to] {scan $value %d}] width from to
        if {abs($from - $to) + 1 != $width} {
            ital::fail "type $name: bit_width $width does not span bit_from $from to bit_to $to"
        }
        if {$width > 1 && $downto ne "" && $downto ne [expr {$from > $to ? "true" : "false"}]} {
            ital::fail "type $name: downto $downto does not agree with bit_from $from and bit_to $to"
        }
        set step [expr {$from > $to ? -1 : 1}]
        set bits {}
        for {set bit $from} {$bit != $to + $step} {incr bit $step} {
            lappend bits $bit
        }
        dict set result $name $bits
    }
    return $result
}

# Name the bits a bus pin group covers
# NAME is the bus's own name, a bit such as D[3], or a range such as D[31:0]
proc ital::readback::bus_pin_bits {bus bits name where} {
    if {$name eq $bus} {
        return [lmap bit $bits {string cat $bus \[ $bit \]}]
    }
    if {![regexp {^(.+)\[([0-9]+)(?::([0-9]+))?\]$} $name -> base first last] || $base ne $bus} {
        ital::fail "$where: pin $name is not a bit or range of bus $bus"
    }
    if {$last eq ""} {
        set last $first
    }
    lassign [lmap value [list $first $last] {scan $value %d}] first last
    set step [expr {$first > $last ? -1 : 1}]
    set result {}
    for {set bit $first} {$bit != $last + $step} {incr bit $step} {
        if {$bit ni $bits} {
            ital::fail "$where: pin $name has bit $bit, outside bus $bus"
        }
        lappend result $bus\[$bit\]
    }
    return $result
}

# Read the related pins of a timing or internal_power group
# Returns the pairing and the names. related_pin pairs a bus bit by bit with a
# bus of its width, and related_bus_pins takes every bit, as OpenSTA reads them.
proc ital::readback::related_names {group where} {
    set pin [ital::liberty::attribute_or $group related_pin ""]
    set bus [ital::liberty::attribute_or $group related_bus_pins ""]
    if {$pin ne "" && $bus ne ""} {
        ital::fail "$where: the group holds both related_pin and related_bus_pins"
    }
    if {$bus ne ""} {
        return [list every $bus]
    }
    if {$pin eq "" && [ital::liberty::type $group] eq "timing"} {
        ital::fail "$where: the timing group names no related_pin or related_bus_pins"
    }
    return [list bitwise $pin]
}

# Name the related pins of one pin
# With no names a group relates to its own pin. PAIRING is bitwise, where a
# related bus pairs bit by bit with a bus of its width and else gives each of
# its bits, or every, where a related bus gives each of its bits.
proc ital::readback::related_pins {names pin_name layout {pairing bitwise}} {
    if {$names eq ""} {
        return [list $pin_name]
    }
    set buses [dict get $layout buses]
    set result {}
    foreach name $names {
        if {[dict exists $layout pins $name] || ![dict exists $buses $name]} {
            lappend result $name
            continue
        }
        set bits [dict get $buses $name]
        if {$pairing eq "bitwise" && [dict exists $layout places $pin_name]} {
            lassign [dict get $layout places $pin_name] bus place
            if {[llength [dict get $buses $bus]] == [llength $bits]} {
                lappend result [lindex $bits $place]
                continue
            }
        }
        lappend result {*}$bits
    }
    return $result
}

# Name a group the plan leaves out, with the reason
proc ital::readback::unread {type parent} {
    variable reasons
    set reason "which hold no table the readback reads"
    if {[dict exists $reasons $type]} {
        set reason [dict get $reasons $type]
    }
    return "$type groups in $parent groups, $reason"
}

# Give each pin and bus of one cell a port
# Returns the netlist's connections and declarations, each port's direction,
# each library pin's port, each bus's bit pins, and the sites: each pin or
# bus group with the pins its timing and power groups cover.
proc ital::readback::cell_ports {cell instance types} {
    set cell_name [ital::liberty::name $cell]
    set layout [dict create connections {} declarations {} module_ports {} ports {} pins {} buses {} places {} sites {}]
    foreach group [ital::liberty::groups $cell] {
        set kind [ital::liberty::type $group]
        if {$kind ni {pin bus}} {
            continue
        }
        set group_name [ital::liberty::name $group]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $group_name]} {
            ital::fail "cell $cell_name $kind $group_name: the name is not a plain netlist name"
        }
        set direction [ital::liberty::attribute_or $group direction ""]
        set port ${instance}_$group_name
        if {$kind eq "pin"} {
            dict lappend layout sites [list $group [list $group_name]]
            if {$direction in {input output inout}} {
                dict lappend layout module_ports $port
                dict lappend layout declarations "  $direction $port;"
                dict lappend layout connections ".$group_name\($port\)"
                dict set layout ports $port $direction
                dict set layout pins $group_name $port
            }
            continue
        }

        # Lay out the bus from its type
        set where "$cell_name bus $group_name"
        set type_name [ital::liberty::attribute_or $group bus_type ""]
        if {![dict exists $types $type_name]} {
            ital::fail "$where: bus_type '$type_name' names no type group"
        }
        set bits [dict get $types $type_name]
        set bit_pins [lmap bit $bits {string cat $group_name \[ $bit \]}]
        dict lappend layout sites [list $group $bit_pins]
        foreach pin [ital::liberty::groups $group pin] {
            set covered [bus_pin_bits $group_name $bits [ital::liberty::name $pin] $where]
            set pin_direction [ital::liberty::attribute_or $pin direction $direction]
            if {$direction eq ""} {
                set direction $pin_direction
            }
            if {$pin_direction ne $direction} {
                ital::fail "$where: pin [ital::liberty::name $pin] is $pin_direction and the bus $direction, but a netlist bus has one direction"
            }
            dict lappend layout sites [list $pin $covered]
        }
        dict set layout buses $group_name $bit_pins
        set place 0
        foreach bit_pin $bit_pins {
            dict set layout places $bit_pin [list $group_name $place]
            incr place
        }
        if {$direction in {input output inout}} {
            dict lappend layout module_ports $port
            dict lappend layout declarations "  $direction \[[lindex $bits 0]:[lindex $bits end]\] $port;"
            dict lappend layout connections ".$group_name\($port\)"
            foreach bit $bits bit_pin $bit_pins {
                dict set layout ports $port\[$bit\] $direction
                dict set layout pins $bit_pin $port\[$bit\]
            }
        }
    }
    return $layout
}

# Collect one cell's probes
# Returns the probes, those on inout pins, and the groups left out with their counts
proc ital::readback::cell_probes {cell instance layout templates} {
    set cell_name [ital::liberty::name $cell]
    set pins [dict get $layout pins]
    set ports [dict get $layout ports]
    set probes {}
    set off_grid {}
    set left_out {}
    foreach site [dict get $layout sites] {
        lassign $site holder owners
        set holder_type [ital::liberty::type $holder]
        foreach group [ital::liberty::groups $holder] {
            set type [ital::liberty::type $group]
            if {$type ni {timing internal_power}} {
                if {$type ne "pin"} {
                    dict incr left_out [unread $type $holder_type]
                }
                continue
            }

            # Sort tables from other groups
            set where "$cell_name $holder_type [ital::liberty::name $holder] $type"
            set tables {}
            foreach child [ital::liberty::groups $group] {
                if {[is_table $child $where]} {
                    lappend tables $child
                } else {
                    dict incr left_out [unread [ital::liberty::type $child] $type]
                }
            }

            lassign [related_names $group $where] pairing names
            foreach pin_name $owners {
                foreach related [related_pins $names $pin_name $layout $pairing] {
                    set where "$cell_name pin $pin_name $type from $related"
                    if {![dict exists $pins $pin_name] || ![dict exists $pins $related]} {
                        dict incr left_out "$type groups of pins that are not ports ([ital::liberty::attribute_or $holder direction none])"
                        continue
                    }
                    set own [dict get $pins $pin_name]
                    set from [dict get $pins $related]
                    if {$type eq "timing"} {
                        set report [list dcalc $instance/$related $instance/$pin_name]
                    } else {
                        set report [list power $instance]
                    }
                    set inout [expr {"inout" in [list [dict get $ports $own] [dict get $ports $from]]}]
                    foreach table $tables {
                        foreach point [table_points $table $templates $own $from $where] {
                            set probe [list $report [lsort $point]]
                            dict set probes $probe 1
                            if {$inout} {
                                dict set off_grid $probe 1
                            }
                        }
                    }
                }
            }
        }
    }
    return [dict create probes [dict keys $probes] left_out $left_out off_grid [dict size $off_grid]]
}

# Build the netlist and plan
proc ital::readback::plan {tree directory} {
    set templates [templates $tree]
    set library_types [bus_types $tree]
    set ports {}
    set module_ports {}
    set declarations {}
    set instances {}
    set netlist ""
    set probe_count 0
    set left_out {}
    set off_grid 0
    set number 0

    foreach cell [ital::liberty::groups $tree cell] {
        set cell_name [ital::liberty::name $cell]
        set instance u$number
        incr number
        lappend instances $instance $cell_name
        if {[llength [ital::liberty::groups $cell bundle]] > 0} {
            ital::fail "cell $cell_name has bundle groups, which the readback does not cover"
        }

        set layout [cell_ports $cell $instance [dict merge $library_types [bus_types $cell]]]
        set ports [dict merge $ports [dict get $layout ports]]
        lappend module_ports {*}[dict get $layout module_ports]
        lappend declarations {*}[dict get $layout declarations]
        append netlist "  $cell_name $instance ([join [dict get $layout connections] {, }]);\n"

        set found [cell_probes $cell $instance $layout $templates]
        set probes [dict get $found probes]
        incr probe_count [llength $probes]
        dict for {what count} [dict get $found left_out] {
            dict incr left_out $what $count
        }
        incr off_grid [dict get $found off_grid]

        # Pack the cell's probes into rounds; cells share no port, so round k
        # of every cell goes into round k of the plan
        set index 0
        foreach round [pack $probes] {
            lappend round_settings($index) {*}[lindex $round 0]
            lappend round_reports($index) {*}[lindex $round 1]
            incr index
        }
    }
    set rounds {}
    for {set index 0} {[info exists round_settings($index)]} {incr index} {
        lappend rounds [list $round_settings($index) $round_reports($index)]
    }

    # Accept the warnings the kit's libraries give on purpose
    set accepted {}
    set fanout_load [ital::liberty::attribute_or $tree default_fanout_load ""]
    if {$fanout_load ne "" && [string is double -strict $fanout_load] && $fanout_load == 0} {
        lappend accepted {1171 {default_fanout_load is 0.0.}}
    }

    # Write the netlist
    file mkdir $directory
    ital::write_file [file join $directory top.v] [join [list \
        "// Generated by ital::readback::plan: one instance of each cell, each pin and bus on a port of its own" \
        "module top ([join $module_ports {, }]);" \
        {*}$declarations \
        [string trimright $netlist] \
        endmodule] \n]\n

    # Fix settings for each port
    set fixed {}
    set count 0
    dict for {port direction} $ports {
        incr count
        set a [expr {fmod($count * 0.6180339887, 1.0)}]
        set b [expr {fmod($count * 0.4142135624, 1.0)}]
        dict set fixed $port [list \
            [::format %.4f [expr {0.05 + 0.3 * $a}]] [::format %.4f [expr {0.15 + 0.7 * $b}]] \
            [::format %.4f [expr {0.02 + 0.4 * $b}]] [::format %.4f [expr {0.03 + 0.6 * $a}]] \
            [::format %.5f [expr {0.001 + 0.05 * $a}]]]
    }

    # List the arcs the probes read
    set probed {}
    foreach round $rounds {
        foreach report [lindex $round 1] {
            if {[lindex $report 0] eq "dcalc"} {
                dict set probed [lrange $report 1 2] 1
            }
        }
    }

    # Write the plan for sta/readback.tcl
    set lines [list "# Generated by ital::readback::plan from library [ital::liberty::name $tree]"]
    lappend lines [list set accepted $accepted] [list set instances $instances] [list set ports $ports] [list set fixed $fixed] \
        [list set probed [dict keys $probed]]
    lappend lines "set rounds \{"
    foreach round $rounds {
        lappend lines "  [list $round]"
    }
    lappend lines "\}"
    ital::write_file [file join $directory plan.tcl] [join $lines \n]\n

    return [dict create instances [expr {[llength $instances] / 2}] ports [dict size $ports] \
        probes $probe_count rounds [llength $rounds] left_out $left_out off_grid $off_grid accepted $accepted]
}

# Pack probes first fit
proc ital::readback::pack {probes} {
    set rounds {}
    foreach probe $probes {
        lassign $probe report point
        set index 0
        foreach round $rounds {
            set settings [lindex $round 0]
            set fits 1
            foreach requirement $point {
                lassign $requirement kind port value
                if {[dict exists $settings "$kind $port"] && [dict get $settings "$kind $port"] != $value} {
                    set fits 0
                    break
                }
            }
            if {$fits} {
                break
            }
            incr index
        }
        if {$index == [llength $rounds]} {
            lappend rounds {{} {}}
        }
        lassign [lindex $rounds $index] settings reports
        foreach requirement $point {
            lassign $requirement kind port value
            dict set settings "$kind $port" $value
        }
        if {$report ni $reports} {
            lappend reports $report
        }
        lset rounds $index [list $settings $reports]
    }
    return $rounds
}

# Read back through OpenSTA
proc ital::readback::run {library directory output} {
    return [finish [start $library $directory $output]]
}

# Start OpenSTA on a readback in the background
# Returns the handle that finish takes, so that two readbacks can run side by side.
proc ital::readback::start {library directory output} {
    foreach file [list $library [file join $directory top.v] [file join $directory plan.tcl]] {
        if {![file readable $file]} {
            ital::fail "readback input missing: $file"
        }
    }
    set script [file join $ital::root sta readback.tcl]
    set driver [file join $directory [file rootname [file tail $output]].driver.tcl]
    ital::write_file $driver [join [list \
        [list set library [file normalize $library]] \
        [list set netlist [file normalize [file join $directory top.v]]] \
        [list set plan [file normalize [file join $directory plan.tcl]]] \
        [list set output [file normalize $output]] \
        [list source $script]] \n]\n
    set log [file rootname $output].log
    file delete -force $output
    # Open the pipeline for writing, as its output goes to the log; closing
    # it ends OpenSTA's input, which -exit never reads, and waits for it
    set channel [open |[list sta -no_init -no_splash -exit $driver >& $log] w]
    return [dict create channel $channel library $library directory $directory output $output log $log]
}

# Wait for a readback that start began, and check its log and output
proc ital::readback::finish {handle} {
    dict with handle {}
    if {[catch {close $channel} message]} {
        ital::fail "OpenSTA stopped reading back $library: $message; see $log"
    }
    set problems [problems [ital::read_file $log] [accepted_warnings [file join $directory plan.tcl]]]
    if {[llength $problems] > 0} {
        ital::fail "OpenSTA reported on $library: [lindex $problems 0]; see $log"
    }
    if {![file exists $output]} {
        ital::fail "the readback of $library did not finish; see $log"
    }
    set scan [scan_output $output]
    if {![dict get $scan finished]} {
        ital::fail "the readback of $library did not finish; see $log"
    }
    if {[dict get $scan missing] > 0} {
        ital::fail "OpenSTA found no arc for [dict get $scan missing] timing probes of $library, the first: [dict get $scan first]"
    }
    if {[dict get $scan unprobed] > 0} {
        ital::fail "the plan probes none of [dict get $scan unprobed] timing arcs that OpenSTA built from $library, the first: [dict get $scan first_unprobed]"
    }
    return $output
}

# Read OpenSTA's peak memory of one readback from its log, kB
proc ital::readback::sta_peak {output} {
    set log [file rootname $output].log
    if {![regexp -line {^readback peak memory ([0-9]+) kB$} [ital::read_file $log] -> peak]} {
        ital::fail "$log gives no peak memory"
    }
    return $peak
}

# Read the lines of a channel a chunk at a time
# REST holds the part line left from the chunk before. Returns the next lines,
# or none at the end.
proc ital::readback::next_lines {channel rest_name} {
    variable chunk_bytes
    upvar 1 $rest_name rest
    while 1 {
        if {[eof $channel]} {
            set last $rest
            set rest ""
            return [expr {$last eq "" ? {} : [list $last]}]
        }
        append rest [::read $channel $chunk_bytes]
        set cut [string last \n $rest]
        if {$cut == 0} {
            # Keep an empty line, of which split makes none
            set rest [string range $rest 1 end]
            return [list ""]
        }
        if {$cut > 0} {
            set lines [split [string range $rest 0 $cut-1] \n]
            set rest [string range $rest $cut+1 end]
            return $lines
        }
    }
}

# Scan a readback for probes that found no arc, arcs that no probe read and its last line
proc ital::readback::scan_output {output} {
    set channel [open $output r]
    set counts {no 0 unprobed 0}
    set firsts {no "" unprobed ""}
    set last ""
    set rest ""
    try {
        while {[llength [set lines [next_lines $channel rest]]] > 0} {
            foreach {kind pattern} {no {no arc from *} unprobed {no probe for arc *}} {
                set found [lsearch -all -inline -glob $lines $pattern]
                if {[dict get $firsts $kind] eq "" && [llength $found] > 0} {
                    dict set firsts $kind [lindex $found 0]
                }
                dict incr counts $kind [llength $found]
            }
            set last [lindex $lines end]
        }
    } finally {
        close $channel
    }
    return [dict create missing [dict get $counts no] first [dict get $firsts no] \
        unprobed [dict get $counts unprobed] first_unprobed [dict get $firsts unprobed] \
        finished [expr {$last eq "end of readback"}]]
}

# Read the plan's accepted warnings
proc ital::readback::accepted_warnings {plan} {
    set channel [open $plan r]
    try {
        while {[gets $channel line] >= 0 && $line ne "set rounds \{"} {
            if {[string match "set accepted *" $line]} {
                return [lindex $line 2]
            }
        }
    } finally {
        close $channel
    }
    ital::fail "$plan has no list of accepted warnings"
}

# Find warnings and errors
# ACCEPTED lists {NUMBER TEXT} pairs, each an OpenSTA warning that ends in TEXT
proc ital::readback::problems {text {accepted {}}} {
    set found {}
    foreach line [regexp -all -inline -line {^.*(?:Warning|Error|ERROR|warning:|error:).*$} $text] {
        set known 0
        foreach warning $accepted {
            lassign $warning number ending
            if {[string first "Warning $number: " $line] == 0
                    && [string range $line end-[expr {[string length $ending] - 1}] end] eq $ending} {
                set known 1
            }
        }
        if {!$known} {
            lappend found $line
        }
    }
    return $found
}

# Compare readbacks line by line, a chunk of lines at a time
# Equal runs of lines are compared whole, and a run that differs line by line.
proc ital::readback::compare {first second} {
    set left [open $first r]
    set right [open $second r]
    set lines 0
    set numbers 0
    set differing 0
    set differences {}
    set left_lines {}
    set right_lines {}
    set left_rest ""
    set right_rest ""
    try {
        while 1 {
            if {[llength $left_lines] == 0} {
                set left_lines [next_lines $left left_rest]
            }
            if {[llength $right_lines] == 0} {
                set right_lines [next_lines $right right_rest]
            }
            if {[llength $left_lines] == 0 && [llength $right_lines] == 0} {
                break
            }
            if {[llength $left_lines] == 0 || [llength $right_lines] == 0} {
                incr lines
                incr differing
                lappend differences "line $lines: one readback ends early"
                break
            }

            set count [expr {min([llength $left_lines], [llength $right_lines])}]
            set run_left [lrange $left_lines 0 $count-1]
            set run_right [lrange $right_lines 0 $count-1]
            set left_lines [lrange $left_lines $count end]
            set right_lines [lrange $right_lines $count end]
            incr numbers [regexp -all {[-+]?[0-9]*\.[0-9]+(?:e[-+]?[0-9]+)?} [join $run_left \n]]
            if {$run_left eq $run_right} {
                incr lines $count
                continue
            }
            foreach line_a $run_left line_b $run_right {
                incr lines
                if {$line_a ne $line_b} {
                    incr differing
                    if {[llength $differences] < 20} {
                        lappend differences "line $lines: $line_a | $line_b"
                    }
                }
            }
        }
    } finally {
        close $left
        close $right
    }
    return [dict create lines $lines numbers $numbers differing $differing differences $differences]
}

# Collect OpenSTA and Yosys messages
proc ital::readback::reader_messages {library directory} {
    file mkdir $directory
    set script [file join $directory read_liberty.tcl]
    ital::write_file $script [list read_liberty [file normalize $library]]\n
    set messages {}
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} text]} {
        lappend messages "OpenSTA failed: $text"
    } else {
        lappend messages {*}[lmap line [problems $text] {string cat "OpenSTA: " $line}]
    }
    if {[catch {exec yosys -q -p [list read_liberty -lib [file normalize $library]] 2>@1} text]} {
        lappend messages "Yosys failed: $text"
    } else {
        lappend messages {*}[lmap line [problems $text] {string cat "Yosys: " $line}]
    }
    return $messages
}
