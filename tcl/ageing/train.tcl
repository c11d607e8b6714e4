# ITAL training runs at the PMOS threshold shifts

namespace eval ital::train {
    # A state is fitted where its delay comes within this share of the
    # slowest state's somewhere from no shift to the horizon, mV, which is
    # the largest shift the libraries are written at
    variable within 0.01
    variable horizon 150

    # A span of shifts splits at its middle where its line misses the middle
    # training value by more than half the bound, 2.5% or 1 ps, as a grid
    # interval does, at most this many times over
    variable split_percent 2.5
    variable split_seconds 1e-12
    variable splits 2
}

# Give the end of the span that the training adds beyond the top shift,
# halfway to the horizon, mV
proc ital::train::reach {} {
    variable horizon
    return [ital::number [expr {([top] + $horizon) / 2.0}]]
}

# List the training shifts, mV, the largest last
proc ital::train::shifts {} {
    return [lsort -real [ital::setting training_shifts]]
}

proc ital::train::top {} {
    return [lindex [shifts] end]
}

# List every shift the training may run, mV: the training shifts, the
# middles of every span that the splits may make, and the span beyond the top
proc ital::train::requested {} {
    variable splits
    set top [top]
    set count [expr {1 << ($splits + 1)}]
    set result [shifts]
    for {set step 1} {$step < $count} {incr step} {
        lappend result [ital::number [expr {$top * $step / double($count)}]]
    }
    lappend result [ital::number [expr {($top + [reach]) / 2.0}]] [reach]
    return [lsort -real -unique $result]
}

# Give the first span of every fitted state and edge, no shift to the top
# Its middle must be a training shift, as the split judges the line there.
proc ital::train::first_spans {plan} {
    set top [top]
    set middle [ital::number [expr {$top / 2.0}]]
    if {[lsearch -real [shifts] $middle] < 0} {
        ital::fail "the training shifts {[shifts]} lack $middle mV, the middle of 0 to $top mV"
    }
    set spans {}
    dict for {key places} $plan {
        dict for {place states} $places {
            dict for {state edges} $states {
                foreach edge $edges {
                    dict set spans $key $place $state $edge [list [list 0 $top]]
                }
            }
        }
    }
    return $spans
}

# Judge a span: the line through three equally spaced values misses the
# middle one by a third of their second difference
proc ital::train::bent {low middle high seconds} {
    variable split_percent
    set miss [expr {abs($low - 2.0 * $middle + $high) / 3.0}]
    return [expr {$miss > $split_percent / 100.0 * abs($middle) && $miss > $seconds}]
}

# Judge a last span carried to the horizon: the line through three equally
# spaced values departs there from the quadratic through them
proc ital::train::bent_beyond {shifts values horizon seconds} {
    variable split_percent
    lassign [ital::fit::line $shifts $values] intercept slope
    lassign [ital::fit::quadratic $shifts $values] c0 c1 c2
    set curve [expr {$c0 + $c1 * $horizon + $c2 * $horizon * $horizon}]
    set gap [expr {abs($intercept + $slope * $horizon - $curve)}]
    return [expr {$gap > $split_percent / 100.0 * abs($curve) && $gap > $seconds}]
}

# Add a span beyond the top where a last span bends away before the horizon
# Its line, over the top shift, the middle and the reach, then gives the
# figures beyond the top. Returns the new spans and the points to run.
proc ital::train::extend_spans {cell plan spans} {
    variable horizon
    set seconds [split_seconds $cell]
    set top [top]
    set reach [reach]
    set middle [ital::number [expr {($top + $reach) / 2.0}]]
    set points {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        if {![dict exists $spans $key]} {
            continue
        }
        set grid_edges [ital::char::grid_edges $cell $key]
        dict for {place states} [dict get $spans $key] {
            dict for {state edges} $states {
                dict for {edge list} $edges {
                    lassign [span_figures $cell $arc $key $plan $grid_edges $place $state $edge [lindex $list end]] \
                        shifts delays slews
                    if {![bent_beyond $shifts $delays $horizon $seconds] && ![bent_beyond $shifts $slews $horizon $seconds]} {
                        continue
                    }
                    dict set spans $key $place $state $edge [linsert $list end [list $top $reach]]
                    foreach shift [list $middle $reach] {
                        lappend points [ital::char::estimate $cell \
                            [state_point $cell $arc $key $plan $grid_edges $place $state $edge $shift]]
                    }
                }
            }
        }
    }
    return [list $spans $points]
}

