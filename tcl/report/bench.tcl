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
        set hashes [lmap point $points {ital::char::hash $context $point}]

        # Run the three decks, one after the other
        set ital [one_deck $context $points $hashes]
        set kept [kept_deck [lindex [dict get $ital decks] 0] $hashes [dict get $ital results]]
        set single [deck_per_point $context $points $hashes [dict get $ital results]]
    }

    # Tabulate them and fail on a point that keeping the plots changed
    set count [llength $points]
    set section [decks_section $count $ital $kept $single]
    set same [dict get $kept same]
    if {$same != $count} {
        ital::fail "[expr {$count - $same}] of $count points changed when the deck kept every plot and vector"
    }
    return $section
}

# Collect each point's result by its hash
proc ital::bench::point_results {hashes} {
    set results {}
    foreach hash $hashes {
        dict set results $hash [ital::run::result $hash]
    }
    return $results
}

# Run ITAL's single deck of every point
# Returns its decks, its totals and each point's results.
proc ital::bench::one_deck {context points hashes} {
    set count [llength $points]
    ital::say "bench: one deck of $count points"
    set decks [ital::deck::write $context $points ital $count]
    set totals [run_decks $decks]
    return [dict create decks $decks totals $totals results [point_results $hashes]]
}

# Rerun DECK keeping plots and vectors
# Returns its totals and the count of points whose results match RESULTS.
proc ital::bench::kept_deck {deck hashes results} {
    file delete -force [ital::build points]
    ital::say "bench: the same deck without destroy all and .save"
    set plain [file rootname $deck].plain.sp
    set lines [lmap line [split [ital::read_file $deck] \n] {
        expr {[regexp {^\s*destroy all\s*$|^\.save\s} $line] ? [continue] : $line}
    }]
    ital::write_file $plain [join $lines \n]
    set totals [run_decks [list $plain]]
    set same 0
    foreach hash $hashes {
        if {[ital::run::result $hash] eq [dict get $results $hash]} {
            incr same
        }
    }
    return [dict create totals $totals same $same]
}

# Run one deck per point
# Returns its totals and each point's results.
proc ital::bench::deck_per_point {context points hashes results} {
    file delete -force [ital::build points]
    ital::say "bench: [llength $points] decks of one point"

    # Start each window from ITAL's result for its point, as a point alone
    # has no lighter load to scale from and would run out of retries
    set decks {}
    foreach point $points hash $hashes {
        set values [dict get $results $hash]
        dict set point estimate [list \
            [expr {max([dict get $values cell_rise], [dict get $values cell_fall])}] \
            [expr {max([dict get $values rise_transition], [dict get $values fall_transition])}]]
        lappend decks {*}[ital::deck::write $context [list $point] single 1]
    }
    set totals [run_decks $decks]
    return [dict create totals $totals results [point_results $hashes]]
}

# Tabulate the three runs of COUNT points
# Returns the ratio, the share, the largest difference and the report's section.
proc ital::bench::decks_section {count ital kept single} {
    variable cell
    variable arc
    lassign [difference [dict get $ital results] [dict get $single results]] worst where
    set figures [figures [dict create ital [dict get $ital totals] kept [dict get $kept totals] \
        single [dict get $single totals]] $count]
    set ratio [dict get $figures single_ratio]
    set kept_ratio [dict get $figures kept_ratio]
    set share [dict get $figures ital share]
    set same [dict get $kept same]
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
    return [dict create ratio $ratio share $share difference $worst lines $lines]
}

# Transient settings study

namespace eval ital::bench {
    # Sampled inputs, one of each cell, every timing group of each
    variable study_arcs {
        sky130_fd_sc_hd__inv_1 A
        sky130_fd_sc_hd__nand2_1 B
        sky130_fd_sc_hd__a2bb2oi_1 B1
        sky130_fd_sc_hd__buf_8 A
        sky130_fd_sc_hd__nor4b_4 A
        sky130_fd_sc_hd__mux2i_2 A0
        sky130_fd_sc_hd__xnor3_1 B
        sky130_fd_sc_hd__fa_1 CIN
    }

    # Second sample, which the choice must meet as well: every other input
    # of the cells with the most side states and groups
    variable confirm_arcs {
        sky130_fd_sc_hd__fa_1 {A B}
        sky130_fd_sc_hd__xnor3_1 {A C}
        sky130_fd_sc_hd__nor4b_4 {B C D_N}
        sky130_fd_sc_hd__mux2i_2 {A1 S}
    }

