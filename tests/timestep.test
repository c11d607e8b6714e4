# Transient settings and window: the sample against a converged run, and a longer window

source [file join [file dirname [info script]] common.tcl]

set ::env(ITAL_BUILD) [scratch timestep]
set corner tt_025C_1v80
set names [dict keys $ital::bench::study_arcs]
set bound $ital::bench::bound

puts "extract the cells"
ital::header::build $corner $names
ital::extract::corner $corner $names
set header [ital::header::load [ital::build header $corner.dict]]

# Fixed sample of the settings study: every side state and timing group of
# one input of each cell at the four grid corners and the centre
set cells {}
set sample {}
dict for {name inputs} $ital::bench::study_arcs {
    set cell [ital::char::prepare $corner $name $header]
    dict set cells $name $cell
    foreach point [ital::bench::study_points $cell $inputs] {
        lappend sample [list $name $point]
    }
}

# Simulate the sample as the settings stand and return its figures
proc run_sample {pass} {
    set batch {}
    foreach entry $::sample {
        lassign $entry name point
        dict lappend batch $name $point
    }
    ital::char::simulate $::cells $batch $pass 2
    lmap entry $::sample {
        lassign $entry name point
        ital::run::result [ital::char::hash [dict get $::cells $name context] $point]
    }
}

# Find the largest relative difference of FIELDS and where it is
proc worst_change {reference other fields {entries ""}} {
    if {$entries eq ""} {
        set entries $::sample
    }
    set worst 0
    set where ""
    foreach first $reference second $other entry $entries {
        foreach field $fields {
            set a [dict get $first $field]
            set b [dict get $second $field]
            set change [expr {abs($b - $a) / abs($a)}]
            if {$change > $worst} {
                set worst $change
                lassign $entry name point
                set where "$field of $name [dict get $point input] to [dict get $point output], slew [dict get $point slew], load [dict get $point load]"
            }
        }
    }
    return [list $worst $where]
}

# Judge a change against the bound, printing it
proc judge {change} {
    lassign $change worst where
    puts "  largest difference [format %.4f [expr {100 * $worst}]]% at $where, limit [expr {100 * $::bound}]%"
    return [expr {$worst <= $::bound ? "within" : "beyond"}]
}

# Rebuild the contexts, whose deck header holds the settings
proc refresh {} {
    foreach name [dict keys $::cells] {
        dict set ::cells $name context [ital::deck::context $::corner $name $::header [ital::build extracted $name.spice]]
    }
}

puts "simulate the sample of [llength $sample] points as characterised"
set reference [run_sample sample]

puts "simulate the sample converged: [ital::bench::describe [dict get $ital::bench::converged converged]]"
ital::bench::with_settings [dict get $ital::bench::converged converged] {
    refresh
    set converged [run_sample converged]
}
refresh

test settings-delays {every delay of the sample is within 0.1% of the converged run} {
    judge [worst_change $converged $reference {cell_rise cell_fall}]
} within

test settings-slews {every slew of the sample is within 0.1% of the converged run} {
    judge [worst_change $converged $reference {rise_transition fall_transition}]
} within

test converged-watchdog {every converged deck ran well inside its watchdog, at most half of it} {
    set tight {}
    foreach folder [glob -directory [ital::build run] *.converged.*] {
        set deck [ital::build decks [file tail $folder].sp]
        set limit [ital::run::watchdog_limit [ital::read_file $deck] [llength [ital::run::deck_points $deck]]]
        set record [ital::run::record $folder]
        set seconds [expr {[dict get $record load_seconds] + [dict get $record transient_seconds]}]
        puts "  [file tail $folder]: [format %.1f $seconds] s of a watchdog of $limit s"
        if {$seconds > $limit / 2.0} {
            lappend tight [file tail $folder]
        }
    }
    set tight
} {}

puts "simulate the sample under the settings before the study: [ital::bench::describe [dict get $ital::bench::candidates earlier]]"
ital::bench::with_settings [dict get $ital::bench::candidates earlier] {
    refresh
    set earlier [run_sample earlier]
}
refresh

test settings-earlier-fail {the settings before the study, about 0.35% off the converged run, miss the bound} {
    judge [worst_change $converged $earlier {cell_rise cell_fall rise_transition fall_transition}]
} beyond

puts "simulate the sample under the settings chosen before the library check: [ital::bench::describe [dict get $ital::bench::candidates trap_0.12_1e-4]]"
ital::bench::with_settings [dict get $ital::bench::candidates trap_0.12_1e-4] {
    refresh
    set before_library [run_sample before_library]
}
refresh