# Build the point of one fitted state at SHIFT for EDGE
# The runs at no shift and at the top carry the grid point's edges, from
# GRID_EDGES of the arc, those at the training shifts between carry the
# plan's, and a split shift runs its edge alone.
proc ital::train::state_point {cell arc key plan grid_edges place state edge shift} {
    lassign $place slew load
    set other [ital::char::other_load $cell [dict get $arc output]]
    if {$shift == 0 || $shift == [top]} {
        set edges [dict get $grid_edges $place]
    } elseif {[lsearch -real [shifts] $shift] >= 0} {
        set edges [dict get $plan $key $place $state]
    } else {
        set edges [list $edge]
    }
    return [ital::char::make_point $arc $state $slew $load $other $shift $edges]
}

# Take one fitted state's delays and slews of EDGE over a span
# Returns the span's start, middle and end, and the delays and the slews there.
proc ital::train::span_figures {cell arc key plan grid_edges place state edge span} {
    lassign $span from to
    set shifts [list $from [ital::number [expr {($from + $to) / 2.0}]] $to]
    set delays {}
    set slews {}
    foreach shift $shifts {
        set values [figures $cell [state_point $cell $arc $key $plan $grid_edges $place $state $edge $shift]]
        lappend delays [dict get $values cell_$edge]
        lappend slews [dict get $values ${edge}_transition]
    }
    return [list $shifts $delays $slews]
}

# Give the absolute part of the split's bound in the library's time unit
proc ital::train::split_seconds {cell} {
    variable split_seconds
    return [expr {$split_seconds / [dict get $cell context numbers time_unit_s]}]
}

# Split the spans whose line bends
# SPANS is KEY {SLEW LOAD} STATE EDGE to {FROM TO} pairs whose middles have
# run. A span whose delay or slew bends past half the bound splits at its
# middle. Returns the new spans and the points of the halves' middles.
proc ital::train::split_spans {cell plan spans} {
    set seconds [split_seconds $cell]
    set result {}
    set points {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        if {![dict exists $spans $key]} {
            continue
        }
        set grid_edges [ital::char::grid_edges $cell $key]
        dict for {place states} [dict get $spans $key] {
            dict for {state edges} $states {
                dict for {edge list} $edges {
                    set kept {}
                    foreach span $list {
                        lassign [span_figures $cell $arc $key $plan $grid_edges $place $state $edge $span] - delays slews
                        if {![bent {*}$delays $seconds] && ![bent {*}$slews $seconds]} {
                            lappend kept $span
                            continue
                        }
                        lassign $span from to
                        set middle [ital::number [expr {($from + $to) / 2.0}]]
                        lappend kept [list $from $middle] [list $middle $to]
                        foreach {low high} [list $from $middle $middle $to] {
                            set shift [ital::number [expr {($low + $high) / 2.0}]]
                            lappend points [ital::char::estimate $cell \
                                [state_point $cell $arc $key $plan $grid_edges $place $state $edge $shift]]
                        }
                    }
                    dict set result $key $place $state $edge $kept
                }
            }
        }
    }
    return [list $result $points]
}

