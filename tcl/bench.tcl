# ITAL deck benchmark: one deck of many points against a deck for each point

namespace eval ital::bench {
    # Benchmark cell and arc
    variable cell sky130_fd_sc_hd__a2bb2oi_1
    variable arc Y/B1/negative_unate
}

# Select the benchmark arc's points
proc ital::bench::points {cell} {
    variable arc
    set points {}
    foreach point [ital::char::grid_points $cell] {
        set key [join [list [dict get $point output] [dict get $point input] [dict get $point sense]] /]
        if {$key eq $arc} {
            lappend points $point
        }
    }
    if {[llength $points] == 0} {
        ital::fail "[dict get $cell name] has no arc $arc to benchmark"
    }
    return $points
}

# Run decks and total their records
proc ital::bench::run_decks {decks} {
    set totals [dict create seconds 0.0 load_seconds 0.0 transient_seconds 0.0 points 0]
    foreach deck $decks {
        set started [clock milliseconds]
        ital::run::deck $deck
        dict set totals seconds [expr {[dict get $totals seconds] + ([clock milliseconds] - $started) / 1000.0}]
        set record [ital::run::record [ital::build run [file rootname [file tail $deck]]]]
        foreach name {load_seconds transient_seconds points} {
            dict set totals $name [expr {[dict get $totals $name] + [dict get $record $name]}]
        }
    }
    return $totals
}

# Find the largest relative difference
proc ital::bench::difference {first second} {
    set worst 0.0
    set where ""
    dict for {hash values} $first {
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set a [dict get $values $name]
            set b [dict get $second $hash $name]
            set relative [expr {abs($a - $b) / max(abs($a), abs($b))}]
            if {$relative > $worst} {
                set worst $relative
                set where "$name of point $hash"
            }
        }
    }
    return [list $worst $where]
}

# Compute the runs' figures
proc ital::bench::figures {runs count} {
    set figures {}
    dict for {name totals} $runs {
        set seconds [dict get $totals seconds]
        set load [dict get $totals load_seconds]
        dict set figures $name [dict create seconds $seconds point [expr {$seconds / $count}] \
            share [expr {$load / ($load + [dict get $totals transient_seconds])}]]
    }
    set base [dict get $figures ital seconds]
    dict set figures single_ratio [expr {[dict get $figures single seconds] / $base}]
    dict set figures kept_ratio [expr {[dict get $figures kept seconds] / $base}]
    return $figures
}

