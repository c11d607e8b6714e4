# ITAL characterisation report

namespace eval ital::report {}

# Read one sign-off figure
proc ital::report::figure {name} {
    package require json
    set path [ital::build signoff ital report.json]
    if {![file exists $path]} {
        ital::fail "no sign-off report at $path; run signoff first"
    }
    set report [json::json2dict [ital::read_file $path]]
    if {![dict exists $report figures $name]} {
        ital::fail "the sign-off report has no figure $name"
    }
    return [dict get $report figures $name]
}

# Read a timing record, make_test or ci
proc ital::report::timing {{name make_test}} {
    set path [ital::build timing $name.txt]
    if {![file exists $path]} {
        return {}
    }
    set record {}
    foreach line [split [string trim [ital::read_file $path]] \n] {
        if {![regexp {^(\S+) (.*)$} $line -> name value]} {
            ital::fail "timing record $path has an unreadable line: $line"
        }
        dict set record $name $value
    }
    return $record
}

# Read the step times of the last make test, as NAME SECONDS pairs
proc ital::report::phases {} {
    set path [ital::build timing phases.txt]
    if {![file exists $path]} {
        return {}
    }
    set phases {}
    foreach line [split [string trim [ital::read_file $path]] \n] {
        if {![regexp {^(.+) (\d+)$} $line -> name seconds]} {
            ital::fail "step times $path have an unreadable line: $line"
        }
        lappend phases $name $seconds
    }
    return $phases
}

# Say how busy a timed run kept its processors
# RECORD gives its wall seconds, and where counted its processor seconds, the
# user and system time of every process it waited for, and its processors.
proc ital::report::core_use {record} {
    if {![dict exists $record cpu_seconds]} {
        return ""
    }
    foreach key {seconds cpu_seconds processors} {
        if {![string is double -strict [dict get $record $key]] || [dict get $record $key] <= 0} {
            ital::fail "the timing record's $key is '[dict get $record $key]', not a positive number"
        }
    }
    set share [expr {100.0 * [dict get $record cpu_seconds] / ([dict get $record seconds] * [dict get $record processors])}]
    return " Its processes took [dict get $record cpu_seconds] processor seconds, [format %.1f [expr {[dict get $record cpu_seconds] / 60.0}]] processor minutes, which kept [format %.0f $share]% of its [dict get $record processors] processors busy."
}

# Judge the step times of a two-core make test against their ceilings
# PHASES are NAME SECONDS pairs, BUDGETS the setting of that name and KEYS the
# keys and reasons of signoff/pending. Returns the table's rows and the
# problems: a budget over its ceiling without its row unbuilt:budget:NAME
# giving the measured seconds, a row whose budget is within its ceiling, a
# step of no budget, and a budget none of whose steps ran.
proc ital::report::budgets {phases budgets rows} {
    set listed {}
    foreach row $rows {
        lassign $row key reason
        if {[regexp {^unbuilt:budget:(.+)$} $key -> name]} {
            dict set listed $name $reason
        }
    }
    set table {}
    set problems {}
    set covered {}
    dict for {name budget} $budgets {
        set seconds 0
        set found 0
        foreach {step time} $phases {
            if {$step in [dict get $budget steps]} {
                incr seconds $time
                incr found
                dict set covered $step 1
            }
        }
        if {!$found} {
            lappend problems "no step of the budget $name ([join [dict get $budget steps] {, }]) ran"
            continue
        }
        set ceiling [expr {60 * [dict get $budget minutes]}]
        set within [expr {$seconds <= $ceiling}]
        lappend table [list $name [join [dict get $budget steps] {, }] [dict get $budget minutes] $seconds \
            [format %.1f [expr {$seconds / 60.0}]] [expr {$within ? "yes" : "no"}]]
        if {$within && [dict exists $listed $name]} {
            lappend problems "$name took $seconds s, within its ceiling of $ceiling s, so its row unbuilt:budget:$name leaves signoff/pending"
        } elseif {!$within && ![dict exists $listed $name]} {
            lappend problems "$name took $seconds s, over its ceiling of $ceiling s; add the row unbuilt:budget:$name giving $seconds s"
        } elseif {!$within && ![regexp "(^|\\D)$seconds s\\M" [dict get $listed $name]]} {
            lappend problems "$name took $seconds s, over its ceiling of $ceiling s, and its row unbuilt:budget:$name does not give $seconds s"
        }
    }
    foreach {step time} $phases {
        if {![dict exists $covered $step]} {
            lappend problems "the step $step of make test belongs to no budget"
        }
    }
    return [list $table $problems]
}

