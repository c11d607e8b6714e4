# ITAL interval checks and refinement

namespace eval ital::refine {
    # Interval check bounds, half the arc bound of sign-off. A miss is outside both.
    variable check_percent 2.5
    variable check_seconds 1e-12

    # Refinement limits, by count
    # Liberty and OpenSTA set no bound on a table's size. The point limit
    # bounds the cost of a table that keeps missing, 256 grid points at most,
    # about five times the kit's 49. inv_1's cell_fall, whose delay crosses
    # zero at the slowest slews and lightest loads, needs 13 x 15.
    variable max_passes 3
    variable max_points 16
}

# Name a table's output edge
proc ital::refine::edge {table} {
    return [expr {[string match *rise* $table] ? "rise" : "fall"}]
}

# Gather the states picked at a centre's four corners
# PICKED is one table's matrix of the slowest states of its edge.
proc ital::refine::check_states {picked check} {
    lassign $check i j
    set states {}
    foreach {row column} [list $i $j [expr {$i + 1}] $j $i [expr {$j + 1}] [expr {$i + 1}] [expr {$j + 1}]] {
        lappend states [lindex $picked $row $column]
    }
    return [lsort -integer -unique $states]
}

# List a grid's interval centres as {I J SLEW LOAD}
proc ital::refine::check_coordinates {grid} {
    set slew_mids [ital::table::midpoints [dict get $grid index_1]]
    set load_mids [ital::table::midpoints [dict get $grid index_2]]
    set checks {}
    for {set i 0} {$i < [llength $slew_mids]} {incr i} {
        for {set j 0} {$j < [llength $load_mids]} {incr j} {
            lappend checks [list $i $j [lindex $slew_mids $i] [lindex $load_mids $j]]
        }
    }
    return $checks
}

# Plan a cell's check points
# Each centre of each table is simulated for the states picked for the
# table's output edge at the four grid points around it. A state that tables
# of both edges check at one place runs both edges in one point, and any
# other runs its one edge. Returns KEY STATE {SLEW LOAD} EDGES.
proc ital::refine::plan {cell} {
    set plan {}
    foreach key [dict get $cell arc_keys] {
        dict for {table grid} [dict get $cell grids $key] {
            set edge [edge $table]
            set picked [dict get $cell tables $key picked $table]
            foreach check [check_coordinates $grid] {
                lassign $check i j slew load
                set place [list $slew $load]
                foreach state [check_states $picked $check] {
                    set edges [list $edge]
                    if {[dict exists $plan $key $state $place]} {
                        lappend edges {*}[dict get $plan $key $state $place]
                    }
                    dict set plan $key $state $place [lmap name {rise fall} {expr {$name in $edges ? $name : [continue]}}]
                }
            }
        }
    }
    return $plan
}

# List the check points of a plan
proc ital::refine::check_points {cell {plan ""}} {
    if {$plan eq ""} {
        set plan [plan $cell]
    }
    set points {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        if {![dict exists $plan $key]} {
            continue
        }
        set other [ital::char::other_load $cell [dict get $arc output]]
        dict for {state places} [dict get $plan $key] {
            dict for {place edges} $places {
                lassign $place slew load
                lappend points [ital::char::estimate $cell [ital::char::make_point $arc $state $slew $load $other [ital::char::shift_of $cell] $edges]]
            }
        }
    }
    return $points
}

