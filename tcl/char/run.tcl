# ITAL runs: one ngspice per deck, its checks, and the point results

namespace eval ital::run {
    # Figures of every point, and of each output edge it ran
    variable fields {window tries}
    variable edge_fields {cell_@ @_transition}

    # Log lines shown on failure
    variable tail_lines 15

    # Tolerance of an echoed delvto around BASE - OFFSET, volts
    variable delvto_tolerance 1e-6

    # Lines that void a run
    variable error_pattern {\merror\M|\mfailed\M|\mfatal\M|\mabort}

    # Watchdog of a deck, seconds. A point under the settings below takes
    # well under a second.
    variable watchdog_seconds 120
    variable watchdog_seconds_per_point 2
    variable watchdog_settings {trtol 0.12 reltol 1e-4 cap 3.0}
}

# Size a deck's watchdog from its transient settings
# Tighter tolerances and a smaller step cap take more time points. The
# allowance a point grows with the cube root of the tolerance product, as the
# local error of the integration goes with the cube of the step, and with the
# square root of the cap's ratio. Both err on the long side, so that the
# watchdog still kills only a deck that hangs. A deck without an option line
# runs at ngspice's own, looser tolerances.
proc ital::run::watchdog_limit {text points} {
    variable watchdog_seconds
    variable watchdog_seconds_per_point
    variable watchdog_settings
    set settings {trtol 7 reltol 1e-3 cap ""}
    foreach line [regexp -all -inline -line -nocase {^\.options?\s.*$} $text] {
        foreach name {trtol reltol} {
            if {[regexp -nocase "\\m$name=(\\S+)" $line -> value]} {
                if {![ital::finite $value] || $value <= 0} {
                    ital::fail "the deck sets $name to '$value', not a positive number"
                }
                dict set settings $name $value
            }
        }
    }
    if {[regexp -line {^\* step cap (\S+)} $text -> cap]} {
        if {$cap ne "none" && (![ital::finite $cap] || $cap <= 0)} {
            ital::fail "the deck gives a step cap of '$cap', not a positive number or none"
        }
        dict set settings cap [expr {$cap eq "none" ? "" : $cap}]
    }
    set tolerance [expr {[dict get $watchdog_settings trtol] * [dict get $watchdog_settings reltol] \
        / ([dict get $settings trtol] * [dict get $settings reltol])}]
    set factor [expr {max(1.0, pow($tolerance, 1.0 / 3))}]
    if {[dict get $settings cap] ne ""} {
        set factor [expr {$factor * max(1.0, sqrt([dict get $watchdog_settings cap] / [dict get $settings cap]))}]
    }
    return [expr {int(ceil($watchdog_seconds + $watchdog_seconds_per_point * $factor * $points))}]
}

# Read a deck's point hashes
proc ital::run::deck_points {deck} {
    set hashes {}
    foreach {- hash} [regexp -all -inline -line {^\* point ([0-9a-f]{64})$} [ital::read_file $deck]] {
        lappend hashes $hash
    }
    return $hashes
}

# Read a deck's declared ages
proc ital::run::deck_ages {deck} {
    set ages {}
    foreach {- label instance offset} [regexp -all -inline -line {^\* age (\S+) (\S+) (\S+)$} [ital::read_file $deck]] {
        dict set ages $label $instance $offset
    }
    return $ages
}

# Check the delvto echoes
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

# Read the deck's transient counts from its rusage lines
proc ital::run::counts {log} {
    set counts {}
    foreach {name label} {iterations {Transient iterations} timepoints {Transient timepoints} rejected {Rejected timepoints}} {
        if {![regexp -line "^$label = (\\d+)\\s*\$" $log -> value]} {
            ital::fail "the log has no line '$label = N'"
        }
        dict set counts $name $value
    }
    return $counts
}

# Name the figures a point's result lacks
# A point runs both output edges or one, and reports a delay, a slew and an
# input charge for each.
proc ital::run::missing_figures {values} {
    variable fields
    variable edge_fields
    set problems {}
    foreach name $fields {
        if {![dict exists $values $name]} {
            lappend problems "has no $name"
        }
    }
    set edges 0
    foreach edge {rise fall} {
        set present [lmap field $edge_fields {dict exists $values [string map [list @ $edge] $field]}]
        if {"1" in $present} {
            incr edges
            foreach field $edge_fields flag $present {
                if {!$flag} {
                    lappend problems "has no [string map [list @ $edge] $field]"
                }
            }
        }
    }
    set charges [llength [lmap edge {rise fall} {expr {[dict exists $values charge_$edge] ? 1 : [continue]}}]]
    if {$edges == 0} {
        lappend problems "has no delay"
    } elseif {$charges != $edges} {
        lappend problems "has $charges input charges for $edges output edges"
    }
    return $problems
}