proc ital::report::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Write a corner's characterisation report
proc ital::report::characterisation {corner names path} {
    if {$path eq ""} {
        ital::fail "report needs -out FILE"
    }
    set commit [string trim [exec git -C $ital::root rev-parse --short HEAD]]
    set timing [timing]
    set median [figure kit_median_error_${corner}_extracted_pct]

    # Summarise each cell
    set library {points 0 transients 0}
    set cell_rows {}
    set arc_rows {}
    foreach name $names {
        set summary [ital::char::load $corner $name]
        if {![dict exists $summary runs]} {
            ital::fail "the characterisation of $name at $corner has no run records; run ital char again"
        }
        set runs [dict get $summary runs]
        set points 0
        set states 0
        set sizes {}
        set refined 0
        foreach arc [dict get $summary arcs] {
            set start [dict get $summary grid [dict get $arc output]]
            set pairs {}
            set entries 0
            dict for {table grid} [dict get $arc grids] {
                set rows [llength [dict get $grid index_1]]
                set columns [llength [dict get $grid index_2]]
                lappend sizes [list $rows $columns]
                if {$grid ne $start} {
                    incr refined
                }
                if {[string match cell_* $table]} {
                    incr entries [expr {$rows * $columns}]
                }
                foreach slew [dict get $grid index_1] {
                    foreach load [dict get $grid index_2] {
                        dict set pairs [list $slew $load] 1
                    }
                }
            }
            incr states [llength [dict get $arc states]]
            incr points [expr {[dict size $pairs] * [llength [dict get $arc states]]}]
            lappend arc_rows [list $name [dict get $arc key] [llength [dict get $arc states]] \
                [dict get $arc tables shared] $entries]
        }
        set labels {}
        foreach size [lsort -integer -index 0 [lsort -integer -index 1 $sizes]] {
            dict set labels [join $size " x "] 1
        }
        set grid_text "[join [dict keys $labels] {, }]; $refined of [llength $sizes] tables refined"
        set transients [dict get $runs transients]
        set mean "none run"
        if {$transients > 0} {
            set mean [format %.3f [expr {[dict get $runs transient_seconds] / $transients}]]
        }
        if {![dict exists $summary runs_by_kind]} {
            ital::fail "the characterisation of $name at $corner has no transients by kind; run ital char again"
        }
        set grid [dict get $summary runs_by_kind grid transients]
        set check [dict get $summary runs_by_kind check transients]
        lappend cell_rows [list $name [dict get $summary status] $grid_text $states $points \
            [dict get $summary passes] [dict get $summary refinements] $grid $check \
            [format %.2f [expr {double($transients) / $points}]] $mean [dict get $runs decks]]
        dict incr library points $points
        dict incr library transients $transients
    }

    set text "# Characterisation at $corner\n\n"
    append text "This file is generated by `bin/ital report` (tcl/report/report.tcl) from the build that `make timed` runs, and is rewritten with each such run.\n\n"
    append text "## Run\n\n"
    if {[dict size $timing] > 0} {
        append text "The figures come from `[dict get $timing command]` on a cold build/ at commit [dict get $timing commit], run on [dict get $timing date].\n"
        append text "It took [dict get $timing seconds] s of wall time and ended with status [dict get $timing status].\n\n"
        set phases [phases]
        if {[llength $phases] > 0} {
            append text "Its steps took these wall times.\n\n"
            append text [table {step seconds minutes} [lmap {name seconds} $phases {
                list $name $seconds [format %.1f [expr {$seconds / 60.0}]]
            }]]
            append text "\n\n"
            lassign [budgets $phases [ital::setting budgets] [ital::char::pending_rows [file join $ital::root signoff pending]]] \
                budget_rows problems
            append text "The architecture's Budgets section gives each part of a cold two-core `make test` a ceiling. A part over its ceiling stands on signoff/pending as the row unbuilt:budget:NAME with its measured time.\n\n"
            append text [table {budget steps {ceiling, minutes} seconds minutes within} $budget_rows]
            append text "\n\n"
        }
    } else {
        append text "The figures come from the build at commit $commit. This build has no timed run of `make test`, so no wall time is given.\n\n"
    }
    set ci [timing ci]
    if {[dict size $ci] > 0} {
        append text "`[dict get $ci command]` on a clean clone of commit [dict get $ci commit], run on [dict get $ci date], took [dict get $ci seconds] s and ended with status [dict get $ci status].[core_use $ci]\n\n"
    } else {
        append text "This build holds no record of a run of .ci/run, so its time is not given.\n\n"
    }
    set release [timing release]
    if {[dict size $release] > 0} {
        append text "`[dict get $release command]` at commit [dict get $release commit], run on [dict get $release date] from an empty build/release, took [dict get $release seconds] s and ended with status [dict get $release status].[core_use $release] Its sign-off of signoff/release.toml ended with the line [dict get $release verdict].\n\n"
    } else {
        append text "This build holds no record of a run of `make release`, so its time is not given.\n\n"
    }
    append text "## Cells\n\n"
    append text "Each table has its own grid, shared by the delay and the slew of one output edge, and the grid column lists the table sizes as slews x loads with the count of tables refined beyond the kit's grid. Points count every side state at every point of an arc's tables, a point shared by its tables once. Transients are the ngspice runs behind the cached points, one for each output edge whose tables hold the point, plus any window retries, on the grid and at the interval centres that check it. The mean time excludes the model loads, one a deck.\n\n"
    append text [table {cell status grid states points passes refinements "grid transients" "check transients" "transients a point" "s a transient" "model loads"} $cell_rows]
    append text "\n\nThe library's [dict get $library points] points took [dict get $library transients] transients, [format %.2f [expr {double([dict get $library transients]) / max(1, [dict get $library points])}]] a point.\n\n"
    append text [training $corner $names]
    append text "## Side states\n\n"
    append text "The table holds at each point the slowest side state. The last column counts the table entries (both delays) where another state comes within 1% of the slowest.\n\n"
    append text [table {cell arc states "entries within 1%" entries} $arc_rows]
    append text "\n\n## Agreement with the kit\n\n"
    append text "signoff gives kit_median_error_${corner}_extracted_pct = [format %.2f $median], the median error of every delay and slew against the kit's tables at $corner. Its bound is 10%.\n\n"
    append text "The table splits that median by cell and by the output's edge, from signoff's comparison file models/reference.$corner.csv. Each error is ITAL's value less the kit's, over the kit's. The signed median shows the direction of each edge's bias.\n\n"
    set medians [ital::histograms::kit_medians [ital::build signoff ital models reference.$corner.csv]]
    set median_rows {}
    foreach name $names {
        if {![dict exists $medians $name]} {
            ital::fail "signoff's comparison with the kit has no row of $name"
        }
        set entry [dict get $medians $name]
        set row [list $name [dict get $entry rows] [ital::histograms::percent [dict get $entry absolute]]]
        foreach edge {rise fall} {
            lappend row [ital::histograms::percent [dict get $entry $edge absolute]] [ital::histograms::signed [dict get $entry $edge signed]]
        }
        lappend median_rows $row
    }
    append text [table {cell entries "median, all" "median, rise" "signed, rise" "median, fall" "signed, fall"} $median_rows]
    append text "\n"
    ital::write_file $path $text
    ital::say "wrote $path"
    if {[info exists problems] && [llength $problems] > 0} {
        ital::fail "the budgets of make test:\n[join $problems \n]"
    }
    return $path
}