test settings-before-library-fail {the settings chosen before every library point was held to the converged run miss the bound at inv_1's slow point} {
    lassign [worst_change $converged $before_library {cell_rise cell_fall rise_transition fall_transition}] worst where
    list [judge [list $worst $where]] [string match "cell_fall of sky130_fd_sc_hd__inv_1 A to Y, slew 1.07537, load 0.0005" $where]
} {beyond 1}

puts "simulate the sample with every window at least 40 ns"
set saved $ital::deck::floor
set ital::deck::floor 40e-9
refresh
set long [run_sample long]
set ital::deck::floor $saved
refresh

test window-delays {with every window at least 40 ns, every delay stays within 0.1% of the converged run} {
    judge [worst_change $converged $long {cell_rise cell_fall}]
} within

test window-slews {with every window at least 40 ns, every slew stays within 0.1% of the converged run} {
    judge [worst_change $converged $long {rise_transition fall_transition}]
} within

test window-was-long {every point of the long run had a window of at least 40 ns} {
    llength [lmap values $long {expr {[dict get $values window] >= 40e-9 ? [continue] : 1}}]
} 0

puts "simulate one point from a window far too short"
# Take the centre of the first side state of a2bb2oi_1 B1, its fifth point
set index -1
set found 0
foreach entry $sample {
    incr index
    lassign $entry name point
    if {$name eq "sky130_fd_sc_hd__a2bb2oi_1" && [dict get $point input] eq "B1" && [incr found] == 5} {
        break
    }
}
set point [lindex $sample $index 1]
set short [dict replace $point estimate {0 0}]

test window-retry {a first window far too short doubles until the output settles, to the same figures} {
    set saved $ital::deck::floor
    set ital::deck::floor 20e-12
    dict set cells sky130_fd_sc_hd__a2bb2oi_1 context [ital::deck::context $corner sky130_fd_sc_hd__a2bb2oi_1 $header [ital::build extracted sky130_fd_sc_hd__a2bb2oi_1.spice]]
    try {
        ital::char::simulate $cells [dict create sky130_fd_sc_hd__a2bb2oi_1 [list $short]] retry 2
        set values [ital::run::result [ital::char::hash [dict get $cells sky130_fd_sc_hd__a2bb2oi_1 context] $point]]
    } finally {
        set ital::deck::floor $saved
    }
    set change [lindex [worst_change [list [lindex $reference $index]] [list $values] \
        {cell_rise cell_fall rise_transition fall_transition} [list [lindex $sample $index]]] 0]
    puts "  [dict get $values tries] windows, largest change [format %.3f [expr {100 * $change}]]%"
    list [expr {[dict get $values tries] > 2}] [expr {$change <= $bound}]
} {1 1}

puts "simulate a heavy load in a 20 ps window with no retry"
puts "  the ngspice errors below are expected, as this test forces an unsettled window"

test window-unsettled {a heavy load with a 20 ps window and no retry fails the run and caches nothing} {
    set saved_floor $ital::deck::floor
    set saved_retries $ital::deck::retries
    set ital::deck::floor 20e-12
    set ital::deck::retries 0
    set arc [lindex [dict get $cells sky130_fd_sc_hd__a2bb2oi_1 arcs] 0]
    set grid [dict get $cells sky130_fd_sc_hd__a2bb2oi_1 grid Y]
    set heavy [dict replace [ital::char::make_point $arc 0 [lindex [dict get $grid index_1] 0] \
        [lindex [dict get $grid index_2] end] 0] estimate {0 0}]
    dict set cells sky130_fd_sc_hd__a2bb2oi_1 context [ital::deck::context $corner sky130_fd_sc_hd__a2bb2oi_1 $header [ital::build extracted sky130_fd_sc_hd__a2bb2oi_1.spice]]
    try {
        set status [catch {ital::char::simulate $cells [dict create sky130_fd_sc_hd__a2bb2oi_1 [list $heavy]] unsettled 2} message]
        set hash [ital::char::hash [dict get $cells sky130_fd_sc_hd__a2bb2oi_1 context] $heavy]
    } finally {
        set ital::deck::floor $saved_floor
        set ital::deck::retries $saved_retries
    }

    # Find the run by its pass, as a deck name may end in a digest of its points
    set runs [glob -nocomplain -directory [ital::build run] sky130_fd_sc_hd__a2bb2oi_1.$corner.unsettled.0*]
    if {[llength $runs] != 1} {
        error "expected one run of pass unsettled, found [llength $runs]: $runs"
    }
    set log [ital::read_file [file join [lindex $runs 0] ngspice.log]]
    list $status [regexp {ital: unsettled} $log] [file exists [ital::build points $hash.txt]]
} {1 1 0}

cleanupTests