# Pick the states to fit at one point
# LINES holds each state's {INTERCEPT SLOPE} against the shift. A state is
# fitted when its line comes within the share WITHIN of the slowest line
# somewhere from 0 to HORIZON. Its gap to the slowest is piecewise linear,
# with corners where two lines cross or where the slowest crosses zero, so it
# is judged at the ends and at every such crossing inside.
proc ital::train::states_within {lines within horizon} {
    if {[llength $lines] == 0} {
        ital::fail "no state to pick from"
    }
    set at [list 0.0 [expr {double($horizon)}]]
    foreach first $lines {
        lassign $first intercept slope
        foreach value [list $intercept $slope] {
            if {![ital::finite $value]} {
                ital::fail "a state's line has no finite number to compare: {$first}"
            }
        }
        if {$slope != 0} {
            lappend at [expr {-double($intercept) / $slope}]
        }
        foreach second $lines {
            lassign $second other_intercept other_slope
            if {$slope != $other_slope} {
                lappend at [expr {double($other_intercept - $intercept) / ($slope - $other_slope)}]
            }
        }
    }
    set kept {}
    foreach shift $at {
        if {$shift < 0 || $shift > $horizon} {
            continue
        }
        set values [lmap line $lines {expr {[lindex $line 0] + [lindex $line 1] * $shift}}]
        set slowest [tcl::mathfunc::max {*}$values]
        set index 0
        foreach value $values {
            if {$slowest - $value <= $within * abs($slowest)} {
                lappend kept $index
            }
            incr index
        }
    }
    return [lsort -integer -unique $kept]
}

# Read a point's figures in the library's units
proc ital::train::figures {cell point} {
    set context [dict get $cell context]
    return [ital::char::figures $context [ital::run::result [ital::char::hash $context $point]]]
}

# Choose the states to fit at every grid point of every edge
# Returns KEY {SLEW LOAD} EDGE STATES, from the delays with no shift and at
# the top shift.
proc ital::train::fitted {cell} {
    variable within
    variable horizon
    set top [top]
    set fitted {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        set other [ital::char::other_load $cell [dict get $arc output]]
        set states [llength [dict get $arc states]]
        dict for {place edges} [ital::char::grid_edges $cell $key] {
            lassign $place slew load
            set fresh {}
            set aged {}
            for {set state 0} {$state < $states} {incr state} {
                lappend fresh [figures $cell [ital::char::make_point $arc $state $slew $load $other 0 $edges]]
                lappend aged [figures $cell [ital::char::make_point $arc $state $slew $load $other $top $edges]]
            }
            foreach edge $edges {
                set lines [lmap before $fresh after $aged {
                    set delay [dict get $before cell_$edge]
                    list $delay [expr {([dict get $after cell_$edge] - $delay) / $top}]
                }]
                dict set fitted $key $place $edge [states_within $lines $within $horizon]
            }
        }
    }
    return $fitted
}

# Plan the runs of the fitted states at the shifts between
# A state fitted for both edges at a place runs both in one point. Returns
# KEY {SLEW LOAD} STATE EDGES.
proc ital::train::plan {fitted} {
    set plan {}
    dict for {key places} $fitted {
        dict for {place edges} $places {
            set states {}
            dict for {edge list} $edges {
                foreach state $list {
                    dict lappend states $state $edge
                }
            }
            dict for {state list} $states {
                dict set plan $key $place $state [lmap name {rise fall} {expr {$name in $list ? $name : [continue]}}]
            }
        }
    }
    return $plan
}

# List the points of the fitted states at SHIFT
proc ital::train::fit_points {cell plan shift} {
    set points {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        set other [ital::char::other_load $cell [dict get $arc output]]
        dict for {place states} [dict get $plan $key] {
            lassign $place slew load
            dict for {state edges} $states {
                lappend points [ital::char::estimate $cell [ital::char::make_point $arc $state $slew $load $other $shift $edges]]
            }
        }
    }
    return $points
}

# List the points of every state at each input's first grid point, which give
# its capacitance, at SHIFT
proc ital::train::capacitance_points {cell shift} {
    set points {}
    foreach arc [dict get $cell arcs] {
        set output [dict get $arc output]
        set grid [dict get $cell grid $output]
        set slew [lindex [dict get $grid index_1] 0]
        set load [lindex [dict get $grid index_2] 0]
        for {set state 0} {$state < [llength [dict get $arc states]]} {incr state} {
            lappend points [ital::char::make_point $arc $state $slew $load [ital::char::other_load $cell $output] $shift]
        }
    }
    return $points
}

