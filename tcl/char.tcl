# ITAL characterisation: fresh grid, tables and capacitance

namespace eval ital::char {
    # Order of the tables
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# Pick the slowest {STATE VALUE} pair
proc ital::char::slowest {candidates} {
    if {[llength $candidates] == 0} {
        ital::fail "no side state to pick from"
    }
    set best 0
    set index 0
    foreach candidate $candidates {
        lassign $candidate state value
        if {![ital::finite $value]} {
            ital::fail "side state $state has no finite number to compare: '$value'"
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

# Build one point, SHIFT in mV
proc ital::char::make_point {arc state_index slew load other_load {shift 0}} {
    return [dict create \
        input [dict get $arc input] output [dict get $arc output] sense [dict get $arc sense] \
        state [lindex [dict get $arc states] $state_index] \
        rest [lindex [dict get $arc initial] $state_index] \
        slew $slew load $load other_load $other_load shift $shift]
}

# Pick the idle outputs' load
proc ital::char::other_load {cell output} {
    set others {}
    dict for {pin grid} [dict get $cell grid] {
        if {$pin ne $output} {
            lappend others [lindex [dict get $grid index_2] 0]
        }
    }
    return [expr {[llength $others] ? [lindex $others 0] : 0}]
}

# Simulate the uncached points
proc ital::char::simulate {cells points_by_cell pass jobs} {
    set hashes {}
    set decks {}
    dict for {name points} $points_by_cell {
        set context [dict get $cells $name context]
        ital::deck::prepare $context $points
        dict set hashes $name [lmap point $points {hash $context $point}]
        lappend decks {*}[ital::deck::write $context $points $pass]
    }
    if {[llength $decks] == 0} {
        ital::say "pass $pass: every point is cached"
        return $hashes
    }

    # Run the decks
    set total 0
    foreach deck $decks {
        incr total [llength [ital::run::deck_points $deck]]
    }
    set makefile [ital::build decks jobs.mk]
    ital::deck::jobs $decks $makefile
    ital::say "pass $pass: $total points in [llength $decks] decks, make -j $jobs"
    if {[catch {exec make -f $makefile -j $jobs -k >@ stdout 2>@ stderr} message]} {
        ital::fail "pass $pass: a deck failed, so nothing of it was cached ([lindex [split $message \n] 0])"
    }
    return $hashes
}

# Convert results to library units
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

# Estimate from the heavier neighbour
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

# List an arc's grid points as {SLEW LOAD}, each once
# Each table of the arc has its own grid, and one transient gives all four
# figures, so the arc simulates the union of its tables' points.
proc ital::char::arc_pairs {cell key} {
    variable tables
    set seen {}
    foreach table $tables {
        set grid [dict get $cell grids $key $table]
        foreach slew [dict get $grid index_1] {
            foreach load [dict get $grid index_2] {
                dict set seen [list $slew $load] 1
            }
        }
    }
    return [lsort -real -index 0 [lsort -real -index 1 [dict keys $seen]]]
}

# List the fresh grid points
proc ital::char::grid_points {cell} {
    set points {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        set other [other_load $cell [dict get $arc output]]
        set pairs [arc_pairs $cell $key]
        for {set state 0} {$state < [llength [dict get $arc states]]} {incr state} {
            foreach pair $pairs {
                lassign $pair slew load
                lappend points [estimate $cell [make_point $arc $state $slew $load $other]]
            }
        }
    }
    return $points
}

# Start every table on its output's grid
proc ital::char::table_grids {cell} {
    variable tables
    set grids {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        foreach table $tables {
            dict set grids $key $table [dict get $cell grid [dict get $arc output]]
        }
    }
    return $grids
}

# Take the table grids of a saved run
proc ital::char::saved_grids {summary} {
    set grids {}
    foreach arc [dict get $summary arcs] {
        dict set grids [dict get $arc key] [dict get $arc grids]
    }
    return $grids
}

# Tabulate the slowest side state
# Each table is read on its own grid. PICKED holds, per table and grid
# point, the slowest state of each edge, which the interval checks simulate.
proc ital::char::arc_tables {cell arc key} {
    variable tables
    set context [dict get $cell context]
    set other [other_load $cell [dict get $arc output]]
    set states [llength [dict get $arc states]]
    set result [dict create shared 0 picked {}]

    # Read each point once, as the four tables share most of their points
    set read {}
    foreach table $tables {
        set grid [dict get $cell grids $key $table]
        set delay cell_[expr {[string match *rise* $table] ? "rise" : "fall"}]
        set rows {}
        set picked {}
        foreach slew [dict get $grid index_1] {
            set row {}
            set picked_row {}
            foreach load [dict get $grid index_2] {
                if {![dict exists $read $slew $load]} {
                    set results {}
                    for {set state 0} {$state < $states} {incr state} {
                        lappend results [figures $context [ital::run::result [hash $context [make_point $arc $state $slew $load $other]]]]
                    }
                    dict set read $slew $load $results
                }
                set results [dict get $read $slew $load]
                set pair {}
                foreach edge {rise fall} {
                    set candidates {}
                    for {set state 0} {$state < $states} {incr state} {
                        lappend candidates [list $state [dict get [lindex $results $state] cell_$edge]]
                    }
                    set best [slowest $candidates]
                    lappend pair $best
                    if {"cell_$edge" ne $delay} {
                        continue
                    }
                    lappend row [dict get [lindex $results $best] $table]

                    # Count near ties within 1%
                    if {$table ne $delay} {
                        continue
                    }
                    set top [dict get [lindex $results $best] $delay]
                    foreach candidate $candidates {
                        lassign $candidate state value
                        if {$state != $best && abs($top - $value) <= 0.01 * abs($top)} {
                            dict incr result shared
                            break
                        }
                    }
                }
                lappend picked_row $pair
            }
            lappend rows $row
            lappend picked $picked_row
        }
        dict set result $table $rows
        dict set result picked $table $picked
    }
    return $result
}

# Measure the input capacitance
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

# Prepare one cell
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
    set cell [dict create name $name context $context arcs $arcs arc_keys $keys \
        grid [dict get $interface grid] refinements 0 passes 0 status running reason "" tables {}]
    dict set cell grids [table_grids $cell]
    return $cell
}

# Characterise cells at one corner
proc ital::char::run {corner names args} {
    set options [dict merge {-jobs 2 -kit ""} $args]
    set jobs [dict get $options -jobs]
    set header [ital::header::load [ital::build header $corner.dict]]

    set cells {}
    set used {}
    foreach name $names {
        dict set cells $name [prepare $corner $name $header -kit [dict get $options -kit]]
        dict set used $name {}
    }

    # Keep the results when no deck, netlist, model or line of code changed
    set run_key [ital::sha256_text [list char $corner $names \
        [lmap name $names {dict get $cells $name context key}] \
        [dict values [ital::sha256_files [list [ital::build header $corner.dict]]]] [ital::code_digest]]]
    set outputs [concat {*}[lmap name $names {list [ital::build char $corner $name.dict] [ital::build char $corner $name.csv]}]]
    if {[ital::unchanged char.$corner $run_key $outputs]} {
        ital::say "char $corner: decks, netlists and models unchanged, kept [ital::build char $corner]"
        return [lmap name $names {
            set saved [load $corner $name]
            list $name [dict get $saved status] [dict get $saved reason]
        }]
    }
    ital::unstamp char.$corner

    # Keep only this run's decks, and every run record, which the report reads
    file delete -force [ital::build decks]

    for {set pass 1} {1} {incr pass} {
        set running [lmap name $names {
            expr {[dict get $cells $name status] eq "running" ? $name : [continue]}
        }]
        if {[llength $running] == 0} {
            break
        }

        # Simulate the grid
        set batch {}
        foreach name $running {
            dict set batch $name [grid_points [dict get $cells $name]]
        }
        dict for {name hashes} [simulate $cells $batch $pass.grid $jobs] {
            dict lappend used $name {*}$hashes
        }

        # Tabulate and check intervals
        set batch {}
        foreach name $running {
            set cell [dict get $cells $name]
            foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
                dict set cell tables $key [arc_tables $cell $arc $key]
            }
            dict set cell passes $pass
            dict set cell simulated [dict get $cell grid]
            dict set cells $name $cell
            dict set batch $name [ital::refine::check_points $cell]
        }
        dict for {name hashes} [simulate $cells $batch $pass.check $jobs] {
            dict lappend used $name {*}$hashes
        }

        # Judge and refine
        foreach name $running {
            set cell [dict get $cells $name]
            set misses [ital::refine::judge $cell]
            dict set cell misses $misses
            set cell [ital::refine::decide $cell $misses]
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
        dict set cell runs [ital::run::records [lsort -unique [dict get $used $name]]]
        save $corner $cell
    }
    ital::stamp char.$corner $run_key
    return [lmap name $names {list $name [dict get $cells $name status] [dict get $cells $name reason]}]
}

# Save a cell's results
proc ital::char::save {corner cell} {
    variable tables
    set name [dict get $cell name]
    set context [dict get $cell context]
    set summary [dict create cell $name corner $corner status [dict get $cell status] \
        reason [dict get $cell reason] passes [dict get $cell passes] \
        refinements [dict get $cell refinements] grid [dict get $cell grid] \
        misses [dict get $cell misses] runs [dict get $cell runs]]
    if {[dict exists $cell capacitance]} {
        dict set summary capacitance [dict get $cell capacitance]
    }
    set arcs {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        dict set arc key $key
        dict set arc grids [dict get $cell grids $key]
        dict set arc tables [dict get $cell tables $key]
        lappend arcs $arc
    }
    dict set summary arcs $arcs
    ital::write_file [ital::build char $corner $name.dict] "$summary\n"

    # List every point's result
    set numbers [dict get $context numbers]
    set time_unit [dict get $numbers time_unit_s]
    set swing [expr {[dict get $context vdd] * [dict get $numbers capacitance_unit_f]}]
    set lines [list "output,input,sense,state,slew,load,shift,[join $tables ,],rise_capacitance,fall_capacitance,window,tries,hash"]
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        set output [dict get $arc output]
        set other [other_load $cell $output]
        set pairs [arc_pairs $cell $key]
        for {set state 0} {$state < [llength [dict get $arc states]]} {incr state} {
            set label [join [lmap {pin level} [lindex [dict get $arc states] $state] {string cat $pin = $level}] " "]
            foreach pair $pairs {
                lassign $pair slew load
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
    ital::write_file [ital::build char $corner $name.csv] "[join $lines \n]\n"
}

# Read signoff/pending as {KEY REASON}
proc ital::char::pending_rows {path} {
    set rows {}
    set number 0
    foreach line [split [ital::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            ital::fail "$path line $number has no reason: $line"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Key an omitted cell's row
proc ital::char::pending_key {cell corner} {
    return ital:liberty:$cell/$corner/present
}

# Require rows for left-out cells
# OUTCOME is what run returns
proc ital::char::require_rows {corner outcome path} {
    set keys [lmap row [pending_rows $path] {lindex $row 0}]
    set missing {}
    foreach entry $outcome {
        lassign $entry name status reason
        if {$status eq "done" || [pending_key $name $corner] in $keys} {
            continue
        }
        lappend missing [format "%-50s left out of %s: %s" [pending_key $name $corner] $corner $reason]
    }
    if {[llength $missing] > 0} {
        ital::fail "[llength $missing] cell(s) left out of $corner without a row in $path; add these rows or make the cells pass:\n[join $missing \n]"
    }
}

proc ital::char::load {corner name} {
    set path [ital::build char $corner $name.dict]
    if {![file exists $path]} {
        ital::fail "no characterisation of $name at $corner; run ital char first"
    }
    return [string trim [ital::read_file $path]]
}
