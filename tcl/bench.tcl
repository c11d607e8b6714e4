# ITAL deck benchmark: transient settings, deck size, the cached make and a deck a point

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
    set totals [dict create seconds 0.0 load_seconds 0.0 transient_seconds 0.0 points 0 iterations 0]
    foreach deck $decks {
        set started [clock milliseconds]
        ital::run::deck $deck
        dict set totals seconds [expr {[dict get $totals seconds] + ([clock milliseconds] - $started) / 1000.0}]
        set record [ital::run::record [ital::build run [file rootname [file tail $deck]]]]
        foreach name {load_seconds transient_seconds points iterations} {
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

# Run one deck of many points against a deck for each point
# Returns the figures and the report's section
proc ital::bench::decks {corner} {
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
    in_build [ital::build bench decks] {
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
    set lines [list \
        "## One deck against a deck a point" "" \
        "The points are every side state of $cell arc $arc at every point of the kit's grid, $count points in all. ITAL's run puts them in one deck. The second run is the same deck with its `destroy all` lines and its `.save` line taken out, so that ngspice keeps every plot and every vector. The third gives each point a deck of its own, so that ngspice loads the models for every point, the way a characteriser that runs a point at a time works. Each of those decks starts its window from ITAL's result for its point, so that it needs no retry. The three runs went one after the other." "" \
        [ital::report::table {run decks points seconds {seconds a point} {model load share}} $rows] "" \
        "A deck of its own for each point takes [format %.1f $ratio] times as long a point as ITAL's deck. The model load is [format %.1f%%  [expr {100.0 * $share}]] of ITAL's run. Keeping every plot and vector makes the deck take [format %.2f $kept_ratio] times as long, and $same of its $count points print figures identical to ITAL's." "" \
        "The largest relative difference between the figures of ITAL's deck and those of the decks of one point is [format %.4f%% [expr {100.0 * $worst}]], at $where. The two runs start each point's first window differently." \
    ]
    if {$same != $count} {
        ital::fail "[expr {$count - $same}] of $count points changed when the deck kept every plot and vector"
    }
    return [dict create ratio $ratio share $share difference $worst lines $lines]
}

# Transient settings study

namespace eval ital::bench {
    # Sampled arcs, as cell and inputs
    variable study_arcs {
        sky130_fd_sc_hd__inv_1 A
        sky130_fd_sc_hd__nand2_1 B
        sky130_fd_sc_hd__a2bb2oi_1 {A1_N B1}
        sky130_fd_sc_hd__buf_8 A
    }

    # Sampled grid points, as slew and load positions: the four corners and the centre
    variable study_positions {0 0 0 end end 0 end end 3 3}

    # Settings compared, each NAME {TRTOL RELTOL CAP}, CAP empty for none.
    # The first are the settings before the study, the last the chosen ones.
    variable candidates {
        former {0.15 1e-3 0.1}
        no_cap {0.15 1e-3 {}}
        cap_x10 {0.15 1e-3 1.0}
        cap_x10_trtol_0.05_reltol_3e-4 {0.05 3e-4 1.0}
        cap_x10_trtol_0.04_reltol_1e-4 {0.04 1e-4 1.0}
        chosen {0.05 1e-3 1.0}
    }

    # Converged runs: the second stands for the converged answer
    variable converged {
        tight {0.02 1e-5 0.025}
        tightest {0.01 1e-6 0.0125}
    }
}

# Run CODE with the deck settings of VARIANT
proc ital::bench::with_settings {variant code} {
    lassign $variant trtol reltol cap
    set saved [list $ital::deck::trtol $ital::deck::reltol $ital::deck::cap_share]
    set ital::deck::trtol $trtol
    set ital::deck::reltol $reltol
    set ital::deck::cap_share $cap
    try {
        uplevel 1 $code
    } finally {
        lassign $saved ital::deck::trtol ital::deck::reltol ital::deck::cap_share
    }
}

# List the study sample of a prepared cell
proc ital::bench::study_points {cell inputs} {
    variable study_positions
    set points {}
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc input] ni $inputs} {
            continue
        }
        set output [dict get $arc output]
        set grid [dict get $cell grid $output]
        set other [ital::char::other_load $cell $output]
        for {set state 0} {$state < [llength [dict get $arc states]]} {incr state} {
            foreach {row column} $study_positions {
                lappend points [ital::char::make_point $arc $state \
                    [lindex [dict get $grid index_1] $row] [lindex [dict get $grid index_2] $column] $other]
            }
        }
    }
    if {[llength $points] == 0} {
        ital::fail "[dict get $cell name] has no arc from [join $inputs {, }] to sample"
    }
    return $points
}