# Write the training section, or say that the build holds no training run
proc ital::report::training {corner names} {
    set rows {}
    set totals {points 0 train 0 fit 0 split 0 top 0}
    set untrained [lmap name $names {expr {[file exists [ital::train::path $corner $name]] ? [continue] : $name}}]
    if {[llength $untrained] == [llength $names]} {
        return "## Training\n\nThis build holds no training run, so no transient of the training shifts is given.\n\n"
    }
    foreach name $names {
        if {$name in $untrained} {
            continue
        }
        set trained [ital::train::load $corner $name]
        if {[dict get $trained status] ne "done"} {
            lappend rows [list $name [dict get $trained status] "" "" "" "" "" "" "" ""]
            continue
        }
        set points 0
        foreach arc [dict get $trained arcs] {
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
        set row [list $name done [dict get $trained passes] [dict get $trained refinements] $points]
        set sum 0
        foreach kind {train fit split top} {
            set count [dict get $trained runs_by_kind $kind transients]
            lappend row $count
            incr sum $count
            dict incr totals $kind $count
        }
        lappend row [format %.2f [expr {double($sum) / $points}]]
        dict incr totals points $points
        lappend rows $row
    }
    set shifts [ital::train::shifts]
    set sum [expr {[dict get $totals train] + [dict get $totals fit] + [dict get $totals split] + [dict get $totals top]}]
    set text "## Training\n\n"
    append text "Each cell is trained on its final fresh grid, with every side state at no shift and at [lindex $shifts end] mV, the states that can be slowest up to 150 mV at [join [lrange $shifts 0 end-1] { and }] mV, the middles of the spans of shift where a line bends and the span beyond [lindex $shifts end] mV where it bends away, and the centres of the [lindex $shifts end] mV tables checked like the fresh ones, which may refine the aged grid. The training transients are counted apart from the fresh ones: those of the grid at no shift and at [lindex $shifts end] mV, those of the fitted states at the shifts between, those of the split spans and the spans beyond, and those of the centre checks at [lindex $shifts end] mV. Points count every side state at every point of the aged grid.\n\n"
    append text [table {cell status passes refinements points "grid transients" "fitted-state transients" "split transients" "centre transients" "transients a point"} $rows]
    append text "\n\nThe training ran $sum transients for [dict get $totals points] points, [format %.2f [expr {double($sum) / max(1, [dict get $totals points])}]] a point."
    if {[llength $untrained] > 0} {
        append text " This build did not train [join $untrained {, }]."
    }
    append text "\n\n"

    # Name the aged libraries of the build
    set rows {}
    dict for {name shift} [ital::scale::libraries $corner] {
        set path [ital::write::path $name]
        if {![file exists $path]} {
            lappend rows [list $name [ital::number $shift] "not written" ""]
            continue
        }
        set list [file join [file rootname $path].split cells.list]
        set cells [llength [split [string trim [ital::read_file $list]] \n]]
        set beyond [expr {$shift > [lindex $shifts end] ? "beyond the trained range, written with a warning" : ""}]
        lappend rows [list $name [ital::number $shift] $cells $beyond]
    }
    append text "The build wrote these aged libraries, at the aged corners and at the shift of each mission.\n\n"
    append text [table {library {shift, mV} cells note} $rows]
    append text "\n\n"
    return $text
}

# Write the threshold bench report
proc ital::report::vth_bench {corner path command} {
    if {$path eq ""} {
        ital::fail "the bench report needs a file name"
    }
    set commit [string trim [exec git -C $ital::root rev-parse --short HEAD]]
    set version [lindex [regexp -inline {ngspice-\S+} [exec ngspice -v]] 0]
    set table [ital::shift::read_csv [ital::shift::table_path $corner] $ital::shift::table_columns]
    set bench [ital::shift::read_csv [ital::build shift $corner.bench.csv] $ital::shift::bench_columns]
    set limit [ital::number [expr {$ital::shift::bench_limit * 1e3}]]
    set tolerance [ital::number [expr {$ital::shift::tolerance * 1e3}]]

    # Tabulate each geometry and shift
    set rows {}
    set worst_error 0.0
    set worst_series 0.0
    foreach row $bench {
        set steps ""
        foreach entry $table {
            if {[dict get $entry model] eq [dict get $row model] && [dict get $entry w] == [dict get $row w] \
                && [dict get $entry l] == [dict get $row l] && [dict get $entry shift_mv] == [dict get $row shift_mv]} {
                set steps [dict get $entry steps]
            }
        }
        if {$steps eq ""} {
            ital::fail "the bench row [dict get $row model] W=[dict get $row w] at [dict get $row shift_mv] mV has no calibration"
        }
        lappend rows [list [string map {sky130_fd_pr__ {}} [dict get $row model]] [dict get $row w] [dict get $row l] \
            [dict get $row shift_mv] [dict get $row offset_mv] $steps \
            [format %.3f [dict get $row threshold_fresh_mv]] [format %.3f [dict get $row measured_shift_mv]] \
            [format %+.4f [dict get $row error_mv]] [format %+.4f [dict get $row series_difference_mv]]]
        set worst_error [expr {max($worst_error, abs([dict get $row error_mv]))}]
        set worst_series [expr {max($worst_series, abs([dict get $row series_difference_mv]))}]
    }
    set misses [ital::shift::judge $bench]

    set temp [dict get [ital::corner $corner] temp]
    set text "# Threshold shift bench at $corner

This file is generated by `bin/ital shift -report` (tcl/char/shift.tcl and tcl/report/report.tcl) and is rewritten with each such run.

## Run

The figures come from `$command` at commit $commit, run on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] with $version.

## Method

The constant-current threshold is the |V_GS| at which |I_D| is 100 nA x W/L with |V_DS| at 50 mV, at $temp C. A secant search in one ngspice session finds, for each PMOS geometry and requested shift, the delvto offset that moves this threshold by the requested amount, stopping within $tolerance mV. The bench then runs as a separate ngspice job. It applies each offset with the alter lines of the arc decks, echoes every altered delvto, and measures the threshold again. The series-gate column compares that threshold with a fresh device whose gate sits behind a DC source of the requested value, which shifts the threshold exactly. Both must agree within $limit mV.

## Results

| model | W (um) | L (um) | shift (mV) | offset (mV) | secant steps | fresh threshold (mV) | measured shift (mV) | error (mV) | alter less series gate (mV) |
|---|---|---|---|---|---|---|---|---|---|
[join [lmap row $rows {string cat "| " [join $row " | "] " |"}] \n]

The largest shift error is [format %.4f $worst_error] mV and the largest difference from the series-gate device is [format %.4f $worst_series] mV, against the limit of $limit mV. [expr {[llength $misses] ? "These rows miss: [join $misses {; }]." : "No row misses."}]
"
    ital::write_file $path $text
    return $misses
}