# Gather what the fit needs: each fitted state's figures at every shift
# Returns KEY TABLE {{SLEW LOAD STATE VALUES ?SPANS?} ...}, VALUES in the
# order of the shifts with no shift first. A state whose span split carries
# SPANS, each {SHIFTS VALUES} of its three shifts, in order of shift.
proc ital::train::tables {cell fitted plan spans} {
    set shifts [shifts]
    set result {}
    foreach arc [dict get $cell arcs] key [dict get $cell arc_keys] {
        set edges [ital::char::grid_edges $cell $key]
        foreach table $ital::char::tables {
            set edge [ital::refine::edge $table]
            set grid [dict get $cell grids $key $table]
            set rows {}
            foreach slew [dict get $grid index_1] {
                foreach load [dict get $grid index_2] {
                    set place [list $slew $load]
                    foreach state [dict get $fitted $key $place $edge] {
                        set values [lmap shift [concat 0 $shifts] {
                            dict get [figures $cell [state_point $cell $arc $key $plan $edges $place $state $edge $shift]] $table
                        }]
                        set row [list $slew $load $state $values]
                        set list [dict get $spans $key $place $state $edge]
                        if {[llength $list] > 1} {
                            set figure [expr {[string match cell_* $table] ? 1 : 2}]
                            lappend row [lmap span $list {
                                set trio [span_figures $cell $arc $key $plan $edges $place $state $edge $span]
                                list [lindex $trio 0] [lindex $trio $figure]
                            }]
                        }
                        lappend rows $row
                    }
                }
            }
            dict set result $key $table $rows
        }
    }
    return $result
}

# Key a cell's training run
proc ital::train::run_key {corner cell} {
    set files [list [ital::build header $corner.dict] [ital::build char $corner [dict get $cell name].dict] \
        [ital::shift::table_path $corner]]
    foreach path $files {
        if {![file exists $path]} {
            ital::fail "$path is missing; run ital char and ital shift first"
        }
    }
    return [ital::sha256_text [list train $corner [dict get $cell name] [dict get $cell context key] \
        [shifts] [dict values [ital::sha256_files $files]] [ital::code_digest]]]
}

