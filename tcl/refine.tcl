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

# Gather the neighbours' slowest states
# PICKED is one table's matrix of {RISE FALL} slowest states.
proc ital::refine::check_states {picked check} {
    lassign $check kind i j
    switch -- $kind {
        slew { set corners [list $i $j [expr {$i + 1}] $j] }
        load { set corners [list $i $j $i [expr {$j + 1}]] }
        centre { set corners [list $i $j [expr {$i + 1}] $j $i [expr {$j + 1}] [expr {$i + 1}] [expr {$j + 1}]] }
    }
    set states {}
    foreach {row column} $corners {
        lappend states {*}[lindex $picked $row $column]
    }
    return [lsort -integer -unique $states]
}

# List the check coordinates
proc ital::refine::check_coordinates {grid} {
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    set slew_mids [ital::table::midpoints $slews]
    set load_mids [ital::table::midpoints $loads]
    set checks {}
    for {set i 0} {$i < [llength $slew_mids]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend checks [list slew $i $j [lindex $slew_mids $i] [lindex $loads $j]]
        }
    }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $load_mids]} {incr j} {
            lappend checks [list load $i $j [lindex $slews $i] [lindex $load_mids $j]]
        }
    }
    for {set i 0} {$i < [llength $slew_mids]} {incr i} {
        for {set j 0} {$j < [llength $load_mids]} {incr j} {
            lappend checks [list centre $i $j [lindex $slew_mids $i] [lindex $load_mids $j]]
        }
    }
    return $checks
}

proc ital::refine::check_points {cell} {
    set points {}
    set seen {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        set other [ital::char::other_load $cell [dict get $arc output]]
        dict for {table grid} [dict get $cell grids $key] {
            set picked [dict get $cell tables $key picked $table]
            foreach check [check_coordinates $grid] {
                lassign $check kind i j slew load
                foreach state [check_states $picked $check] {
                    if {[dict exists $seen $key $state $slew $load]} {
                        continue
                    }
                    dict set seen $key $state $slew $load 1
                    lappend points [ital::char::estimate $cell [ital::char::make_point $arc $state $slew $load $other]]
                }
            }
        }
    }
    return $points
}