# Parse a log's point results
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
            foreach problem [missing_figures $values] {
                lappend problems "point $hash $problem"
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

# Run and cache one deck
proc ital::run::deck {deck} {
    variable tail_lines
    variable watchdog_seconds
    variable watchdog_seconds_per_point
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
    set limit [watchdog_limit [ital::read_file $deck] [llength $hashes]]
    ital::say "run $name: [llength $hashes] points"

    # Run ngspice on one thread
    set started [clock milliseconds]
    set loaded ""
    set command [list {*}[ital::watchdog $limit] env OMP_NUM_THREADS=1 stdbuf -oL ngspice -b $deck]
    set channel [open |[list {*}$command < /dev/null 2>@1] r]
    set output [open $log w]
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {$loaded eq "" && [string match "ital: loaded*" $line]} {
            set loaded [clock milliseconds]
        }
    }
    close $output
    set status [catch {close $channel} message options]
    set finished [clock milliseconds]
    set text [ital::read_file $log]
    try {
        ital::check_exit ngspice $status $message $options $limit
        set results [parse $text $hashes [deck_ages $deck]]
        set counts [counts $text]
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

    # Record the run
    set transients 0
    dict for {hash values} $results {
        incr transients [expr {int([dict get $values tries])}]
    }
    ital::write_file [file join $folder points] "[join $hashes \n]\n"
    ital::write_file [file join $folder done] [join [list \
        "points [llength $hashes]" "transients $transients" \
        "iterations [dict get $counts iterations]" "timepoints [dict get $counts timepoints]" \
        "rejected [dict get $counts rejected]" \
        "load_seconds [format %.3f [expr {($loaded - $started) / 1000.0}]]" \
        "transient_seconds [format %.3f [expr {($finished - $loaded) / 1000.0}]]"] \n]\n
    return [llength $hashes]
}

# Read one run record
proc ital::run::record {folder} {
    set path [file join $folder done]
    set record {}
    foreach line [split [string trim [ital::read_file $path]] \n] {
        if {![regexp {^(\S+) (\S+)$} $line -> name value] || ![ital::finite $value]} {
            ital::fail "run record $path has an unreadable line: $line"
        }
        dict set record $name $value
    }
    foreach name {points transients iterations timepoints rejected load_seconds transient_seconds} {
        if {![dict exists $record $name]} {
            ital::fail "run record $path has no $name"
        }
    }
    return $record
}

# Find the run folders behind HASHES, each once
proc ital::run::folders {hashes} {
    set made {}
    foreach list [glob -nocomplain [ital::build run * points]] {
        set folder [file dirname $list]
        if {![file exists [file join $folder done]]} {
            continue
        }
        foreach hash [split [string trim [ital::read_file $list]] \n] {
            dict set made $hash $folder
        }
    }
    set folders {}
    foreach hash $hashes {
        if {![dict exists $made $hash]} {
            ital::fail "point $hash has no run record in [ital::build run]"
        }
        dict set folders [dict get $made $hash] 1
    }
    return [lsort [dict keys $folders]]
}

# Add up run records
proc ital::run::total {folders} {
    set totals [dict create decks 0 points 0 transients 0 iterations 0 timepoints 0 rejected 0 \
        load_seconds 0.0 transient_seconds 0.0]
    foreach folder $folders {
        dict incr totals decks
        dict for {name value} [record $folder] {
            dict set totals $name [expr {[dict get $totals $name] + $value}]
        }
    }
    return $totals
}

# Sum the runs behind HASHES
proc ital::run::records {hashes} {
    return [total [folders $hashes]]
}

# Sum the runs behind HASHES by the kind of pass that ran them
# The fresh run's kinds are grid and check, the training run's train, fit
# and top. Each of KINDS is in the result, with nothing run if need be.
proc ital::run::records_by_kind {hashes {kinds {grid check}}} {
    set folders [dict create {*}[concat {*}[lmap kind $kinds {list $kind {}}]]]
    foreach folder [folders $hashes] {
        if {![regexp {\.\d+\.([a-z]+)\.\d+\.[0-9a-f]+$} [file tail $folder] -> kind]} {
            ital::fail "run folder $folder is not named as a deck of a pass"
        }
        dict lappend folders $kind $folder
    }
    return [dict map {kind list} $folders {total $list}]
}

# Read one cached point result
proc ital::run::result {hash} {
    set path [ital::build points $hash.txt]
    if {![file exists $path]} {
        ital::fail "point $hash has no result in [file dirname $path]"
    }
    set values {}
    foreach line [split [string trim [ital::read_file $path]] \n] {
        if {![regexp {^(\S+) (\S+)$} $line -> name value] || ![ital::finite $value]} {
            ital::fail "point result $path has an unreadable line: $line"
        }
        dict set values $name $value
    }
    return $values
}
