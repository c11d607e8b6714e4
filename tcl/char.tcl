# ITAL characterisation: fresh grid, interval checks, refinement and tables

namespace eval ital::char {
    # Interval check: a miss is outside both bounds, half the arc bound of sign-off
    variable check_percent 2.5
    variable check_seconds 1e-12

    # Refinement limits, by count
    variable max_passes 3
    variable max_points 13

    # Table order in results and libraries
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# Pick the slowest of {STATE VALUE} pairs; a tie keeps the earlier state
proc ital::char::slowest {candidates} {
    if {[llength $candidates] == 0} {
        ital::fail "no side state to pick from"
    }
    set best 0
    set index 0
    foreach candidate $candidates {
        lassign $candidate state value
        if {![string is double -strict $value]} {
            ital::fail "side state $state has no number to compare: '$value'"
        }
        if {$value > [lindex $candidates $best 1]} {
            set best $index
        }
        incr index
    }
    return $best
}

# Key a point
proc ital::char::hash {context point} {
    return [lindex [ital::deck::point $context $point] 0]
}

# One point of an arc; SHIFT is the requested PMOS threshold shift in mV
proc ital::char::make_point {arc state_index slew load other_load {shift 0}} {
    return [dict create \
        input [dict get $arc input] output [dict get $arc output] sense [dict get $arc sense] \
        state [lindex [dict get $arc states] $state_index] \
        rest [lindex [dict get $arc initial] $state_index] \
        slew $slew load $load other_load $other_load shift $shift]
}

# Light load held on the outputs that are not measured
proc ital::char::other_load {cell output} {
    set others {}
    dict for {pin grid} [dict get $cell grid] {
        if {$pin ne $output} {
            lappend others [lindex [dict get $grid index_2] 0]
        }
    }
    return [expr {[llength $others] ? [lindex $others 0] : 0}]
}

# Simulate the points that have no result, one make job per deck
proc ital::char::simulate {cells points_by_cell pass jobs} {
    set decks {}
    dict for {name points} $points_by_cell {
        set context [dict get $cells $name context]
        lappend decks {*}[ital::deck::write $context $points $pass]
    }
    if {[llength $decks] == 0} {
        ital::say "pass $pass: every point is cached"
        return
    }
    set makefile [ital::build decks jobs.mk]
    ital::deck::jobs $decks $makefile
    ital::say "pass $pass: [llength $decks] decks, make -j $jobs"
    if {[catch {exec make -f $makefile -j $jobs -k >@ stdout 2>@ stderr} message]} {
        ital::fail "pass $pass: a deck failed, so nothing of it was cached ([lindex [split $message \n] 0])"
    }
}

# A point's table figures in the library's units
proc ital::char::figures {context values} {
    set numbers [dict get $context numbers]
    set time_unit [dict get $numbers time_unit_s]
    set derate [dict get $numbers slew_derate_from_library]
    set result {}
    foreach edge {rise fall} {
        dict set result cell_$edge [expr {[dict get $values cell_$edge] / $time_unit}]
        dict set result ${edge}_transition [expr {[dict get $values ${edge}_transition] / $time_unit / $derate}]
    }
    return $result
}

# Window estimate from the next heavier point of the last simulated grid
proc ital::char::estimate {cell point} {
    set output [dict get $point output]
    if {![dict exists $cell simulated $output]} {
        return $point
    }
    set grid [dict get $cell simulated $output]
    set slew [dict get $point slew]
    set load [dict get $point load]
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    set upper_slew [lindex $slews end]
    foreach value [lreverse $slews] {
        if {$value >= $slew} {
            set upper_slew $value
        }
    }
    set upper_load [lindex $loads end]
    foreach value [lreverse $loads] {
        if {$value >= $load} {
            set upper_load $value
        }
    }
    set neighbour [dict replace $point slew $upper_slew load $upper_load]
    set values [ital::run::result [hash [dict get $cell context] $neighbour]]
    set scale [expr {max(1.0, double($load) / $upper_load)}]
    set delay [expr {$scale * max([dict get $values cell_rise], [dict get $values cell_fall])}]
    set transition [expr {$scale * max([dict get $values rise_transition], [dict get $values fall_transition])}]
    dict set point estimate [list $delay $transition]
    return $point
}

# Fresh points: every arc, every side state, every grid point
proc ital::char::grid_points {cell} {
    set points {}
    foreach arc [dict get $cell arcs] {
        set output [dict get $arc output]
        set grid [dict get $cell grid $output]
        set other [other_load $cell $output]
        for {set state 0} {$state < [llength [dict get $arc states]]} {incr state} {
            foreach slew [dict get $grid index_1] {
                foreach load [dict get $grid index_2] {
                    lappend points [estimate $cell [make_point $arc $state $slew $load $other]]
                }
            }
        }
    }
    return $points
}

# Tables of the slowest state at every grid point of one arc
proc ital::char::arc_tables {cell arc} {
    variable tables
    set context [dict get $cell context]
    set output [dict get $arc output]
    set grid [dict get $cell grid $output]
    set other [other_load $cell $output]
    set states [llength [dict get $arc states]]
    foreach table $tables {
        set rows($table) {}
    }
    set picked {}
    set shared 0
    foreach slew [dict get $grid index_1] {
        foreach table $tables {
            set row($table) {}
        }
        set picked_row {}
        foreach load [dict get $grid index_2] {
            set results {}
            for {set state 0} {$state < $states} {incr state} {
                lappend results [figures $context [ital::run::result [hash $context [make_point $arc $state $slew $load $other]]]]
            }
            set pair {}
            foreach edge {rise fall} {
                set candidates {}
                for {set state 0} {$state < $states} {incr state} {
                    lappend candidates [list $state [dict get [lindex $results $state] cell_$edge]]
                }
                set best [slowest $candidates]
                lappend pair $best
                lappend row(cell_$edge) [dict get [lindex $results $best] cell_$edge]
                lappend row(${edge}_transition) [dict get [lindex $results $best] ${edge}_transition]

                # Count points where another state comes within 1%
                set top [dict get [lindex $results $best] cell_$edge]
                foreach candidate $candidates {
                    lassign $candidate state value
                    if {$state != $best && abs($top - $value) <= 0.01 * abs($top)} {
                        incr shared
                        break
                    }
                }
            }
            lappend picked_row $pair
        }
        foreach table $tables {
            lappend rows($table) $row($table)
        }
        lappend picked $picked_row
    }
    set result [dict create shared $shared picked $picked]
    foreach table $tables {
        dict set result $table $rows($table)
    }
    return $result
}

# States slowest at the grid points around a check point
proc ital::char::check_states {arc_tables check} {
    lassign $check kind i j
    switch -- $kind {
        slew { set corners [list $i $j [expr {$i + 1}] $j] }
        load { set corners [list $i $j $i [expr {$j + 1}]] }
        centre { set corners [list $i $j [expr {$i + 1}] $j $i [expr {$j + 1}] [expr {$i + 1}] [expr {$j + 1}]] }
    }
    set states {}
    foreach {row column} $corners {
        lappend states {*}[lindex [dict get $arc_tables picked] $row $column]
    }
    return [lsort -integer -unique $states]
}

# Check points: interval midpoints on each axis and interval centres
proc ital::char::check_coordinates {grid} {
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

proc ital::char::check_points {cell} {
    set points {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        set output [dict get $arc output]
        set other [other_load $cell $output]
        foreach check [check_coordinates [dict get $cell grid $output]] {
            lassign $check kind i j slew load
            foreach state [check_states [dict get $cell tables $key] $check] {
                lappend points [estimate $cell [make_point $arc $state $slew $load $other]]
            }
        }
    }
    return $points
}

# Simulated bounds at one arc's check points
#
# A delay must match the slowest state, so both bounds are its value. A slew
# may be that of any state simulated there, as side states can change places
# between grid points, so its bounds span those states.
proc ital::char::gather {cell arc key} {
    set context [dict get $cell context]
    set output [dict get $arc output]
    set other [other_load $cell $output]
    set arc_tables [dict get $cell tables $key]
    set checks {}
    foreach check [check_coordinates [dict get $cell grid $output]] {
        lassign $check kind i j slew load
        set states [check_states $arc_tables $check]
        set results {}
        foreach state $states {
            lappend results [figures $context [ital::run::result [hash $context [make_point $arc $state $slew $load $other]]]]
        }
        set simulated {}
        foreach edge {rise fall} {
            set candidates {}
            foreach state $states result $results {
                lappend candidates [list $state [dict get $result cell_$edge]]
            }
            set delay [dict get [lindex $results [slowest $candidates]] cell_$edge]
            set slews [lsort -real [lmap result $results {dict get $result ${edge}_transition}]]
            dict set simulated cell_$edge [list $delay $delay]
            dict set simulated ${edge}_transition [list [lindex $slews 0] [lindex $slews end]]
        }
        lappend checks [list $kind $i $j $slew $load $simulated]
    }
    return $checks
}

# Compare one arc's tables with its check points; BOUND is 1 ps in library units
proc ital::char::compare {key grid tables checks bound} {
    variable check_percent
    set misses {}
    foreach check $checks {
        lassign $check kind i j slew load simulated
        dict for {table range} $simulated {
            lassign $range low high
            set predicted [ital::table::interpolate \
                [dict get $grid index_1] [dict get $grid index_2] \
                [dict get $tables $table] $slew $load]
            if {$predicted >= $low && $predicted <= $high} {
                continue
            }
            set value [expr {$predicted < $low ? $low : $high}]
            if {[ital::table::error_check $predicted $value $check_percent $bound]} {
                set scale [expr {$value == 0 ? $bound : abs($value)}]
                lappend misses [dict create arc $key table $table kind $kind i $i j $j \
                    slew $slew load $load table_value $predicted simulated $value \
                    error_percent [expr {100.0 * ($predicted - $value) / $scale}]]
            }
        }
    }
    return $misses
}

# Compare every arc of a cell with its simulated check points
proc ital::char::judge {cell} {
    variable check_seconds
    set bound [expr {$check_seconds / [dict get $cell context numbers time_unit_s]}]
    set misses {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        set grid [dict get $cell grid [dict get $arc output]]
        lappend misses {*}[compare $key $grid [dict get $cell tables $key] [gather $cell $arc $key] $bound]
    }
    return $misses
}

# Turn misses into midpoints to add, axis by axis
proc ital::char::refinements {misses} {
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

    # Split both axes where only the centre misses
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
        if {!$nearby} {
            dict set slew $i 1
            dict set load $j 1
        }
    }
    return [dict create index_1 [lsort -integer [dict keys $slew]] index_2 [lsort -integer [dict keys $load]]]
}

# Insert the midpoints of the named intervals
proc ital::char::refine_axis {values intervals} {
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

proc ital::char::worst {misses} {
    set worst [lindex $misses 0]
    foreach miss $misses {
        if {abs([dict get $miss error_percent]) > abs([dict get $worst error_percent])} {
            set worst $miss
        }
    }
    return $worst
}

proc ital::char::describe {miss} {
    return [format "%s %s at slew %s, load %s: table %.6g, ngspice %.6g (%+.2f%%)" \
        [dict get $miss arc] [dict get $miss table] [dict get $miss slew] [dict get $miss load] \
        [dict get $miss table_value] [dict get $miss simulated] [dict get $miss error_percent]]
}

# Decide one cell after a pass: done, refined, or left out
proc ital::char::decide {cell misses} {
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

    # Add midpoints output by output, only if every axis stays within the limit
    set outputs [lsort -unique [lmap miss $misses {lindex [split [dict get $miss arc] /] 0}]]
    set grids [dict get $cell grid]
    foreach output $outputs {
        set own [lmap miss $misses {
            expr {[lindex [split [dict get $miss arc] /] 0] eq $output ? $miss : [continue]}
        }]
        set add [refinements $own]
        foreach axis {index_1 index_2} {
            set refined [refine_axis [dict get $grids $output $axis] [dict get $add $axis]]
            if {[llength $refined] > $max_points} {
                dict set cell status failed
                dict set cell reason "$output $axis would need [llength $refined] points, more than $max_points; worst $worst"
                return $cell
            }
            dict set grids $output $axis $refined
        }
    }
    dict set cell grid $grids
    dict incr cell refinements
    dict set cell status running
    return $cell
}

# Input capacitance: charge over swing, mean over side states at the first grid point
proc ital::char::capacitance {cell} {
    set context [dict get $cell context]
    set vdd [dict get $context vdd]
    set cap_unit [dict get $context numbers capacitance_unit_f]
    set result {}
    foreach pin [dict get $context inputs] {
        set rise {}
        set fall {}
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc input] ne $pin} {
                continue
            }
            set output [dict get $arc output]
            set grid [dict get $cell grid $output]
            set slew [lindex [dict get $grid index_1] 0]
            set load [lindex [dict get $grid index_2] 0]
            for {set state 0} {$state < [llength [dict get $arc states]]} {incr state} {
                set values [ital::run::result [hash $context [make_point $arc $state $slew $load [other_load $cell $output]]]]
                lappend rise [expr {-[dict get $values charge_rise] / $vdd / $cap_unit}]
                lappend fall [expr {[dict get $values charge_fall] / $vdd / $cap_unit}]
            }
        }
        if {[llength $rise] == 0} {
            ital::fail "[dict get $context cell] input $pin has no arc, so its capacitance was not measured"
        }
        set rise_mean [expr {[tcl::mathop::+ {*}$rise] / [llength $rise]}]
        set fall_mean [expr {[tcl::mathop::+ {*}$fall] / [llength $fall]}]
        if {$rise_mean <= 0 || $fall_mean <= 0} {
            ital::fail "[dict get $context cell] input $pin draws no charge ($rise_mean, $fall_mean); the input source is not driving the pin"
        }
        dict set result $pin [dict create rise $rise_mean fall $fall_mean mean [expr {($rise_mean + $fall_mean) / 2.0}]]
    }
    return $result
}