    # Sampled grid points, as slew and load positions: the four corners and the centre
    variable study_positions {0 0 0 end end 0 end end 3 3}

    # Further points of the sample, each CELL INPUT SLEW LOAD, where a run of
    # the whole library against the converged run found a figure beyond the
    # bound that the grid corners missed: inv_1's falling delay at a slow
    # slew of its refined grid and the lightest load, 5.3 ps, where the
    # output crosses half the swing while the input ramp is still moving
    variable study_extra {sky130_fd_sc_hd__inv_1 A 1.07537 0.0005}

    # Settings compared, each NAME {METHOD TRTOL RELTOL CAP CROSSING}, CAP
    # empty for none. The first are the settings before the cost repairs, the
    # second those before the study, trap_0.12_1e-4 those that the study
    # chose before the library's points were held to the converged run, and
    # the last the chosen ones.
    variable candidates {
        former {gear 0.15 1e-3 0.1 linear}
        earlier {gear 0.05 1e-3 1.0 linear}
        gear_0.1_2e-4 {gear 0.1 2e-4 1.0 linear}
        gear_0.05_2e-4 {gear 0.05 2e-4 1.0 linear}
        gear_0.1_1e-4 {gear 0.1 1e-4 1.0 linear}
        gear_0.07_1e-4 {gear 0.07 1e-4 1.0 linear}
        gear_0.05_1e-4_none {gear 0.05 1e-4 {} linear}
        gear_0.04_1e-4 {gear 0.04 1e-4 1.0 linear}
        gear_0.04_1e-4_cubic {gear 0.04 1e-4 1.0 cubic}
        trap_0.1_1e-4_linear {trap 0.1 1e-4 3.0 linear}
        trap_0.1_1e-3 {trap 0.1 1e-3 3.0 cubic}
        trap_0.07_3e-4 {trap 0.07 3e-4 3.0 cubic}
        trap_0.1_2e-4 {trap 0.1 2e-4 3.0 cubic}
        trap_0.1_1e-4 {trap 0.1 1e-4 3.0 cubic}
        trap_0.1_1e-4_none {trap 0.1 1e-4 {} cubic}
        trap_0.1_1e-4_cap_1 {trap 0.1 1e-4 1.0 cubic}
        trap_0.07_1e-4 {trap 0.07 1e-4 3.0 cubic}
        trap_0.15_1e-4 {trap 0.15 1e-4 3.0 cubic}
        trap_0.12_1e-4 {trap 0.12 1e-4 3.0 cubic}
        trap_0.2_5e-5 {trap 0.2 5e-5 3.0 cubic}
        trap_0.15_5e-5 {trap 0.15 5e-5 3.0 cubic}
        trap_0.12_5e-5 {trap 0.12 5e-5 3.0 cubic}
        trap_0.1_5e-5 {trap 0.1 5e-5 3.0 cubic}
        trap_0.15_3e-5 {trap 0.15 3e-5 3.0 cubic}
        chosen {trap 0.12 3e-5 3.0 cubic}
    }

    # Converged runs: the first stands for the converged answer, and the
    # others show how far it may be from it
    variable converged {
        converged {trap 0.02 1e-5 0.25 cubic}
        converged_finer {trap 0.01 1e-5 0.25 cubic}
        gear_tightest {gear 0.01 1e-6 0.0125 linear}
    }

    # Bound of every figure of the sample against the converged run, as a fraction
    variable bound 0.001
}

# Run CODE with the deck settings of VARIANT
proc ital::bench::with_settings {variant code} {
    lassign $variant method trtol reltol cap crossing
    set names {method trtol reltol cap_share crossing}
    set saved [lmap name $names {set ital::deck::$name}]
    foreach name $names value [list $method $trtol $reltol $cap $crossing] {
        set ital::deck::$name $value
    }
    try {
        uplevel 1 $code
    } finally {
        foreach name $names value $saved {
            set ital::deck::$name $value
        }
    }
}