# Gather simulated bounds at one table's centres
# A delay must match the slowest state, so both bounds are its value. A slew
# may be that of any state simulated there, as side states can change places
# between grid points, so its bounds span those states.
proc ital::refine::gather {cell arc key table plan} {
    set context [dict get $cell context]
    set other [ital::char::other_load $cell [dict get $arc output]]
    set picked [dict get $cell tables $key picked $table]
    set edge [edge $table]
    set checks {}
    foreach check [check_coordinates [dict get $cell grids $key $table]] {
        lassign $check i j slew load
        set states [check_states $picked $check]
        set results {}
        foreach state $states {
            set edges [dict get $plan $key $state [list $slew $load]]
            lappend results [ital::char::figures $context [ital::run::result [ital::char::hash $context \
                [ital::char::make_point $arc $state $slew $load $other [ital::char::shift_of $cell] $edges]]]]
        }
        if {$table eq "cell_$edge"} {
            set candidates {}
            foreach state $states result $results {
                lappend candidates [list $state [dict get $result $table]]
            }
            set delay [dict get [lindex $results [ital::char::slowest $candidates]] $table]
            set range [list $delay $delay]
        } else {
            set slews [lsort -real [lmap result $results {dict get $result $table}]]
            set range [list [lindex $slews 0] [lindex $slews end]]
        }
        lappend checks [list $i $j $slew $load [dict create $table $range]]
    }
    return $checks
}

# Estimate the bilinear error at an interval's midpoint along one axis
# The quadratics through the three-point windows of the axis that hold
# interval I give the value at its midpoint, and the larger departure from the
# straight line between the interval's ends counts. An axis of two points
# gives no estimate.
proc ital::refine::bend {index values i} {
    set worst 0.0
    set middle [expr {([lindex $index $i] + [lindex $index $i+1]) / 2.0}]
    set line [expr {([lindex $values $i] + [lindex $values $i+1]) / 2.0}]
    foreach first [list [expr {$i - 1}] $i] {
        set last [expr {$first + 2}]
        if {$first < 0 || $last >= [llength $index]} {
            continue
        }
        lassign [lrange $index $first $last] x0 x1 x2
        lassign [lrange $values $first $last] y0 y1 y2
        set curve [expr {
            $y0 * ($middle - $x1) * ($middle - $x2) / (($x0 - $x1) * ($x0 - $x2))
            + $y1 * ($middle - $x0) * ($middle - $x2) / (($x1 - $x0) * ($x1 - $x2))
            + $y2 * ($middle - $x0) * ($middle - $x1) / (($x2 - $x0) * ($x2 - $x1))
        }]
        if {abs($curve - $line) > abs($worst)} {
            set worst [expr {$curve - $line}]
        }
    }
    return $worst
}

# Estimate a cell's bend along each axis, in the table's units
# The slew estimate is the mean over the two loads of the cell, the load
# estimate the mean over its two slews.
proc ital::refine::bends {grid rows i j} {
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    set along_slew 0.0
    foreach column [list $j [expr {$j + 1}]] {
        set along_slew [expr {$along_slew + [bend $slews [lmap row $rows {lindex $row $column}] $i] / 2.0}]
    }
    set along_load 0.0
    foreach row [list $i [expr {$i + 1}]] {
        set along_load [expr {$along_load + [bend $loads [lindex $rows $row] $j] / 2.0}]
    }
    return [dict create slew_error $along_slew load_error $along_load]
}

# Compare tables with their centres
# BOUND is 1 ps in library units. A centre that misses carries the table's
# own bend along each axis, which tells the refinement which axis to split.
proc ital::refine::compare {key grid tables checks bound} {
    variable check_percent
    set misses {}
    foreach check $checks {
        lassign $check i j slew load simulated
        dict for {table range} $simulated {
            lassign $range low high
            set rows [dict get $tables $table]
            set predicted [ital::table::interpolate [dict get $grid index_1] [dict get $grid index_2] $rows $slew $load]
            if {$predicted >= $low && $predicted <= $high} {
                continue
            }
            set value [expr {$predicted < $low ? $low : $high}]
            set scale [expr {$value == 0 ? $bound : abs($value)}]
            set error [expr {100.0 * ($predicted - $value) / $scale}]
            if {[ital::table::error_check $predicted $value $check_percent $bound]} {
                lappend misses [dict merge [dict create arc $key table $table i $i j $j \
                    slew $slew load $load table_value $predicted simulated $value \
                    error_percent $error] [bends $grid $rows $i $j]]
            }
        }
    }
    return $misses
}

