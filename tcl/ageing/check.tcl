# ITAL aged tables against their reference netlists

namespace eval ital::check {
    # The specification's bound on an aged figure at a shift the fit never
    # saw: 5% or 2 ps, whichever is larger
    variable percent 5.0
    variable seconds 2e-12

    # Load intervals, from the lightest, in which every slew is checked
    variable light_intervals 2

    # Points that every run checks beside its own, a project test input
    variable points_file [file join $ital::root tests cases aged_points.csv]
    variable points_columns {library cell output input sense table slew load}
}

# Merge an axis with the centres of its intervals
proc ital::check::axis {index} {
    ital::table::check_index $index index
    if {[llength $index] < 2} {
        return $index
    }
    return [lsort -real [concat $index [ital::table::midpoints $index]]]
}

# Place the checked points of one table
# In the lightest load intervals, every grid point and the centre of every
# interval between four grid points; at the slowest slew, every load and the
# centre of every load interval. Returns {SLEW LOAD} pairs.
proc ital::check::places {index1 index2} {
    variable light_intervals
    ital::table::check_index $index1 index_1
    ital::table::check_index $index2 index_2
    set last [expr {min($light_intervals, [llength $index2] - 1)}]
    set light [lrange $index2 0 $last]
    set places {}
    foreach slew $index1 {
        foreach load $light {
            lappend places [list $slew $load]
        }
    }
    if {[llength $index1] > 1 && [llength $light] > 1} {
        foreach slew [ital::table::midpoints $index1] {
            foreach load [ital::table::midpoints $light] {
                lappend places [list $slew $load]
            }
        }
    }
    foreach load [axis $index2] {
        lappend places [list [lindex $index1 end] $load]
    }
    return [lsort -unique $places]
}

# Read the timing tables of every cell of a written library
# Returns CELL KEY TABLE {index_1 I1 index_2 I2 values ROWS}, KEY being
# OUTPUT/INPUT/SENSE as the arcs are keyed.
proc ital::check::library_tables {path} {
    if {![file exists $path]} {
        ital::fail "library $path is missing; run ital scale first"
    }
    set result {}
    foreach cell [ital::liberty::groups [ital::liberty::read $path] cell] {
        set name [ital::liberty::name $cell]
        dict set result $name {}
        foreach pin [ital::liberty::groups $cell pin] {
            foreach timing [ital::liberty::groups $pin timing] {
                set key [ital::liberty::name $pin]/[ital::liberty::attribute $timing related_pin]/[ital::liberty::attribute $timing timing_sense]
                foreach type $ital::char::tables {
                    set table [ital::liberty::child $timing $type]
                    set entry {}
                    foreach axis {index_1 index_2} {
                        dict set entry $axis [ital::liberty::numbers [lindex [ital::liberty::complex_args $table $axis] 0]]
                    }
                    dict set entry values [lmap row [ital::liberty::complex_args $table values] {ital::liberty::numbers $row}]
                    dict set result $name $key $type $entry
                }
            }
        }
    }
    return $result
}