# Train one cell: simulate, choose the fitted states, check the top shift's centres
proc ital::train::run_cell {corner name options} {
    variable splits
    set jobs [dict get $options -jobs]
    set header [ital::header::load [ital::build header $corner.dict]]
    set fresh [ital::char::load $corner $name]
    set cell [ital::char::prepare $corner $name $header -kit [dict get $options -kit]]
    set key [run_key $corner $cell]
    set stamp train.$corner.$name
    set outputs [list [path $corner $name]]
    if {[ital::unchanged $stamp $key $outputs]} {
        ital::say "train $corner $name: decks, netlists, models and shifts unchanged, kept [file dirname [path $corner $name]]"
        set saved [load $corner $name]
        return [list $name [dict get $saved status] [dict get $saved reason]]
    }
    ital::unstamp $stamp

    # Leave out a cell that the fresh run left out
    if {[dict get $fresh status] ne "done"} {
        set reason "the fresh characterisation left it out: [dict get $fresh reason]"
        save $corner [dict create cell $name corner $corner status failed reason $reason]
        ital::stamp $stamp $key
        return [list $name failed $reason]
    }

    # Start from the fresh grids
    dict set cell grids [ital::char::saved_grids $fresh]
    dict set cell simulated [dict get $cell grid]
    set cells [dict create $name $cell]
    set top [top]
    set between [lrange [shifts] 0 end-1]
    set used {}
    for {set pass 1} {[dict get $cell status] eq "running"} {incr pass} {
        # Simulate every state with no shift and at the top shift
        set points [ital::char::grid_points $cell]
        lappend points {*}[ital::char::grid_points [dict replace $cell shift $top]]
        dict for {- hashes} [ital::char::simulate $cells [dict create $name $points] $pass.train $jobs] {
            lappend used {*}$hashes
        }

        # Choose the states to fit and simulate them at the shifts between
        set fitted [fitted $cell]
        set plan [plan $fitted]
        set points {}
        foreach shift $between {
            lappend points {*}[fit_points $cell $plan $shift] {*}[capacitance_points $cell $shift]
        }
        dict for {- hashes} [ital::char::simulate $cells [dict create $name $points] $pass.fit $jobs] {
            lappend used {*}$hashes
        }

        # Split the spans whose line bends and run their halves' middles
        set spans [first_spans $plan]
        for {set round 1} {$round <= $splits} {incr round} {
            lassign [split_spans $cell $plan $spans] spans points
            if {[llength $points] == 0} {
                break
            }
            ital::say "$name training pass $pass: [llength $points] points at the middles of split spans, round $round"
            dict for {- hashes} [ital::char::simulate $cells [dict create $name $points] $pass.split $jobs] {
                lappend used {*}$hashes
            }
        }

        # Train beyond the top where a line bends away before the horizon
        lassign [extend_spans $cell $plan $spans] spans points
        if {[llength $points] > 0} {
            ital::say "$name training pass $pass: [llength $points] points beyond $top mV"
            dict for {- hashes} [ital::char::simulate $cells [dict create $name $points] $pass.split $jobs] {
                lappend used {*}$hashes
            }
        }

        # Tabulate the top shift and check its centres
        set aged [dict replace $cell shift $top]
        foreach arc [dict get $aged arcs] arc_key [dict get $aged arc_keys] {
            dict set aged tables $arc_key [ital::char::arc_tables $aged $arc $arc_key]
        }
        dict set cells $name $aged
        dict for {- hashes} [ital::char::simulate $cells [dict create $name [ital::refine::check_points $aged]] $pass.top $jobs] {
            lappend used {*}$hashes
        }
        set misses [ital::refine::judge $aged]
        set cell [ital::refine::decide [dict replace $cell passes $pass] $misses]
        dict set cell misses $misses
        dict set cells $name $cell
        ital::say "$name training pass $pass: [llength $misses] interval misses at $top mV, [dict get $cell status]"
    }

    # Record the cell
    set summary [dict create cell $name corner $corner status [dict get $cell status] reason [dict get $cell reason] \
        shifts [concat 0 [shifts]] passes [dict get $cell passes] refinements [dict get $cell refinements] \
        misses [dict get $cell misses]]
    if {[dict get $cell status] eq "done"} {
        set capacitance {}
        foreach shift [concat 0 [shifts]] {
            dict set capacitance $shift [ital::char::capacitance [dict replace $cell shift $shift]]
        }
        set arcs {}
        set tables [tables $cell $fitted $plan $spans]
        foreach arc [dict get $cell arcs] arc_key [dict get $cell arc_keys] {
            dict set arc key $arc_key
            dict set arc grids [dict get $cell grids $arc_key]
            dict set arc training [dict get $tables $arc_key]
            lappend arcs $arc
        }
        dict set summary capacitance $capacitance
        dict set summary arcs $arcs
    }
    set hashes [lsort -unique $used]
    dict set summary runs_by_kind [ital::run::records_by_kind $hashes {train fit split top}]
    save $corner $summary
    ital::stamp $stamp $key
    return [list $name [dict get $cell status] [dict get $cell reason]]
}

proc ital::train::path {corner name} {
    return [ital::build train $corner $name.dict]
}

proc ital::train::save {corner summary} {
    ital::write_file [path $corner [dict get $summary cell]] "$summary\n"
}

proc ital::train::load {corner name} {
    set path [path $corner $name]
    if {![file exists $path]} {
        ital::fail "no training run of $name at $corner; run ital train first"
    }
    return [string trim [ital::read_file $path]]
}