# Judge each table of each arc on its own grid
proc ital::refine::judge {cell} {
    variable check_seconds
    set bound [expr {$check_seconds / [dict get $cell context numbers time_unit_s]}]
    set plan [plan $cell]
    set misses {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        dict for {table grid} [dict get $cell grids $key] {
            set rows [dict create $table [dict get $cell tables $key $table]]
            lappend misses {*}[compare $key $grid $rows [gather $cell $arc $key $table $plan] $bound]
        }
    }
    return $misses
}

# Turn missed centres into midpoints
# Bilinear interpolation is exact for the cross term, so a centre's error is
# about the sum of the two axes' bends. The more bent axis is split, and
# equal bends split both.
proc ital::refine::refinements {misses} {
    set slew {}
    set load {}
    foreach miss $misses {
        if {![dict exists $miss slew_error] || ![dict exists $miss load_error]} {
            ital::fail "the centre [dict get $miss i],[dict get $miss j] of [dict get $miss arc] [dict get $miss table] carries no bend estimates"
        }
        set along_slew [expr {abs([dict get $miss slew_error])}]
        set along_load [expr {abs([dict get $miss load_error])}]
        if {$along_slew >= $along_load} {
            dict set slew [dict get $miss i] 1
        }
        if {$along_load >= $along_slew} {
            dict set load [dict get $miss j] 1
        }
    }
    return [dict create index_1 [lsort -integer [dict keys $slew]] index_2 [lsort -integer [dict keys $load]]]
}

# Insert interval midpoints
proc ital::refine::refine_axis {values intervals} {
    set result {}
    for {set i 0} {$i < [llength $values]} {incr i} {
        lappend result [lindex $values $i]
        if {$i in $intervals} {
            set low [lindex $values $i]
            set high [lindex $values $i+1]
            lappend result [format %.6g [expr {($low + $high) / 2.0}]]
        }
    }
    return $result
}

proc ital::refine::worst {misses} {
    set worst [lindex $misses 0]
    foreach miss $misses {
        if {abs([dict get $miss error_percent]) > abs([dict get $worst error_percent])} {
            set worst $miss
        }
    }
    return $worst
}

proc ital::refine::describe {miss} {
    return [format "%s %s at slew %s, load %s: table %.6g, ngspice %.6g (%+.2f%%)" \
        [dict get $miss arc] [dict get $miss table] [dict get $miss slew] [dict get $miss load] \
        [dict get $miss table_value] [dict get $miss simulated] [dict get $miss error_percent]]
}

# Decide a cell's next step
proc ital::refine::decide {cell misses} {
    variable max_passes
    variable max_points
    if {[llength $misses] == 0} {
        dict set cell status done
        return $cell
    }
    set worst [describe [worst $misses]]
    if {[dict get $cell refinements] >= $max_passes} {
        dict set cell status failed
        dict set cell reason "still misses after $max_passes refinement passes, worst $worst"
        return $cell
    }

    # Add midpoints to both tables of each output edge that misses
    # The delay and the slew of one edge share a grid, so that one set of
    # centres checks both.
    set grids [dict get $cell grids]
    set edges [lsort -unique [lmap miss $misses {list [dict get $miss arc] [edge [dict get $miss table]]}]]
    foreach pair $edges {
        lassign $pair key edge
        set own [lmap miss $misses {
            expr {[dict get $miss arc] eq $key && [edge [dict get $miss table]] eq $edge ? $miss : [continue]}
        }]
        set add [refinements $own]
        foreach table [list cell_$edge ${edge}_transition] {
            foreach axis {index_1 index_2} {
                set refined [refine_axis [dict get $grids $key $table $axis] [dict get $add $axis]]
                if {[llength $refined] > $max_points} {
                    dict set cell status failed
                    dict set cell reason "$key $table $axis would need [llength $refined] points, more than $max_points; worst $worst"
                    return $cell
                }
                dict set grids $key $table $axis $refined
            }
        }
    }
    dict set cell grids $grids
    dict incr cell refinements
    dict set cell status running
    return $cell
}