# Simulate the sample under VARIANT
# Returns the results in sample order and the run totals
proc ital::bench::study_run {corner header name variant jobs} {
    variable study_arcs
    with_settings $variant {
        set cells {}
        set batch {}
        foreach {cell inputs} $study_arcs {
            set prepared [ital::char::prepare $corner $cell $header]
            dict set cells $cell $prepared
            dict set batch $cell [study_points $prepared $inputs]
        }
        set hashes [ital::char::simulate $cells $batch settings.$name $jobs]
    }
    return [collect $batch $hashes]
}

# Read the results of a simulated batch in point order, and the run totals
proc ital::bench::collect {batch hashes} {
    set results {}
    set all {}
    dict for {cell list} $hashes {
        foreach hash $list point [dict get $batch $cell] {
            lappend results [list $cell $point [ital::run::result $hash]]
            lappend all $hash
        }
    }
    return [list $results [ital::run::records $all]]
}

# Find the largest relative difference of each figure
# Returns FIELD {WORST WHERE} for every field
proc ital::bench::compare_runs {results reference} {
    set worst {}
    foreach field {cell_rise cell_fall rise_transition fall_transition} {
        dict set worst $field {0.0 {}}
    }
    foreach entry $results base $reference {
        lassign $entry cell point values
        set expected [lindex $base 2]
        dict for {field pair} $worst {
            set a [dict get $values $field]
            set b [dict get $expected $field]
            if {$b == 0} {
                ital::fail "$cell has a zero $field in the reference run"
            }
            set relative [expr {abs($a - $b) / abs($b)}]
            if {$relative > [lindex $pair 0]} {
                set where [format "%s %s to %s, slew %s, load %s" $cell [dict get $point input] \
                    [dict get $point output] [dict get $point slew] [dict get $point load]]
                dict set worst $field [list $relative $where]
            }
        }
    }
    return $worst
}

# Run the settings study
# Returns NAME {totals TOTALS worst WORST} for each candidate and converged run
proc ital::bench::study {corner header jobs} {
    variable candidates
    variable converged
    set runs {}
    foreach {name variant} [concat $converged $candidates] {
        ital::say "bench: settings $name, trtol [lindex $variant 0], reltol [lindex $variant 1], cap [expr {[lindex $variant 2] eq {} ? {none} : [lindex $variant 2]}]"
        lassign [study_run $corner $header $name $variant $jobs] results totals
        dict set runs $name [dict create variant $variant results $results totals $totals]
    }
    set reference [dict get $runs tightest results]
    dict for {name run} $runs {
        dict set runs $name worst [compare_runs [dict get $run results] $reference]
        dict unset runs $name results
    }
    return $runs
}

# Run CODE with ITAL_BUILD set to FOLDER
proc ital::bench::in_build {folder code} {
    uplevel 1 [list ital::bench::with_environment [dict create ITAL_BUILD [file normalize $folder]] $code]
}

# Copy the header and the netlists of the main build into the current one
proc ital::bench::seed {source corner cells} {
    file mkdir [ital::build header] [ital::build extracted]
    set paths [list [file join $source header $corner.dict]]
    foreach cell $cells {
        lappend paths [file join $source extracted $cell.spice]
    }
    foreach path $paths {
        if {![file exists $path]} {
            ital::fail "$path is missing; run make extract first"
        }
    }
    file copy -force [lindex $paths 0] [ital::build header]
    foreach path [lrange $paths 1 end] {
        file copy -force $path [ital::build extracted]
    }
}

# Deck size sweep

namespace eval ital::bench {
    # Deck sizes compared, and the count of points each size runs
    variable sweep_sizes {120 250 500}
    variable sweep_count 1000
}

# Take the geometric centres of a sorted axis
proc ital::bench::centres {values} {
    set result {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [ital::number [expr {sqrt($low * $high)}]]
    }
    return $result
}

