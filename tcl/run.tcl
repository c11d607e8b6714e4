# ITAL runs: one ngspice per deck, its checks, and the point results

namespace eval ital::run {
    # Figures every point result must carry
    variable fields {cell_rise cell_fall rise_transition fall_transition charge_rise charge_fall window tries}

    # Log lines shown when a run fails
    variable tail_lines 15
}

# Read the point hashes a deck holds, in order
proc ital::run::deck_points {deck} {
    set hashes {}
    foreach {- hash} [regexp -all -inline -line {^\* point ([0-9a-f]{64})$} [ital::read_file $deck]] {
        lappend hashes $hash
    }
    return $hashes
}

# Judge a log and return the results of every point, or fail
proc ital::run::parse {log hashes} {
    variable fields
    set problems {}
    set results {}
    set ended 0
    foreach line [split $log \n] {
        if {[regexp {^ital: point ([0-9a-f]{64}) (.*)$} $line -> hash rest]} {
            set values {}
            foreach pair [regexp -all -inline {\S+} $rest] {
                if {![regexp {^([a-z_]+)=(.*)$} $pair -> name value] || ![string is double -strict $value]} {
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
        } elseif {[regexp -nocase {\merror\M|\mfailed\M|\mfatal\M|\mabort} $line]} {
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
        set results [parse $text $hashes]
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