# List the study sample of a prepared cell
# It is every side state of each arc from INPUTS at the grid positions of
# study_positions and at the points of study_extra.
proc ital::bench::study_points {cell inputs} {
    variable study_positions
    variable study_extra
    set points {}
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc input] ni $inputs} {
            continue
        }
        set output [dict get $arc output]
        set grid [dict get $cell grid $output]
        set other [ital::char::other_load $cell $output]
        set places {}
        foreach {row column} $study_positions {
            lappend places [lindex [dict get $grid index_1] $row] [lindex [dict get $grid index_2] $column]
        }
        foreach {name input slew load} $study_extra {
            if {$name eq [dict get $cell name] && $input eq [dict get $arc input]} {
                lappend places $slew $load
            }
        }
        for {set state 0} {$state < [llength [dict get $arc states]]} {incr state} {
            foreach {slew load} $places {
                lappend points [ital::char::make_point $arc $state $slew $load $other]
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
proc ital::bench::study_run {corner header name variant jobs {arcs ""}} {
    variable study_arcs
    if {$arcs eq ""} {
        set arcs $study_arcs
    }
    with_settings $variant {
        set cells {}
        set batch {}
        foreach {cell inputs} $arcs {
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
            # Compare the edges a point ran, as a grid point may run one
            if {![dict exists $values $field] && ![dict exists $expected $field]} {
                continue
            }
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

# Describe a variant
proc ital::bench::describe {variant} {
    lassign $variant method trtol reltol cap crossing
    return "$method, trtol $trtol, reltol $reltol, cap [expr {$cap eq {} ? {none} : $cap}], $crossing crossings"
}

# Run the settings study on the sample ARCS, by default study_arcs
# Returns NAME {variant VARIANT totals TOTALS worst WORST} for each run of
# NAMES, by default every candidate and converged run, each error against
# the run converged.
proc ital::bench::study {corner header jobs {names ""} {arcs ""} {label settings}} {
    variable candidates
    variable converged
    set variants [dict merge $candidates $converged]
    if {$names eq ""} {
        set names [concat [dict keys $converged] [dict keys $candidates]]
    }
    if {"converged" ni $names} {
        set names [concat converged $names]
    }
    set runs {}
    foreach name $names {
        set variant [dict get $variants $name]
        ital::say "bench: $label $name, [describe $variant]"
        lassign [study_run $corner $header $label.$name $variant $jobs $arcs] results totals
        dict set runs $name [dict create variant $variant results $results totals $totals]
    }
    set reference [dict get $runs converged results]
    dict for {name run} $runs {
        dict set runs $name worst [compare_runs [dict get $run results] $reference]
        dict unset runs $name results
    }
    return $runs
}

# Take a run's largest error over its four figures
proc ital::bench::largest {run} {
    set worst 0.0
    foreach field {cell_rise cell_fall rise_transition fall_transition} {
        set worst [expr {max($worst, [lindex [dict get $run worst $field] 0])}]
    }
    return $worst
}

# Measure how far the converged run may stand from the converged answer
# It is the largest distance of the other converged runs from it.
proc ital::bench::spread {runs} {
    variable converged
    set spread 0.0
    foreach name [dict keys $converged] {
        if {$name ne "converged" && [dict exists $runs $name]} {
            set spread [expr {max($spread, [largest [dict get $runs $name]])}]
        }
    }
    return $spread
}

# Name the candidate with the fewest iterations a point that meets the bound
# with the spread of the converged runs added, or nothing when none does
# RUNS is a study of the first sample, and OTHERS the studies of further
# samples, which the candidate must meet the same way.
proc ital::bench::cheapest {runs {others {}}} {
    variable candidates
    variable bound
    set best ""
    set fewest Inf
    foreach name [dict keys $candidates] {
        set run [dict get $runs $name]
        set iterations [expr {double([dict get $run totals iterations]) / [dict get $run totals points]}]
        set meets 1
        foreach study [concat [list $runs] $others] {
            if {[largest [dict get $study $name]] + [spread $study] > $bound} {
                set meets 0
            }
        }
        if {$meets && $iterations < $fewest} {
            set best $name
            set fewest $iterations
        }
    }
    return $best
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
    set kinds [kinds $folder]
    set busy 0.0
    foreach done [glob -nocomplain [file join $folder run * done]] {
        set record [ital::run::record [file dirname $done]]
        set busy [expr {$busy + [dict get $record load_seconds] + [dict get $record transient_seconds]}]
    }
    return [dict create folder $folder cold $cold cached $cached ratio [expr {$cached / $cold}] decks $simulated \
        kinds $kinds core_use [expr {$busy / ($cold * $jobs)}]]
}

# Count a build's points and transients by kind, cell by cell
proc ital::bench::kinds {folder} {
    set kinds {}
    foreach path [lsort [glob -nocomplain [file join $folder char * *.dict]]] {
        set saved [string trim [ital::read_file $path]]
        if {![dict exists $saved runs_by_kind]} {
            ital::fail "$path holds no transients by kind; it comes from an older ital char"
        }
        set points 0
        foreach arc [dict get $saved arcs] {
            set pairs {}
            dict for {table grid} [dict get $arc grids] {
                foreach slew [dict get $grid index_1] {
                    foreach load [dict get $grid index_2] {
                        dict set pairs [list $slew $load] 1
                    }
                }
            }
            incr points [expr {[dict size $pairs] * [llength [dict get $arc states]]}]
        }
        dict set kinds [dict get $saved cell] [dict create points $points \
            grid [dict get $saved runs_by_kind grid transients] check [dict get $saved runs_by_kind check transients]]
    }
    if {[dict size $kinds] == 0} {
        ital::fail "the build $folder holds no characterised cell"
    }
    return $kinds
}

# Library figures under earlier settings

namespace eval ital::bench {
    # Earlier settings whose figures are compared with the chosen ones on the
    # library's grids, and settings whose cost is also taken there
    variable library_earlier {trap_0.12_1e-4 earlier former}
    variable library_others {gear_0.04_1e-4}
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
    variable converged
    variable library_earlier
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
    set settings [dict merge $candidates [dict create converged [dict get $converged converged]]]
    foreach name [concat chosen $library_earlier $library_others converged] {
        ital::say "bench: the library's points of [join [dict keys $cells] {, }] under the settings $name"
        lassign [library_run $corner $header $prepared [dict get $settings $name] library_$name $jobs] results run_totals
        dict set runs $name $results
        dict set totals $name $run_totals
    }
    set worst {}
    foreach name $library_earlier {
        dict set worst $name [compare_runs [dict get $runs $name] [dict get $runs chosen]]
    }
    set distance [compare_runs [dict get $runs chosen] [dict get $runs converged]]
    return [dict create cells [dict keys $cells] points [llength [dict get $runs chosen]] totals $totals worst $worst \
        distance $distance]
}

# Name each figure of the library beyond the bound of the converged run
proc ital::bench::library_failures {distance bound} {
    set failures {}
    dict for {field entry} $distance {
        lassign $entry value where
        if {$value > $bound} {
            lappend failures "the library's $field is [percent $value] off the converged run at $where, beyond [percent $bound 1]; add a point of that kind to the fixed sample of tests/timestep.test and choose the settings again over all samples"
        }
    }
    return $failures
}

# Report

# Format a share of one as a percentage
proc ital::bench::percent {value {digits 3}} {
    return [format %.${digits}f%% [expr {100.0 * $value}]]
}

# Write the settings study's section
proc ital::bench::study_lines {runs jobs {confirm {}}} {
    variable study_arcs
    variable candidates
    variable converged
    variable bound
    set former [dict get $runs former totals]
    set former_iterations [expr {double([dict get $former iterations]) / [dict get $former points]}]
    set rows {}
    foreach name [concat [dict keys $candidates] [dict keys $converged]] {
        set run [dict get $runs $name]
        lassign [dict get $run variant] method trtol reltol cap crossing
        set totals [dict get $run totals]
        set iterations [expr {double([dict get $totals iterations]) / [dict get $totals points]}]
        set row [list $name $method $trtol $reltol [expr {$cap eq "" ? "none" : $cap}] $crossing \
            [format %.0f $iterations] [format %.2f [expr {$iterations / $former_iterations}]] \
            [format %.4f [expr {[dict get $totals transient_seconds] / [dict get $totals points]}]]]
        foreach field {cell_rise cell_fall rise_transition fall_transition} {
            lappend row [percent [lindex [dict get $run worst $field] 0]]
        }
        lappend rows $row
    }
    set sampled [join [lmap {cell inputs} $study_arcs {string cat [string map {sky130_fd_sc_hd__ {}} $cell] " " [join $inputs ", "]}] "; "]
    set chosen [dict get $runs chosen]
    set worst [largest $chosen]
    set spread [spread $runs]
    set cheapest [cheapest $runs [expr {[dict size $confirm] > 0 ? [list $confirm] : {}}]]
    set within [expr {$worst <= $bound ? "within" : "beyond"}]
    set lines [list "## Transient settings" "" \
        "Each row runs the same sample, every side state and timing group of the inputs $sampled at the four corners and the centre of the kit's grid, [dict get $former points] points, with chgtol 1e-16 and abstol 1 nA. The step cap is a share of the longer of the input ramp and the load times 1 kOhm, and a cap of none sets nostepsizelimit. The print step stays a tenth of that time. A linear crossing is the one that meas interpolates between time points, and a cubic one is refined through two time points on each side. The decks ran $jobs at a time, each on one ngspice thread, so the seconds are a rough guide and the iterations are the figure to trust. Each error is the largest relative difference from the run converged over the sample, and the other converged runs show how far that run may stand from the converged answer." "" \
        [ital::report::table {run method trtol reltol {step cap} crossing {iterations a point} {against former} {transient seconds a point} cell_rise cell_fall rise_transition fall_transition} $rows] "" \
        "ITAL runs the settings of the row chosen, [describe [dict get $chosen variant]]. Their largest error over the sample is [percent $worst], $within the [percent $bound 1] that tests/timestep.test requires, at [format %.2f [expr {[dict get $chosen totals iterations] / double([dict get $chosen totals points]) / $former_iterations}]] times the iterations of the former settings. The converged runs stand within [percent $spread] of one another. [expr {$cheapest eq "" ? "No candidate meets [percent $bound 1] on both samples with the spread of each added." : "The candidate with the fewest iterations a point that meets [percent $bound 1] on this sample and on the second, each with its spread added, is $cheapest."}]"]
    return $lines
}

# Write the second sample's section
proc ital::bench::confirm_lines {runs} {
    variable confirm_arcs
    variable bound
    set sampled [join [lmap {cell inputs} $confirm_arcs {string cat [string map {sky130_fd_sc_hd__ {}} $cell] " " [join $inputs ", "]}] "; "]
    set chosen [dict get $runs chosen]
    set rows {}
    foreach field {cell_rise cell_fall rise_transition fall_transition} {
        lassign [dict get $chosen worst $field] value where
        lappend rows [list $field [percent $value] $where]
    }
    set worst [largest $chosen]
    return [list "## Second sample" "" \
        "Every candidate and converged run of the first table ran on a second sample too, every side state and timing group of the inputs $sampled at the four corners and the centre of the kit's grid, [dict get $chosen totals points] points, against a converged run of the same sample, and the choice must meet the bound on both. The table gives the chosen settings' largest error on it." "" \
        [ital::report::table {figure {largest error} at} $rows] "" \
        "The largest error is [percent $worst], [expr {$worst <= $bound ? "within" : "beyond"}] [percent $bound 1]."]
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

# Write the section of the library's figures under earlier settings
proc ital::bench::move_lines {move runs jobs} {
    set cost_rows {}
    dict for {name totals} [dict get $move totals] {
        lappend cost_rows [list $name [format %.0f [expr {double([dict get $totals iterations]) / [dict get $totals points]}]] \
            [format %.4f [expr {[dict get $totals transient_seconds] / [dict get $totals points]}]]]
    }
    set move_rows {}
    dict for {name worst} [dict get $move worst] {
        foreach field {cell_rise cell_fall rise_transition fall_transition} {
            lassign [dict get $worst $field] value where
            set distance [lindex [dict get $runs $name worst $field] 0]
            lappend move_rows [list $name $field [percent $value] $where [percent $distance] [expr {$value <= $distance ? "yes" : "no"}]]
        }
    }
    variable bound
    set distance_rows {}
    foreach field {cell_rise cell_fall rise_transition fall_transition} {
        lassign [dict get $move distance $field] value where
        lappend distance_rows [list $field [percent $value] $where [expr {$value <= $bound ? "yes" : "no"}]]
    }
    return [list "## Library figures against the converged run" "" \
        "Every point of every table of the library that the cold build below wrote, [dict get $move points] points of [join [dict get $move cells] {, }] with every side state on their final grids, ran under the chosen settings and under the converged settings of the study, $jobs decks at a time. The table gives the largest relative distance of each figure of the chosen run from the converged one, with where it lies, against the bound of [percent $bound 1] that tests/timestep.test holds its samples to." "" \
        [ital::report::table {figure {largest distance} at {within}} $distance_rows] "" \
        "## Library figures under earlier settings" "" \
        "The same points ran under earlier settings of the first table too. The first table gives the cost of a point on these grids under each settings. The second gives the largest relative move of each figure between each earlier settings and the chosen ones, beside that earlier settings' distance from the converged run of the sample." "" \
        [ital::report::table {settings {iterations a point} {transient seconds a point}} $cost_rows] "" \
        [ital::report::table {settings figure {largest move} {at} {distance from the converged run} within} $move_rows]]
}

# Write the cached make's section, with the cold build's transients by kind and core use
proc ital::bench::make_lines {make jobs} {
    set rows {}
    set totals {points 0 grid 0 check 0}
    dict for {cell counts} [dict get $make kinds] {
        lappend rows [list $cell [dict get $counts points] [dict get $counts grid] [dict get $counts check] \
            [format %.2f [expr {double([dict get $counts grid] + [dict get $counts check]) / [dict get $counts points]}]]]
        foreach name {points grid check} {
            dict incr totals $name [dict get $counts $name]
        }
    }
    lappend rows [list all [dict get $totals points] [dict get $totals grid] [dict get $totals check] \
        [format %.2f [expr {double([dict get $totals grid] + [dict get $totals check]) / [dict get $totals points]}]]]
    return [list "## Cached make" "" \
        "`make all` ran from an empty build folder with $jobs jobs and then again with every step cached, on the same commit." "" \
        [ital::report::table {run seconds} [list [list cold [format %.1f [dict get $make cold]]] [list cached [format %.1f [dict get $make cached]]]]] "" \
        "The cached make took [format %.3f [dict get $make ratio]] of the cold build's time and ran [dict get $make decks] decks." "" \
        "The cold build's transients came from the grid and from the centre checks. A retried window counts as a transient of its own." "" \
        [ital::report::table {cell points {grid transients} {check transients} {transients a point}} $rows] "" \
        "Its ngspice decks kept [percent [dict get $make core_use] 0] of its $jobs processors busy over the [format %.0f [dict get $make cold]] s of the cold build, model loads included."]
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

    # Run every candidate on the second sample too, as the choice must meet both
    variable confirm_arcs
    in_build [ital::build bench confirm] {
        file delete -force [ital::build]
        seed $main $corner [dict keys $confirm_arcs]
        set confirm [study $corner $header $jobs {} $confirm_arcs confirm]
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
        "This file is generated by `$command` (tcl/report/bench.tcl), which `make bench` runs, and is rewritten with each run." "" \
        "## Run" "" \
        "The figures come from one run of `$command` at commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], on a machine with [exec nproc --all] processors, of which the run could use [exec nproc]. The parts ran one after the other." ""]
    lappend lines {*}[study_lines $runs $jobs $confirm] ""
    lappend lines {*}[confirm_lines $confirm] ""
    lappend lines {*}[move_lines $move $runs $jobs] ""
    lappend lines {*}[sweep_lines $sweep] ""
    lappend lines {*}[make_lines $make $jobs] ""
    lappend lines {*}[dict get $decks lines]
    ital::write_file $report "[join $lines \n]\n"

    # Fail on settings that miss the bound, once the report shows them
    variable bound
    set failures {}
    if {[largest [dict get $runs chosen]] > $bound} {
        lappend failures "the chosen settings are [percent [largest [dict get $runs chosen]]] off the converged run on the sample, beyond [percent $bound 1]"
    }
    if {[largest [dict get $confirm chosen]] > $bound} {
        lappend failures "the chosen settings are [percent [largest [dict get $confirm chosen]]] off the converged run on the second sample, beyond [percent $bound 1]; choose again over both samples"
    }
    lappend failures {*}[library_failures [dict get $move distance] $bound]
    if {[llength $failures] > 0} {
        ital::fail [join $failures "\nital: "]
    }
    return [dict create make $make move $move runs $runs confirm $confirm sweep $sweep decks $decks]
}
