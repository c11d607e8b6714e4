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
        ital::fail "$where: table template $template is not defined in the library"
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

# Build the netlist and plan
proc ital::readback::plan {tree directory} {
    set templates [templates $tree]
    set ports {}
    set instances {}
    set netlist ""
    set probe_count 0
    set left_out {}
    set number 0

    foreach cell [ital::liberty::groups $tree cell] {
        set cell_name [ital::liberty::name $cell]
        set instance u$number
        incr number
        lappend instances $instance $cell_name
        foreach kind {bus bundle} {
            if {[llength [ital::liberty::groups $cell $kind]] > 0} {
                ital::fail "cell $cell_name has $kind groups, which the readback does not cover"
            }
        }

        # Give each pin a port
        set connections {}
        set cell_ports {}
        foreach pin [ital::liberty::groups $cell pin] {
            set pin_name [ital::liberty::name $pin]
            set direction [ital::liberty::attribute_or $pin direction ""]
            if {$direction in {input output inout}} {
                set port ${instance}_$pin_name
                lappend ports $port $direction
                lappend connections ".$pin_name\($port\)"
                dict set cell_ports $pin_name $port
            }
        }
        append netlist "  $cell_name $instance ([join $connections {, }]);\n"

        # Collect each table's probes
        set probes {}
        foreach pin [ital::liberty::groups $cell pin] {
            set pin_name [ital::liberty::name $pin]
            foreach group [ital::liberty::groups $pin] {
                set type [ital::liberty::type $group]
                if {$type ni {timing internal_power}} {
                    continue
                }
                set related_pins [ital::liberty::attribute_or $group related_pin ""]
                if {$related_pins eq ""} {
                    set related_pins [list $pin_name]
                }
                foreach related $related_pins {
                    set where "$cell_name pin $pin_name $type from $related"
                    if {![dict exists $cell_ports $pin_name] || ![dict exists $cell_ports $related]} {
                        dict incr left_out "$type groups of pins that are not ports ([ital::liberty::attribute_or $pin direction none])"
                        continue
                    }
                    set own [dict get $cell_ports $pin_name]
                    set from [dict get $cell_ports $related]
                    if {$type eq "timing"} {
                        set report [list dcalc $instance/$related $instance/$pin_name]
                    } else {
                        set report [list power $instance]
                    }
                    foreach table [ital::liberty::groups $group] {
                        foreach point [table_points $table $templates $own $from $where] {
                            dict set probes [list $report [lsort $point]] 1
                        }
                    }
                }
            }
        }
        incr probe_count [dict size $probes]

        # Pack the cell's probes into rounds; cells share no port, so round k
        # of every cell goes into round k of the plan
        set index 0
        foreach round [pack [dict keys $probes]] {
            lappend round_settings($index) {*}[lindex $round 0]
            lappend round_reports($index) {*}[lindex $round 1]
            incr index
        }
    }
    set rounds {}
    for {set index 0} {[info exists round_settings($index)]} {incr index} {
        lappend rounds [list $round_settings($index) $round_reports($index)]
    }

    # Write the netlist
    file mkdir $directory
    set declarations [lmap {port direction} $ports {string cat "  $direction $port;"}]
    ital::write_file [file join $directory top.v] [join [list \
        "// Generated by ital::readback::plan: one instance of each cell, each pin on a port of its own" \
        "module top ([join [dict keys $ports] {, }]);" \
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

    # Write the plan for sta/readback.tcl
    set lines [list "# Generated by ital::readback::plan from library [ital::liberty::name $tree]"]
    lappend lines [list set instances $instances] [list set ports $ports] [list set fixed $fixed]
    lappend lines "set rounds \{"
    foreach round $rounds {
        lappend lines "  [list $round]"
    }
    lappend lines "\}"
    ital::write_file [file join $directory plan.tcl] [join $lines \n]\n

    return [dict create instances [expr {[llength $instances] / 2}] ports [dict size $ports] \
        probes $probe_count rounds [llength $rounds] left_out $left_out]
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
    if {[catch {exec sta -no_init -no_splash -exit $driver >& $log} message]} {
        ital::fail "OpenSTA stopped reading back $library: $message; see $log"
    }
    set problems [problems [ital::read_file $log]]
    if {[llength $problems] > 0} {
        ital::fail "OpenSTA reported on $library: [lindex $problems 0]; see $log"
    }
    if {![file exists $output] || ![regexp {\nend of readback\n$} [ital::read_file $output]]} {
        ital::fail "the readback of $library did not finish; see $log"
    }
    return $output
}

# Find warnings and errors
proc ital::readback::problems {text} {
    return [regexp -all -inline -line {^.*(?:Warning|Error|ERROR|warning:|error:).*$} $text]
}

# Compare readbacks line by line
proc ital::readback::compare {first second} {
    set left [open $first r]
    set right [open $second r]
    set lines 0
    set numbers 0
    set differing 0
    set differences {}
    try {
        while 1 {
            set a [gets $left line_a]
            set b [gets $right line_b]
            if {$a < 0 && $b < 0} {
                break
            }
            incr lines
            if {$a < 0 || $b < 0} {
                incr differing
                lappend differences "line $lines: one readback ends early"
                break
            }
            incr numbers [regexp -all {[-+]?[0-9]*\.[0-9]+(?:e[-+]?[0-9]+)?} $line_a]
            if {$line_a ne $line_b} {
                incr differing
                if {[llength $differences] < 20} {
                    lappend differences "line $lines: $line_a | $line_b"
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