# Prepare one cell: interface, arcs, grid and deck context
proc ital::char::prepare {corner name header args} {
    set netlist [ital::build extracted $name.spice]
    set context [ital::deck::context $corner $name $header $netlist {*}$args]
    set interface [dict get $header cells $name]
    set functions {}
    dict for {pin data} [dict get $interface pins] {
        if {[dict get $data direction] eq "output"} {
            if {[dict get $data function] eq ""} {
                ital::fail "$name output $pin has no function in the kit's Liberty"
            }
            dict set functions $pin [dict get $data function]
        }
    }
    set arcs [ital::arcs::find [dict get $context inputs] $functions]
    set keys [lmap arc $arcs {
        string cat [dict get $arc output] / [dict get $arc input] / [dict get $arc sense]
    }]
    return [dict create name $name context $context arcs $arcs arc_keys $keys \
        grid [dict get $interface grid] refinements 0 passes 0 status running reason "" tables {}]
}

# Characterise cells at one corner
proc ital::char::run {corner names args} {
    set options [dict merge {-jobs 2 -kit ""} $args]
    set jobs [dict get $options -jobs]
    set header [ital::header::load [ital::build header $corner.dict]]

    # Keep only this run's decks and logs
    file delete -force [ital::build decks] [ital::build run]

    set cells {}
    foreach name $names {
        dict set cells $name [prepare $corner $name $header -kit [dict get $options -kit]]
    }

    for {set pass 1} {1} {incr pass} {
        set running [lmap name $names {
            expr {[dict get $cells $name status] eq "running" ? $name : [continue]}
        }]
        if {[llength $running] == 0} {
            break
        }

        # Simulate the grid, every side state
        set batch {}
        foreach name $running {
            dict set batch $name [grid_points [dict get $cells $name]]
        }
        simulate $cells $batch $pass.grid $jobs

        # Build the tables and simulate the interval checks
        set batch {}
        foreach name $running {
            set cell [dict get $cells $name]
            foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
                dict set cell tables $key [arc_tables $cell $arc]
            }
            dict set cell passes $pass
            dict set cell simulated [dict get $cell grid]
            dict set cells $name $cell
            dict set batch $name [check_points $cell]
        }
        simulate $cells $batch $pass.check $jobs

        # Judge and refine
        foreach name $running {
            set cell [dict get $cells $name]
            set misses [judge $cell]
            dict set cell misses $misses
            set cell [decide $cell $misses]
            ital::say "$name pass $pass: [llength $misses] interval misses, [dict get $cell status]"
            dict set cells $name $cell
        }
    }

    # Record each cell
    foreach name $names {
        set cell [dict get $cells $name]
        if {[dict get $cell status] eq "done"} {
            dict set cell capacitance [capacitance $cell]
        }
        save $corner $cell
    }
    return [lmap name $names {list $name [dict get $cells $name status] [dict get $cells $name reason]}]
}