# Read the fixed points
# Returns a list of dicts of points_columns. A row with a missing or garbled
# field fails.
proc ital::check::fixed_points {path} {
    variable points_columns
    if {![file exists $path]} {
        ital::fail "the fixed points $path are missing"
    }
    set lines [lmap line [split [string trim [ital::read_file $path]] \n] {
        expr {[string match #* $line] ? [continue] : $line}
    }]
    if {[lindex $lines 0] ne [join $points_columns ,]} {
        ital::fail "$path does not begin with the columns [join $points_columns ,]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $points_columns]} {
            ital::fail "$path row $number has [llength $fields] fields, not [llength $points_columns]"
        }
        set row [dict create {*}[concat {*}[lmap column $points_columns field $fields {list $column [string trim $field]}]]]
        foreach column {slew load} {
            ital::table::check_number [dict get $row $column] "$column of $path row $number"
        }
        if {[dict get $row table] ni $ital::char::tables} {
            ital::fail "$path row $number names the table '[dict get $row table]', not one of $ital::char::tables"
        }
        lappend rows $row
    }
    return $rows
}

# Judge one figure against ngspice
# Returns the error as a share of the bound, above 1 where it misses.
proc ital::check::share {table_value simulated time_unit} {
    variable percent
    variable seconds
    ital::table::check_number $table_value "table value"
    ital::table::check_number $simulated "simulated value"
    set bound [expr {max($percent / 100.0 * abs($simulated), $seconds / $time_unit)}]
    return [expr {abs($table_value - $simulated) / $bound}]
}

# Give the reference figure at one place: the slowest state's delay, or the
# slew of that state
# RESULTS holds each state's figures; TABLE names the figure.
proc ital::check::reference {results table} {
    set edge [ital::refine::edge $table]
    set best [ital::char::slowest [lmap {state values} $results {list $state [dict get $values cell_$edge]}]]
    return [dict get [lindex $results [expr {2 * $best + 1}]] $table]
}

# Map each table's grid points to the states fitted there
# Returns KEY TABLE {SLEW LOAD} STATES from a cell's fit.
proc ital::check::fitted_states {fit} {
    set result {}
    foreach arc [dict get $fit arcs] {
        dict for {table rows} [dict get $arc fits] {
            foreach row $rows {
                lassign $row slew load state
                dict set result [dict get $arc key] $table [list $slew $load] $state 1
            }
        }
    }
    return [dict map {key tables} $result {
        dict map {table places} $tables {
            dict map {place states} $places {lsort -integer [dict keys $states]}
        }
    }]
}

# List the states to simulate at a place of a table
# They are the states fitted at the grid points around it, from which the
# library's value there is interpolated.
proc ital::check::place_states {states index1 index2 place} {
    lassign $place slew load
    set result {}
    foreach i [lrange [ital::table::axis $index1 $slew] 0 1] {
        foreach j [lrange [ital::table::axis $index2 $load] 0 1] {
            set corner [list [lindex $index1 $i] [lindex $index2 $j]]
            if {![dict exists $states $corner]} {
                ital::fail "no state is fitted at slew [lindex $corner 0], load [lindex $corner 1]"
            }
            lappend result {*}[dict get $states $corner]
        }
    }
    return [lsort -integer -unique $result]
}

# Plan the points of every written cell and of every cell left out
# Returns a dict of cells, the points to simulate by reference cell, and the
# places of each table to judge.
proc ital::check::plan {base names libraries header fixed} {
    set model [ital::netlists::model_path]
    set cells {}
    set points {}
    set jobs {}
    foreach name $names {
        dict set cells $name [ital::char::prepare $base $name $header]
    }
    set fitted {}
    foreach name $names {
        set fit [ital::fit::load $base $name]
        if {[dict get $fit status] ne "done"} {
            ital::fail "$name has no fit at $base: [dict get $fit reason]"
        }
        dict set fitted $name [fitted_states $fit]
    }
    dict for {library shift} $libraries {
        set tables [library_tables [ital::write::path $library]]
        foreach name $names {
            set written [dict exists $tables $name]
            if {$written} {
                set cell_tables [dict get $tables $name]
            } else {
                set cell_tables [summary_tables $base $name $shift]
            }
            set netlist [ital::build $library $name.spice]
            set label $library/$name
            set context [ital::deck::context $base $name $header $netlist -include [list $model]]
            dict set cells $label [dict create context $context]
            set fresh [dict get $cells $name]
            foreach arc [dict get $fresh arcs] key [dict get $fresh arc_keys] {
                if {![dict exists $cell_tables $key]} {
                    ital::fail "$library lacks the arc $key of $name"
                }
                set other [ital::char::other_load $fresh [dict get $arc output]]
                set by_edge {}
                foreach table $ital::char::tables {
                    set entry [dict get $cell_tables $key $table]
                    set index1 [dict get $entry index_1]
                    set index2 [dict get $entry index_2]
                    set list [places $index1 $index2]
                    foreach row $fixed {
                        if {[dict get $row library] eq $library && [dict get $row cell] eq $name
                                && "[dict get $row output]/[dict get $row input]/[dict get $row sense]" eq $key
                                && [dict get $row table] eq $table} {
                            lappend list [list [dict get $row slew] [dict get $row load]]
                        }
                    }
                    set list [lsort -unique $list]
                    set grid_states [dict get $fitted $name $key $table]
                    set states [lmap place $list {place_states $grid_states $index1 $index2 $place}]
                    lappend jobs [dict create library $library shift $shift cell $name written $written \
                        key $key table $table entry $entry places $list states $states arc $arc other $other]
                    foreach place $list list_states $states {
                        foreach state $list_states {
                            dict set by_edge [ital::refine::edge $table] $place $state 1
                        }
                    }
                }
                dict for {edge found} $by_edge {
                    dict for {place list_states} $found {
                        lassign $place slew load
                        foreach state [dict keys $list_states] {
                            dict lappend points $label [ital::char::make_point $arc $state $slew $load $other 0 [list $edge]]
                        }
                    }
                }
            }
        }
    }
    return [dict create cells $cells points $points jobs $jobs]
}

# Give a left-out cell's tables as ital scale would write them
proc ital::check::summary_tables {base name shift} {
    set result {}
    foreach arc [dict get [ital::scale::summary $base $name $shift] arcs] {
        foreach table $ital::char::tables {
            dict set result [dict get $arc key] $table [dict merge [dict get $arc grids $table] \
                [dict create values [dict get $arc tables $table]]]
        }
    }
    return $result
}

# Judge every planned table
# Returns one row a table: library, cell, written, key, table, points,
# worst share of the bound and where it lies.
proc ital::check::judge {plan time_unit} {
    set rows {}
    foreach job [dict get $plan jobs] {
        dict with job {}
        set context [dict get $plan cells $library/$cell context]
        set edge [ital::refine::edge $table]
        set worst ""
        foreach place $places place_states $states {
            lassign $place slew load
            set results {}
            foreach state $place_states {
                set point [ital::char::make_point $arc $state $slew $load $other 0 [list $edge]]
                lappend results $state [ital::char::figures $context \
                    [ital::run::result [ital::char::hash $context $point]]]
            }
            set simulated [reference $results $table]
            set value [ital::table::interpolate [dict get $entry index_1] [dict get $entry index_2] \
                [dict get $entry values] $slew $load]
            set share [share $value $simulated $time_unit]
            if {$worst eq "" || $share > [dict get $worst share]} {
                set worst [dict create share $share slew $slew load $load table_value $value simulated $simulated]
            }
        }
        lappend rows [dict create library $library shift $shift cell $cell written $written key $key \
            table $table points [llength $places] worst $worst]
    }
    return $rows
}

# Check the aged libraries of CELLS at BASE against their reference netlists
# LIBRARIES is NAME SHIFT. Writes the report and fails where a written cell
# misses the bound; a cell left out of a library is judged and reported too,
# as its row on signoff/pending gives its error.
proc ital::check::run {base names libraries args} {
    variable points_file
    set options [dict merge [dict create -jobs 2 -report "" -points $points_file -command ""] $args]
    set header [ital::header::load [ital::build header $base.dict]]
    set time_unit [dict get $header numbers time_unit_s]
    set fixed [fixed_points [dict get $options -points]]
    set plan [plan $base $names $libraries $header $fixed]

    # Simulate every state at every place
    set total 0
    dict for {label list} [dict get $plan points] {
        incr total [llength $list]
    }
    ital::say "check [dict size $libraries] aged libraries of [llength $names] cells: $total points against the reference netlists"
    ital::char::simulate [dict get $plan cells] [dict get $plan points] aged [dict get $options -jobs]

    set rows [judge $plan $time_unit]
    set misses [lmap row $rows {
        expr {[dict get $row written] && [dict get $row worst share] > 1 ? $row : [continue]}
    }]
    if {[dict get $options -report] ne ""} {
        report $rows $fixed $names $libraries $time_unit [dict get $options -report] [dict get $options -command]
        ital::say "wrote [dict get $options -report]"
    }
    foreach row $misses {
        ital::warn "[describe $row $time_unit] misses the bound"
    }
    if {[llength $misses] > 0} {
        ital::fail "[llength $misses] aged tables of written cells miss 5% or 2 ps against their reference netlists"
    }
    return $rows
}

# Describe a table's worst point
proc ital::check::describe {row time_unit} {
    set worst [dict get $row worst]
    set scale [expr {$time_unit * 1e12}]
    return [format "%s %s %s %s at slew %s, load %s: %.2f ps against ngspice's %.2f ps, %.2f of the bound" \
        [dict get $row library] [string map {sky130_fd_sc_hd__ {}} [dict get $row cell]] [dict get $row key] \
        [dict get $row table] [ital::number [dict get $worst slew]] [ital::number [dict get $worst load]] \
        [expr {[dict get $worst table_value] * $scale}] [expr {[dict get $worst simulated] * $scale}] \
        [dict get $worst share]]
}

# Write the report
proc ital::check::report {rows fixed names libraries time_unit path command} {
    set commit [string trim [exec git -C $ital::root rev-parse --short HEAD]]
    set scale [expr {$time_unit * 1e12}]
    set text "# Aged tables against their reference netlists

This file is generated by `$command` (tcl/ageing/check.tcl) and is rewritten with each such run.

## Run

The figures come from `$command` at commit $commit, run on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], on the build in [ital::histograms::shown [ital::build]].

## Method

Each aged library is compared with ngspice on each cell's reference netlist of that library, every PMOS at the calibrated offset of the library's shift, which the fit never saw. The input is the library's ramp and the output carries the load. The side states that run at a point are those fitted at the grid points around it, from which the library's value is interpolated, and the slowest of them gives the delay and its slew. In every table the points are each grid point of the lightest [set ital::check::light_intervals] load intervals and the centre of each interval between four of them, each load and load interval centre at the slowest slew, and the [llength $fixed] fixed points of tests/cases/aged_points.csv. The bound is 5% or 2 ps, whichever is larger, and a share of the bound above 1 misses. A cell left out of a library is judged as ital scale would write it and gates nothing, as its row on signoff/pending stands for it.

"
    set summary {}
    foreach row $rows {
        set key [list [dict get $row library] [dict get $row cell]]
        if {![dict exists $summary $key] || [dict get $row worst share] > [dict get $summary $key worst share]} {
            dict set summary $key $row
        }
        dict incr counts $key [dict get $row points]
    }
    set table_rows {}
    dict for {key row} $summary {
        lassign $key library cell
        set worst [dict get $row worst]
        lappend table_rows [list $library [ital::number [dict get $libraries $library]] \
            [string map {sky130_fd_sc_hd__ {}} $cell] [expr {[dict get $row written] ? "written" : "left out"}] \
            [dict get $counts $key] "[dict get $row key] [dict get $row table]" \
            [ital::number [dict get $worst slew]] [ital::number [expr {[dict get $worst load]}]] \
            [format %.2f [expr {[dict get $worst table_value] * $scale}]] \
            [format %.2f [expr {[dict get $worst simulated] * $scale}]] \
            [format %.2f [dict get $worst share]] \
            [expr {[dict get $worst share] > 1 ? ([dict get $row written] ? "misses" : "misses, listed") : "meets"}]]
    }
    set unchecked [lmap row $fixed {
        expr {[dict get $row cell] in $names && [dict exists $libraries [dict get $row library]] ? [continue]
            : "[string map {sky130_fd_sc_hd__ {}} [dict get $row cell]] in [dict get $row library]"}
    }]
    if {[llength $unchecked] > 0} {
        append text "This run did not check [llength $unchecked] of the fixed points, as it did not check their cell or library: [join $unchecked {, }].\n\n"
    }
    append text "## Results\n\nEach row gives a cell's worst point in a library, over all its tables. Slews are in ns and loads in pF, the library's units.\n\n"
    append text [ital::report::table {library "shift, mV" cell status points "worst arc and table" slew load "library, ps" "ngspice, ps" "share of the bound" verdict} $table_rows]
    append text "\n"
    ital::write_file $path $text
}