# List the sweep's points
# They are every arc and side state of the bench cell on the kit's grid and
# on the grid of its interval centres, as many as sweep_count.
proc ital::bench::sweep_points {cell} {
    variable sweep_count
    set points [ital::char::grid_points $cell]
    set centred $cell
    dict for {pin grid} [dict get $cell grid] {
        dict set centred grid $pin [dict create index_1 [centres [dict get $grid index_1]] \
            index_2 [centres [dict get $grid index_2]]]
    }
    dict set centred grids [ital::char::table_grids $centred]
    lappend points {*}[ital::char::grid_points $centred]
    if {[llength $points] < $sweep_count} {
        ital::fail "[dict get $cell name] gives [llength $points] points, fewer than the sweep's $sweep_count"
    }
    return [lrange $points 0 [expr {$sweep_count - 1}]]
}

# Run the same points as decks of each size, one deck after another
proc ital::bench::sweep {corner header} {
    variable cell
    variable sweep_sizes
    set prepared [ital::char::prepare $corner $cell $header]
    set context [dict get $prepared context]
    set points [sweep_points $prepared]
    set rows {}
    foreach size $sweep_sizes {
        file delete -force [ital::build points] [ital::build decks]
        ital::say "bench: [llength $points] points in decks of at most $size"
        set decks [ital::deck::write $context $points sweep$size $size]
        set totals [run_decks $decks]
        dict set totals decks [llength $decks]
        dict set rows $size $totals
    }
    return $rows
}

# Cached make against a cold build

# Run CODE with environment variables set or, for an empty value, unset
# Each is set and restored on its own, as unsetting the whole env array cuts it
# off from the environment that child processes get.
proc ital::bench::with_environment {settings code} {
    set saved {}
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        unset -nocomplain ::env($name)
        if {$value ne ""} {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $code
    } finally {
        dict for {name value} $settings {
            unset -nocomplain ::env($name)
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            }
        }
    }
}

# Run make all in FOLDER with JOBS and return its seconds
proc ital::bench::time_make {folder jobs log} {
    set started [clock milliseconds]
    with_environment [dict create MAKEFLAGS "" MFLAGS "" MAKELEVEL "" ITAL_BUILD $folder] {
        set status [catch {exec make -C $ital::root --no-print-directory all JOBS=$jobs > $log 2>@1} message]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        ital::fail "make all in $folder failed; see $log"
    }
    return $seconds
}

# Time a cold build and then a fully cached one
proc ital::bench::make_runs {jobs} {
    set folder [file normalize [ital::build bench make]]
    file delete -force $folder
    file mkdir $folder
    ital::say "bench: make all from an empty build folder, $jobs jobs"
    set cold [time_make $folder $jobs [file join $folder cold.txt]]
    ital::say "bench: make all again, every step cached"
    set cached [time_make $folder $jobs [file join $folder cached.txt]]
    set simulated [regexp -all -line {^/\S+/bin/ital run } [ital::read_file [file join $folder cached.txt]]]
    return [dict create folder $folder cold $cold cached $cached ratio [expr {$cached / $cold}] decks $simulated]
}

# Library figures under the former settings

namespace eval ital::bench {
    # Settings whose cost is also taken on the library's grids
    variable library_others {cap_x10_trtol_0.04_reltol_1e-4}
}

# Simulate the library's points under VARIANT
# CELLS maps each name to its prepared cell on its final grid. Returns the
# results in point order and the run totals.
proc ital::bench::library_run {corner header cells variant name jobs} {
    set batch {}
    dict for {cell prepared} $cells {
        dict set batch $cell [ital::char::grid_points $prepared]
    }
    with_settings $variant {
        set now {}
        dict for {cell prepared} $cells {
            dict set now $cell [dict replace [ital::char::prepare $corner $cell $header] grids [dict get $prepared grids]]
        }
        set hashes [ital::char::simulate $now $batch $name $jobs]
    }
    return [collect $batch $hashes]
}