# Gather simulated bounds at one table's check points
# A delay must match the slowest state, so both bounds are its value. A slew
# may be that of any state simulated there, as side states can change places
# between grid points, so its bounds span those states.
proc ital::refine::gather {cell arc key table} {
    set context [dict get $cell context]
    set other [ital::char::other_load $cell [dict get $arc output]]
    set picked [dict get $cell tables $key picked $table]
    set edge [expr {[string match *rise* $table] ? "rise" : "fall"}]
    set checks {}
    foreach check [check_coordinates [dict get $cell grids $key $table]] {
        lassign $check kind i j slew load
        set states [check_states $picked $check]
        set results {}
        foreach state $states {
            lappend results [ital::char::figures $context [ital::run::result [ital::char::hash $context [ital::char::make_point $arc $state $slew $load $other]]]]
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
        lappend checks [list $kind $i $j $slew $load [dict create $table $range]]
    }
    return $checks
}

# Compare tables with check points
# BOUND is 1 ps in library units. A centre that misses also carries the mean
# error of the two slew midpoints and of the two load midpoints beside it,
# which tells the refinement which axis bends.
proc ital::refine::compare {key grid tables checks bound} {
    variable check_percent
    set errors {}
    set misses {}
    foreach check $checks {
        lassign $check kind i j slew load simulated
        dict for {table range} $simulated {
            lassign $range low high
            set predicted [ital::table::interpolate \
                [dict get $grid index_1] [dict get $grid index_2] \
                [dict get $tables $table] $slew $load]
            if {$predicted >= $low && $predicted <= $high} {
                dict set errors $table $kind,$i,$j 0.0
                continue
            }
            set value [expr {$predicted < $low ? $low : $high}]
            set scale [expr {$value == 0 ? $bound : abs($value)}]
            set error [expr {100.0 * ($predicted - $value) / $scale}]
            dict set errors $table $kind,$i,$j $error
            if {[ital::table::error_check $predicted $value $check_percent $bound]} {
                lappend misses [dict create arc $key table $table kind $kind i $i j $j \
                    slew $slew load $load table_value $predicted simulated $value \
                    error_percent $error]
            }
        }
    }

    # Weigh the edges beside each missed centre
    set weighed {}
    foreach miss $misses {
        if {[dict get $miss kind] eq "centre"} {
            set own [dict get $errors [dict get $miss table]]
            set i [dict get $miss i]
            set j [dict get $miss j]
            foreach {axis first second} [list slew slew,$i,$j slew,$i,[expr {$j + 1}] \
                    load load,$i,$j load,[expr {$i + 1}],$j] {
                if {![dict exists $own $first] || ![dict exists $own $second]} {
                    ital::fail "$key [dict get $miss table]: the centre $i,$j has no $axis midpoint beside it"
                }
                dict set miss ${axis}_error [expr {([dict get $own $first] + [dict get $own $second]) / 2.0}]
            }
        }
        lappend weighed $miss
    }
    return $weighed
}

# Judge each table of each arc on its own grid
proc ital::refine::judge {cell} {
    variable check_seconds
    set bound [expr {$check_seconds / [dict get $cell context numbers time_unit_s]}]
    set misses {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        dict for {table grid} [dict get $cell grids $key] {
            set rows [dict create $table [dict get $cell tables $key $table]]
            lappend misses {*}[compare $key $grid $rows [gather $cell $arc $key $table] $bound]
        }
    }
    return $misses
}

# Turn misses into midpoints
proc ital::refine::refinements {misses} {
    set slew {}
    set load {}
    set edges {}
    foreach miss $misses {
        set i [dict get $miss i]
        set j [dict get $miss j]
        switch -- [dict get $miss kind] {
            slew { dict set edges slew,$i,$j 1; dict set slew $i 1 }
            load { dict set edges load,$i,$j 1; dict set load $j 1 }
        }
    }

    # Split the more bent axis at lone centres
    # Bilinear interpolation is exact for the cross term, so a centre's error
    # is about the sum of the two axes' curvature, which the edge midpoints
    # beside it measure one axis at a time. Equal errors split both axes.
    foreach miss $misses {
        if {[dict get $miss kind] ne "centre"} {
            continue
        }
        set i [dict get $miss i]
        set j [dict get $miss j]
        set nearby 0
        foreach edge [list slew,$i,$j slew,$i,[expr {$j + 1}] load,$i,$j load,[expr {$i + 1}],$j] {
            if {[dict exists $edges $edge]} {
                set nearby 1
            }
        }
        if {$nearby} {
            continue
        }
        if {![dict exists $miss slew_error] || ![dict exists $miss load_error]} {
            ital::fail "the centre $i,$j of [dict get $miss arc] [dict get $miss table] carries no edge errors"
        }
        set along_slew [expr {abs([dict get $miss slew_error])}]
        set along_load [expr {abs([dict get $miss load_error])}]
        if {$along_slew >= $along_load} {
            dict set slew $i 1
        }
        if {$along_load >= $along_slew} {
            dict set load $j 1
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

    # Add midpoints to the tables that miss
    set grids [dict get $cell grids]
    set tables [lsort -unique [lmap miss $misses {list [dict get $miss arc] [dict get $miss table]}]]
    foreach pair $tables {
        lassign $pair key table
        set own [lmap miss $misses {
            expr {[dict get $miss arc] eq $key && [dict get $miss table] eq $table ? $miss : [continue]}
        }]
        set add [refinements $own]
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
    dict set cell grids $grids
    dict incr cell refinements
    dict set cell status running
    return $cell
}
