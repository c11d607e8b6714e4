# ITAL runs: one ngspice per deck, its checks, and the point results

namespace eval ital::run {
    # Figures every point result must carry
    variable fields {cell_rise cell_fall rise_transition fall_transition charge_rise charge_fall window tries}

    # Log lines shown when a run fails
    variable tail_lines 15

    # An echoed delvto further than this from BASE - OFFSET is off its target, volts
    variable delvto_tolerance 1e-6

    # Log lines that void a run
    variable error_pattern {\merror\M|\mfailed\M|\mfatal\M|\mabort}
}

# Read the point hashes a deck holds, in order
proc ital::run::deck_points {deck} {
    set hashes {}
    foreach {- hash} [regexp -all -inline -line {^\* point ([0-9a-f]{64})$} [ital::read_file $deck]] {
        lappend hashes $hash
    }
    return $hashes
}

# Read the aged devices a deck declares: label, instance and offset
proc ital::run::deck_ages {deck} {
    set ages {}
    foreach {- label instance offset} [regexp -all -inline -line {^\* age (\S+) (\S+) (\S+)$} [ital::read_file $deck]] {
        dict set ages $label $instance $offset
    }
    return $ages
}

# Check the echoed delvto lines against the offsets a deck declares
#
# Every declared device must be echoed, every echo must be declared with
# the same offset, and each echoed value must be BASE - OFFSET.
proc ital::run::check_ages {log ages} {
    variable delvto_tolerance
    set problems {}
    set echoed {}
    foreach line [split $log \n] {
        if {![string match "ital: delvto *" $line]} {
            continue
        }
        if {![regexp {^ital: delvto (\S+) (\S+) value=(\S+) base=(\S+) offset=(\S+)$} $line -> label instance value base offset]} {
            lappend problems "unreadable delvto echo: $line"
            continue
        }
        if {![ital::finite $value] || ![ital::finite $base] || ![ital::finite $offset]} {
            lappend problems "delvto echo with a figure that is not a finite number: $line"
            continue
        }
        if {![dict exists $ages $label $instance]} {
            lappend problems "$label echoes the delvto of $instance, which the deck does not age"
            continue
        }
        set declared [dict get $ages $label $instance]
        if {$offset != $declared} {
            lappend problems "$label $instance echoes offset $offset, but the deck declares $declared"
        }
        set target [expr {$base - $offset}]
        if {abs($value - $target) > $delvto_tolerance} {
            lappend problems "$label $instance runs with delvto $value, off its target [format %.6g $target] (base $base, offset $offset)"
        }
        dict set echoed $label $instance 1
    }
    dict for {label devices} $ages {
        foreach instance [dict keys $devices] {
            if {![dict exists $echoed $label $instance]} {
                lappend problems "$label $instance was aged but its delvto was never echoed"
            }
        }
    }
    return $problems
}

# Judge a log and return the results of every point, or fail
proc ital::run::parse {log hashes {ages {}}} {
    variable fields
    variable error_pattern
    set problems [check_ages $log $ages]
    set results {}
    set ended 0
    foreach line [split $log \n] {
        if {[regexp {^ital: point ([0-9a-f]{64}) (.*)$} $line -> hash rest]} {
            set values {}
            foreach pair [regexp -all -inline {\S+} $rest] {
                if {![regexp {^([a-z_]+)=(.*)$} $pair -> name value] || ![ital::finite $value]} {
                    lappend problems "unreadable figure '$pair' for point $hash"
                    continue
                }
                dict set values $name $value
            }
            foreach name $fields {
                if {![dict exists $values $name]} {
                    lappend problems "point $hash has no $name"
                }
            }
            dict set results $hash $values
        } elseif {[regexp {^ital: deck end} $line]} {
            set ended 1
        } elseif {[regexp {^ital: (wrong level|unsettled)} $line]} {
            lappend problems [string range $line 6 end]
        } elseif {[regexp -nocase $error_pattern $line]} {
            lappend problems [string trim $line]
        }
    }
    if {!$ended} {
        lappend problems "the deck did not reach its end"
    }
    foreach hash $hashes {
        if {![dict exists $results $hash]} {
            lappend problems "point $hash has no result"
        }
    }
    if {[llength $problems] > 0} {
        ital::fail [join [lsort -unique $problems] \n]
    }
    return $results
}

# Run one deck in its own folder and cache its points
proc ital::run::deck {deck} {
    variable tail_lines
    set deck [file normalize $deck]
    set name [file rootname [file tail $deck]]
    set folder [ital::build run $name]
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder ngspice.log]
    set hashes [deck_points $deck]
    if {[llength $hashes] == 0} {
        ital::fail "deck $deck holds no point"
    }
    ital::say "run $name: [llength $hashes] points"

    # Run ngspice on one thread, timing the model load apart from the transients
    set ::env(OMP_NUM_THREADS) 1
    set started [clock milliseconds]
    set loaded ""
    set channel [open |[list stdbuf -oL ngspice -b $deck < /dev/null 2>@1] r]
    set output [open $log w]
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {$loaded eq "" && [string match "ital: loaded*" $line]} {
            set loaded [clock milliseconds]
        }
    }
    close $output
    set status [catch {close $channel} message]
    set finished [clock milliseconds]
    set text [ital::read_file $log]
    try {
        if {$status} {
            ital::fail "ngspice exited with an error: [lindex [split $message \n] 0]"
        }
        set results [parse $text $hashes [deck_ages $deck]]
    } on error {problem} {
        set tail [lrange [split [string trimright $text] \n] end-[expr {$tail_lines - 1}] end]
        ital::fail "run of deck $deck failed:\n$problem\nlast lines of $log:\n[join $tail \n]"
    }
    if {$loaded eq ""} {
        set loaded $started
    }

    # Cache one result per point
    dict for {hash values} $results {
        set text ""
        dict for {field value} $values {
            append text "$field $value\n"
        }
        ital::write_file [ital::build points $hash.txt] $text
    }
    set transients 0
    dict for {hash values} $results {
        incr transients [expr {int([dict get $values tries])}]
    }
    ital::write_file [file join $folder done] [join [list \
        "points [llength $hashes]" "transients $transients" \
        "load_seconds [format %.3f [expr {($loaded - $started) / 1000.0}]]" \
        "transient_seconds [format %.3f [expr {($finished - $loaded) / 1000.0}]]"] \n]\n
    return [llength $hashes]
}

# Read one cached point result
proc ital::run::result {hash} {
    set path [ital::build points $hash.txt]
    if {![file exists $path]} {
        ital::fail "point $hash has no result in [file dirname $path]"
    }
    set values {}
    foreach line [split [string trim [ital::read_file $path]] \n] {
        if {![regexp {^(\S+) (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            ital::fail "point result $path has an unreadable line: $line"
        }
        dict set values $name $value
    }
    return $values
}