# Run every point of the library's cells under the chosen and the former settings
# SOURCE is the build that wrote the library. Returns the totals of both runs
# and the largest relative move of each figure.
proc ital::bench::library_move {corner source jobs} {
    variable candidates
    variable library_others
    seed $source $corner {}
    set cells {}
    foreach name [ital::setting cells] {
        set path [file join $source char $corner $name.dict]
        if {![file exists $path]} {
            continue
        }
        set saved [string trim [ital::read_file $path]]
        if {[dict get $saved status] ne "done"} {
            ital::fail "$name at $corner is not characterised, so its library figures cannot be compared"
        }
        file copy -force [file join $source extracted $name.spice] [ital::build extracted]
        dict set cells $name [ital::char::saved_grids $saved]
    }
    if {[dict size $cells] == 0} {
        ital::fail "the build $source holds no characterised cell at $corner"
    }
    set header [ital::header::load [ital::build header $corner.dict]]
    set prepared {}
    dict for {name grids} $cells {
        dict set prepared $name [dict replace [ital::char::prepare $corner $name $header] grids $grids]
    }
    set runs {}
    set totals {}
    foreach name [concat chosen former $library_others] {
        ital::say "bench: the library's points of [join [dict keys $cells] {, }] under the settings $name"
        lassign [library_run $corner $header $prepared [dict get $candidates $name] library_$name $jobs] results run_totals
        dict set runs $name $results
        dict set totals $name $run_totals
    }
    return [dict create cells [dict keys $cells] points [llength [dict get $runs chosen]] totals $totals \
        worst [compare_runs [dict get $runs former] [dict get $runs chosen]]]
}

# Report

# Format a share of one as a percentage
proc ital::bench::percent {value {digits 3}} {
    return [format %.${digits}f%% [expr {100.0 * $value}]]
}

# Write the settings study's section
proc ital::bench::study_lines {runs jobs} {
    variable study_arcs
    variable candidates
    set former [dict get $runs former totals]
    set former_iterations [expr {double([dict get $former iterations]) / [dict get $former points]}]
    set rows {}
    foreach name [concat [dict keys $candidates] tight tightest] {
        set run [dict get $runs $name]
        lassign [dict get $run variant] trtol reltol cap
        set totals [dict get $run totals]
        set iterations [expr {double([dict get $totals iterations]) / [dict get $totals points]}]
        set row [list $name $trtol $reltol [expr {$cap eq "" ? "none" : $cap}] \
            [format %.0f $iterations] [format %.2f [expr {$iterations / $former_iterations}]] \
            [format %.4f [expr {[dict get $totals transient_seconds] / [dict get $totals points]}]]]
        foreach field {cell_rise cell_fall rise_transition fall_transition} {
            lappend row [percent [lindex [dict get $run worst $field] 0]]
        }
        lappend rows $row
    }
    set sampled [join [lmap {cell inputs} $study_arcs {string cat [string map {sky130_fd_sc_hd__ {}} $cell] " " [join $inputs ", "]}] "; "]
    set chosen [dict get $runs chosen]
    set lines [list "## Transient settings" "" \
        "Each row runs the same sample, every side state of the arcs from $sampled at the four corners and the centre of the kit's grid, [dict get $former points] points, with integration by gear, chgtol 1e-16 and abstol 1 nA. The step cap is a share of the longer of the input ramp and the load times 1 kOhm, and a cap of none sets nostepsizelimit. The print step stays a tenth of that time. The decks ran $jobs at a time, each on one ngspice thread, so the seconds are a rough guide and the iterations are the figure to trust. Each error is the largest relative difference from the run tightest over the sample. The run tight stands beside it to show that tightest has converged." "" \
        [ital::report::table {run trtol reltol {step cap} {iterations a point} {against former} {transient seconds a point} cell_rise cell_fall rise_transition fall_transition} $rows] ""]
    set worst 0.0
    foreach field {cell_rise cell_fall rise_transition fall_transition} {
        set worst [expr {max($worst, [lindex [dict get $chosen worst $field] 0])}]
    }
    set agreement 0.0
    foreach field {cell_rise cell_fall rise_transition fall_transition} {
        set agreement [expr {max($agreement, [lindex [dict get $runs tight worst $field] 0])}]
    }
    set within [expr {$worst < 0.001 ? "within" : "beyond"}]
    lappend lines "ITAL runs the settings of the row chosen. Their largest error over the sample is [percent $worst], $within the 0.1% that tests/timestep.test requires, at [format %.2f [expr {[dict get $chosen totals iterations] / double([dict get $chosen totals points]) / $former_iterations}]] times the iterations of the former settings. The two tight runs agree within [percent $agreement]."
    return $lines
}