# Write the cell's summary and every point
proc ital::char::save {corner cell} {
    variable tables
    set name [dict get $cell name]
    set context [dict get $cell context]
    set summary [dict create cell $name corner $corner status [dict get $cell status] \
        reason [dict get $cell reason] passes [dict get $cell passes] \
        refinements [dict get $cell refinements] grid [dict get $cell grid] \
        misses [dict get $cell misses]]
    if {[dict exists $cell capacitance]} {
        dict set summary capacitance [dict get $cell capacitance]
    }
    set arcs {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        dict set arc key $key
        dict set arc tables [dict get $cell tables $key]
        lappend arcs $arc
    }
    dict set summary arcs $arcs
    ital::write_file [ital::build char $corner $name.dict] "$summary\n"

    # List every grid point and state with its result, in the library's units
    set numbers [dict get $context numbers]
    set time_unit [dict get $numbers time_unit_s]
    set swing [expr {[dict get $context vdd] * [dict get $numbers capacitance_unit_f]}]
    set lines [list "output,input,sense,state,slew,load,shift,[join $tables ,],rise_capacitance,fall_capacitance,window,tries,hash"]
    foreach arc [dict get $cell arcs] {
        set output [dict get $arc output]
        set grid [dict get $cell grid $output]
        set other [other_load $cell $output]
        for {set state 0} {$state < [llength [dict get $arc states]]} {incr state} {
            set label [join [lmap {pin level} [lindex [dict get $arc states] $state] {string cat $pin = $level}] " "]
            foreach slew [dict get $grid index_1] {
                foreach load [dict get $grid index_2] {
                    set hash [hash $context [make_point $arc $state $slew $load $other]]
                    set values [ital::run::result $hash]
                    set row [list $output [dict get $arc input] [dict get $arc sense] $label $slew $load 0]
                    set converted [figures $context $values]
                    foreach table $tables {
                        lappend row [ital::number [dict get $converted $table]]
                    }
                    lappend row [ital::number [expr {-[dict get $values charge_rise] / $swing}]] \
                        [ital::number [expr {[dict get $values charge_fall] / $swing}]] \
                        [ital::number [expr {[dict get $values window] / $time_unit}]] \
                        [dict get $values tries] $hash
                    lappend lines [join $row ,]
                }
            }
        }
    }
    ital::write_file [ital::build char $corner $name.csv] "[join $lines \n]\n"
}

proc ital::char::load {corner name} {
    set path [ital::build char $corner $name.dict]
    if {![file exists $path]} {
        ital::fail "no characterisation of $name at $corner; run ital char first"
    }
    return [string trim [ital::read_file $path]]
}
