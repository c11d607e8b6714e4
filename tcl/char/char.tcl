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

# Take the shift a cell's points run at, mV
proc ital::char::shift_of {cell} {
    return [expr {[dict exists $cell shift] ? [dict get $cell shift] : 0}]
}

# Key a point
proc ital::char::hash {context point} {
    return [lindex [ital::deck::point $context $point] 0]
}

# Build one point, SHIFT in mV, EDGES the output edges it runs
# A point of both edges carries no edges key, so that it keys as a grid point.
proc ital::char::make_point {arc state_index slew load other_load {shift 0} {edges {rise fall}}} {
    set point [dict create \
        input [dict get $arc input] output [dict get $arc output] sense [dict get $arc sense] \
        state [lindex [dict get $arc states] $state_index] \
        rest [lindex [dict get $arc initial] $state_index] \
        slew $slew load $load other_load $other_load shift $shift]
    if {$edges ne {rise fall}} {
        dict set point edges $edges
    }
    return $point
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
    set label [string range [ital::sha256_text [list [dict keys $points_by_cell] $pass]] 0 7]
    set makefile [ital::build decks jobs.$label.mk]
    ital::deck::jobs $decks $makefile
    set parallel [parallel $jobs]
    ital::say "pass $pass: $total points in [llength $decks] decks, make [expr {$parallel eq "" ? "under the job server of ital char" : $parallel}]"
    if {[catch {exec make -f $makefile {*}$parallel -k >@ stdout 2>@ stderr} message]} {
        ital::fail "pass $pass: a deck failed, so nothing of it was cached ([lindex [split $message \n] 0])"
    }
    return $hashes
}

# Choose make's parallel option
# Under the job server of a make that runs several cells at once, the decks
# take their slots from it and make gets no -j of its own.
proc ital::char::parallel {jobs} {
    if {[info exists ::env(MAKEFLAGS)] && [string match *--jobserver-auth=* $::env(MAKEFLAGS)]} {
        return {}
    }
    return [list -j $jobs]
}