# Write the deck size section
proc ital::bench::sweep_lines {rows} {
    variable cell
    variable sweep_count
    set table {}
    dict for {size totals} $rows {
        set points [dict get $totals points]
        set load [dict get $totals load_seconds]
        lappend table [list $size [dict get $totals decks] [format %.0f [expr {double($points) / [dict get $totals decks]}]] \
            [format %.1f [dict get $totals seconds]] [format %.4f [expr {[dict get $totals seconds] / $points}]] \
            [percent [expr {$load / ($load + [dict get $totals transient_seconds])}] 1]]
    }
    return [list "## Deck size" "" \
        "The same $sweep_count points of $cell, every arc and side state on the kit's grid and on the grid of its interval centres, ran as decks of at most each size, one deck after another on one ngspice thread. A pass is split into as many decks of whole rows as that size needs." "" \
        [ital::report::table {{largest deck} decks {points a deck} seconds {seconds a point} {model load share}} $table]]
}

# Benchmark and write REPORT
proc ital::bench::run {corner report command jobs} {
    set main [file normalize [ital::build]]
    set header [ital::header::load [file join $main header $corner.dict]]
    variable study_arcs
    variable cell
    set study_cells [dict keys $study_arcs]

    # Time the cold and the cached make
    set make [make_runs $jobs]

    # Move the library figures back to the former settings
    in_build [ital::build bench library] {
        file delete -force [ital::build]
        set move [library_move $corner [dict get $make folder] $jobs]
    }

    # Study the settings
    in_build [ital::build bench study] {
        file delete -force [ital::build]
        seed $main $corner $study_cells
        set runs [study $corner $header $jobs]
    }

    # Sweep the deck size
    in_build [ital::build bench sweep] {
        file delete -force [ital::build]
        seed $main $corner [list $cell]
        set sweep [sweep $corner $header]
    }

    # Compare one deck with a deck a point
    set decks [decks $corner]

    # Write the report
    set commit [string trim [exec git -C $ital::root rev-parse --short HEAD]]
    set lines [list \
        "# Deck benchmark at $corner" "" \
        "This file is generated by `$command` (tcl/bench.tcl), which `make bench` runs, and is rewritten with each run." "" \
        "## Run" "" \
        "The figures come from one run of `$command` at commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], on a machine with [exec nproc --all] processors, of which the run could use [exec nproc]. The parts ran one after the other." ""]
    lappend lines {*}[study_lines $runs $jobs] ""
    set move_rows {}
    set former_worst [dict get $runs former worst]
    foreach field {cell_rise cell_fall rise_transition fall_transition} {
        lassign [dict get $move worst $field] value where
        set distance [lindex [dict get $former_worst $field] 0]
        lappend move_rows [list $field [percent $value] $where [percent $distance] [expr {$value <= $distance ? "yes" : "no"}]]
    }
    set cost_rows {}
    dict for {name totals} [dict get $move totals] {
        lappend cost_rows [list $name [format %.0f [expr {double([dict get $totals iterations]) / [dict get $totals points]}]] \
            [format %.4f [expr {[dict get $totals transient_seconds] / [dict get $totals points]}]]]
    }
    lappend lines "## Library figures under the former settings" "" \
        "Every point of every table of the library that the cold build below wrote, [dict get $move points] points of [join [dict get $move cells] {, }] with every side state on their final grids, ran again under each settings of the first table, $jobs decks at a time. That table gives the cost of a point on these grids. The second gives the largest relative move of each figure between the former and the chosen settings, beside the former settings' distance from the converged run of the sample above." "" \
        [ital::report::table {settings {iterations a point} {transient seconds a point}} $cost_rows] "" \
        [ital::report::table {figure {largest move} {at} {former distance from the converged run} within} $move_rows] ""
    lappend lines {*}[sweep_lines $sweep] ""
    lappend lines "## Cached make" "" \
        "`make all` ran from an empty build folder with $jobs jobs and then again with every step cached, on the same commit." "" \
        [ital::report::table {run seconds} [list [list cold [format %.1f [dict get $make cold]]] [list cached [format %.1f [dict get $make cached]]]]] "" \
        "The cached make took [format %.3f [dict get $make ratio]] of the cold build's time and ran [dict get $make decks] decks." ""
    lappend lines {*}[dict get $decks lines]
    ital::write_file $report "[join $lines \n]\n"
    return [dict create make $make move $move runs $runs sweep $sweep decks $decks]
}