# Benchmark and write REPORT
proc ital::bench::decks {corner report command} {
    variable cell
    variable arc
    set header_path [file normalize [ital::build header $corner.dict]]
    set netlist [file normalize [ital::build extracted $cell.spice]]
    foreach path [list $header_path $netlist] {
        if {![file exists $path]} {
            ital::fail "$path is missing; run make extract first"
        }
    }

    # Work in a build folder of its own, so that no point comes from the cache
    set saved [expr {[info exists ::env(ITAL_BUILD)] ? $::env(ITAL_BUILD) : ""}]
    set ::env(ITAL_BUILD) [file normalize [ital::build bench decks]]
    try {
        file delete -force [ital::build]
        file mkdir [ital::build extracted]
        file copy $netlist [ital::build extracted $cell.spice]
        set prepared [ital::char::prepare $corner $cell [ital::header::load $header_path]]
        set context [dict get $prepared context]
        set points [points $prepared]
        set count [llength $points]
        set hashes [lmap point $points {ital::char::hash $context $point}]

        # Run ITAL's single deck
        ital::say "bench: one deck of $count points"
        set decks [ital::deck::write $context $points ital $count]
        set ital [run_decks $decks]
        set ital_results {}
        foreach hash $hashes {
            dict set ital_results $hash [ital::run::result $hash]
        }

        # Rerun keeping plots and vectors
        file delete -force [ital::build points]
        ital::say "bench: the same deck without destroy all and .save"
        set deck [lindex $decks 0]
        set plain [file rootname $deck].plain.sp
        set lines [lmap line [split [ital::read_file $deck] \n] {
            expr {[regexp {^\s*destroy all\s*$|^\.save\s} $line] ? [continue] : $line}
        }]
        ital::write_file $plain [join $lines \n]
        set kept [run_decks [list $plain]]
        set same 0
        foreach hash $hashes {
            if {[ital::run::result $hash] eq [dict get $ital_results $hash]} {
                incr same
            }
        }

        # Run one deck per point
        file delete -force [ital::build points]
        ital::say "bench: $count decks of one point"
        # Start each window from ITAL's result for its point, as a point alone
        # has no lighter load to scale from and would run out of retries
        set decks {}
        foreach point $points hash $hashes {
            set values [dict get $ital_results $hash]
            dict set point estimate [list \
                [expr {max([dict get $values cell_rise], [dict get $values cell_fall])}] \
                [expr {max([dict get $values rise_transition], [dict get $values fall_transition])}]]
            lappend decks {*}[ital::deck::write $context [list $point] single 1]
        }
        set single [run_decks $decks]
        set single_results {}
        foreach hash $hashes {
            dict set single_results $hash [ital::run::result $hash]
        }
    } finally {
        if {$saved eq ""} {
            unset ::env(ITAL_BUILD)
        } else {
            set ::env(ITAL_BUILD) $saved
        }
    }

    # Tabulate the three runs
    lassign [difference $ital_results $single_results] worst where
    set figures [figures [dict create ital $ital kept $kept single $single] $count]
    set ratio [dict get $figures single_ratio]
    set kept_ratio [dict get $figures kept_ratio]
    set share [dict get $figures ital share]
    set rows {}
    foreach name {ital kept single} label {{one deck, ITAL} {one deck, every plot kept} {a deck a point}} decks [list 1 1 $count] {
        lappend rows [list $label $decks $count [format %.1f [dict get $figures $name seconds]] \
            [format %.3f [dict get $figures $name point]] [format %.1f%% [expr {100.0 * [dict get $figures $name share]}]]]
    }
    set commit [string trim [exec git -C $ital::root rev-parse --short HEAD]]
    set lines [list \
        "# Deck benchmark at $corner" "" \
        "This file is generated by `$command` (tcl/bench.tcl), which `make bench` runs, and is rewritten with each run." "" \
        "## Run" "" \
        "The figures come from one run of `$command` at commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], on a machine with [exec nproc --all] processors, of which the run could use [exec nproc]. The three runs went one after the other, each deck on one ngspice thread." "" \
        "## Points" "" \
        "The points are every side state of $cell arc $arc at every point of the kit's grid, $count points in all. ITAL's run puts them in one deck. The second run is the same deck with its `destroy all` lines and its `.save` line taken out, so that ngspice keeps every plot and every vector. The third gives each point a deck of its own, so that ngspice loads the models for every point, the way a characteriser that runs a point at a time works. Each of those decks starts its window from ITAL's result for its point, so that it needs no retry." "" \
        "## Result" "" \
        [ital::report::table {run decks points seconds {seconds a point} {model load share}} $rows] "" \
        "A deck of its own for each point takes [format %.1f $ratio] times as long a point as ITAL's deck. The model load is [format %.1f%%  [expr {100.0 * $share}]] of ITAL's run. Keeping every plot and vector makes the deck take [format %.2f $kept_ratio] times as long, and $same of its $count points print figures identical to ITAL's." "" \
        "The largest relative difference between the figures of ITAL's deck and those of the decks of one point is [format %.4f%% [expr {100.0 * $worst}]], at $where. The two runs start each point's first window differently." \
    ]
    ital::write_file $report "[join $lines \n]\n"
    if {$same != $count} {
        ital::fail "[expr {$count - $same}] of $count points changed when the deck kept every plot and vector; see $report"
    }
    return [dict create ratio $ratio share $share difference $worst]
}