# Convert results to library units
proc ital::char::figures {context values} {
    set numbers [dict get $context numbers]
    set time_unit [dict get $numbers time_unit_s]
    set derate [dict get $numbers slew_derate_from_library]
    set result {}
    foreach edge {rise fall} {
        if {![dict exists $values cell_$edge]} {
            continue
        }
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
    # Take the fresh neighbour, which every shift's run has at hand
    set neighbour [dict remove [dict replace $point slew $upper_slew load $upper_load shift 0] edges]
    set values [ital::run::result [hash [dict get $cell context] $neighbour]]
    set scale [expr {max(1.0, double($load) / $upper_load)}]
    set delay [expr {$scale * max([dict get $values cell_rise], [dict get $values cell_fall])}]
    set transition [expr {$scale * max([dict get $values rise_transition], [dict get $values fall_transition])}]
    dict set point estimate [list $delay $transition]
    return $point
}

# List an arc's grid points as {SLEW LOAD}, each once
# Each table of the arc has its own grid, and one transient gives both
# figures of an output edge, so the arc simulates the union of its tables' points.
proc ital::char::arc_pairs {cell key} {
    return [lsort -real -index 0 [lsort -real -index 1 [dict keys [grid_edges $cell $key]]]]
}

# Map each grid point of an arc to the output edges whose tables hold it
proc ital::char::grid_edges {cell key} {
    variable tables
    set edges {}
    foreach table $tables {
        set edge [ital::refine::edge $table]
        set grid [dict get $cell grids $key $table]
        foreach slew [dict get $grid index_1] {
            foreach load [dict get $grid index_2] {
                dict set edges [list $slew $load] $edge 1
            }
        }
    }
    return [dict map {pair found} $edges {
        lmap edge {rise fall} {expr {[dict exists $found $edge] ? $edge : [continue]}}
    }]
}

# List the fresh grid points
# A point that only one edge's tables hold runs that edge alone.
proc ital::char::grid_points {cell} {
    set points {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        set other [other_load $cell [dict get $arc output]]
        set edges [grid_edges $cell $key]
        set pairs [arc_pairs $cell $key]
        for {set state 0} {$state < [llength [dict get $arc states]]} {incr state} {
            foreach pair $pairs {
                lassign $pair slew load
                lappend points [estimate $cell [make_point $arc $state $slew $load $other [shift_of $cell] [dict get $edges $pair]]]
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
# point, the slowest state of the table's edge, which the centre checks
# simulate.
proc ital::char::arc_tables {cell arc key} {
    variable tables
    set context [dict get $cell context]
    set other [other_load $cell [dict get $arc output]]
    set states [llength [dict get $arc states]]
    set edges [grid_edges $cell $key]
    set result [dict create shared 0 picked {}]

    # Read each point once, as the tables of an edge share their points
    set read {}
    foreach table $tables {
        set grid [dict get $cell grids $key $table]
        set edge [ital::refine::edge $table]
        set delay cell_$edge
        set rows {}
        set picked {}
        foreach slew [dict get $grid index_1] {
            set row {}
            set picked_row {}
            foreach load [dict get $grid index_2] {
                set pair [list $slew $load]
                if {![dict exists $read $pair]} {
                    set results {}
                    for {set state 0} {$state < $states} {incr state} {
                        lappend results [figures $context [ital::run::result [hash $context \
                            [make_point $arc $state $slew $load $other [shift_of $cell] [dict get $edges $pair]]]]]
                    }
                    dict set read $pair $results
                }
                set results [dict get $read $pair]
                set candidates {}
                for {set state 0} {$state < $states} {incr state} {
                    lappend candidates [list $state [dict get [lindex $results $state] $delay]]
                }
                set best [slowest $candidates]
                lappend row [dict get [lindex $results $best] $table]
                lappend picked_row $best

                # Count near ties within 1%
                if {$table eq $delay} {
                    set top [dict get [lindex $results $best] $delay]
                    foreach candidate $candidates {
                        lassign $candidate state value
                        if {$state != $best && abs($top - $value) <= 0.01 * abs($top)} {
                            dict incr result shared
                            break
                        }
                    }
                }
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
                set values [ital::run::result [hash $context [make_point $arc $state $slew $load [other_load $cell $output] [shift_of $cell]]]]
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
# Returns {NAME STATUS REASON} for each cell.
proc ital::char::run {corner names args} {
    set options [dict merge {-jobs 2 -kit ""} $args]
    if {[llength $names] == 1} {
        return [list [run_cell $corner [lindex $names 0] $options]]
    }
    return [dispatch $corner $names $options fresh]
}

# Characterise each cell in a process of its own, all under one make
# Every cell's decks take their slots from that make's job server, so the
# processors that one cell leaves idle between its passes serve the others.
# The stage train also trains each cell as soon as its fresh run is done.
proc ital::char::dispatch {corner names options stage} {
    set jobs [dict get $options -jobs]
    set kit [dict get $options -kit]
    set makefile [ital::build char $corner $stage.mk]
    set stages [expr {$stage eq "train" ? {fresh train} : {fresh}}]
    set targets [lmap name $names {string cat [lindex $stages end] . $name}]
    set text "# ITAL cell jobs, written by ital $stage\n\nall: [join $targets { }]\n\n"
    foreach name $names {
        foreach step $stages {
            set command [list [file join $ital::root bin ital] cell -corner $corner -cell $name -stage $step -jobs $jobs]
            if {$kit ne ""} {
                lappend command -kit $kit
            }
            set after [expr {$step eq "train" ? " fresh.$name" : ""}]
            append text "$step.$name:$after\n\t+@[join $command { }]\n\n"
        }
    }
    ital::write_file $makefile $text

    # Relay the cells' messages as this process's own
    set channel [open |[list make -f $makefile -j $jobs -k 2>@1] r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^ital: (.*)$} $line -> message]} {
            ital::say $message
        } else {
            puts $line
        }
    }
    if {[catch {close $channel} message]} {
        ital::fail "the characterisation of a cell at $corner failed, see its messages above ([lindex [split $message \n] 0])"
    }
    return [lmap name $names {
        set saved [expr {$stage eq "train" ? [ital::train::load $corner $name] : [load $corner $name]}]
        list $name [dict get $saved status] [dict get $saved reason]
    }]
}

# Characterise one cell
proc ital::char::run_cell {corner name options} {
    set jobs [dict get $options -jobs]
    set header [ital::header::load [ital::build header $corner.dict]]
    set cell [prepare $corner $name $header -kit [dict get $options -kit]]
    set cells [dict create $name $cell]

    # Keep the results when no deck, netlist, model or line of code changed
    set run_key [ital::sha256_text [list char $corner $name [dict get $cell context key] \
        [dict values [ital::sha256_files [list [ital::build header $corner.dict]]]] [ital::code_digest]]]
    set stamp char.$corner.$name
    set outputs [list [ital::build char $corner $name.dict] [ital::build char $corner $name.csv]]
    if {[ital::unchanged $stamp $run_key $outputs]} {
        ital::say "char $corner $name: decks, netlists and models unchanged, kept [ital::build char $corner]"
        set saved [load $corner $name]
        return [list $name [dict get $saved status] [dict get $saved reason]]
    }
    ital::unstamp $stamp

    # Keep only this run's decks of the cell, and every run record, which the report reads
    foreach path [glob -nocomplain -directory [ital::build decks] $name.$corner.*] {
        file delete $path
    }

    set used {grid {} check {}}
    for {set pass 1} {[dict get $cells $name status] eq "running"} {incr pass} {
        # Simulate the grid
        dict for {- hashes} [simulate $cells [dict create $name [grid_points [dict get $cells $name]]] $pass.grid $jobs] {
            dict lappend used grid {*}$hashes
        }

        # Tabulate and check the centres
        set cell [dict get $cells $name]
        foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
            dict set cell tables $key [arc_tables $cell $arc $key]
        }
        dict set cell passes $pass
        dict set cell simulated [dict get $cell grid]
        dict set cells $name $cell
        dict for {- hashes} [simulate $cells [dict create $name [ital::refine::check_points $cell]] $pass.check $jobs] {
            dict lappend used check {*}$hashes
        }

        # Judge and refine
        set misses [ital::refine::judge $cell]
        dict set cell misses $misses
        set cell [ital::refine::decide $cell $misses]
        ital::say "$name pass $pass: [llength $misses] interval misses, [dict get $cell status]"
        dict set cells $name $cell
    }

    # Record the cell
    set cell [dict get $cells $name]
    if {[dict get $cell status] eq "done"} {
        dict set cell capacitance [capacitance $cell]
    }
    set hashes [lsort -unique [concat [dict get $used grid] [dict get $used check]]]
    dict set cell runs [ital::run::records $hashes]
    dict set cell runs_by_kind [ital::run::records_by_kind $hashes]
    save $corner $cell
    ital::stamp $stamp $run_key
    return [list $name [dict get $cell status] [dict get $cell reason]]
}

# Save a cell's results
proc ital::char::save {corner cell} {
    variable tables
    set name [dict get $cell name]
    set context [dict get $cell context]
    set summary [dict create cell $name corner $corner status [dict get $cell status] \
        reason [dict get $cell reason] passes [dict get $cell passes] \
        refinements [dict get $cell refinements] grid [dict get $cell grid] \
        misses [dict get $cell misses] runs [dict get $cell runs] runs_by_kind [dict get $cell runs_by_kind]]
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
        set edges [grid_edges $cell $key]
        set pairs [arc_pairs $cell $key]
        for {set state 0} {$state < [llength [dict get $arc states]]} {incr state} {
            set label [join [lmap {pin level} [lindex [dict get $arc states] $state] {string cat $pin = $level}] " "]
            foreach pair $pairs {
                lassign $pair slew load
                set hash [hash $context [make_point $arc $state $slew $load $other 0 [dict get $edges $pair]]]
                set values [ital::run::result $hash]
                set row [list $output [dict get $arc input] [dict get $arc sense] $label $slew $load 0]
                set converted [figures $context $values]
                foreach table $tables {
                    lappend row [expr {[dict exists $converted $table] ? [ital::number [dict get $converted $table]] : ""}]
                }
                foreach edge {rise fall} sign {-1 1} {
                    lappend row [expr {[dict exists $values charge_$edge] ? [ital::number [expr {$sign * [dict get $values charge_$edge] / $swing}]] : ""}]
                }
                lappend row [ital::number [expr {[dict get $values window] / $time_unit}]] [dict get $values tries] $hash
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

# Key an omitted cell's row under the sign-off configuration that judges it
proc ital::char::pending_key {cell corner {configuration ital}} {
    return $configuration:liberty:$cell/$corner/present
}

# Test whether KEYS list a cell as left out of a corner, under any configuration
proc ital::char::listed_out {keys cell corner} {
    set tail :liberty:$cell/$corner/present
    foreach key $keys {
        if {[string range $key end-[expr {[string length $tail] - 1}] end] eq $tail
            && [regexp {^[^:\s]+$} [string range $key 0 end-[string length $tail]]]} {
            return 1
        }
    }
    return 0
}

# Require rows for left-out cells
# OUTCOME is what run returns
proc ital::char::require_rows {corner outcome path} {
    set keys [lmap row [pending_rows $path] {lindex $row 0}]
    set missing {}
    foreach entry $outcome {
        lassign $entry name status reason
        if {$status eq "done" || [listed_out $keys $name $corner]} {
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
