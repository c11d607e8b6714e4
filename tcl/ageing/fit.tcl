# ITAL least-squares lines of delay, slew and capacitance against the PMOS threshold shift

namespace eval ital::fit {
    # The thesis's figure for the goodness of the line, compared and not gated
    variable thesis_r2 0.99

    # Shifts at which the report sets the line beside a quadratic, mV
    variable bend_shifts {60 150}
}

# Fit one series with tcllib's linear model
# Returns {INTERCEPT SLOPE R2}. A series that does not move at all has the
# flat line through it and an empty R², as its spread is zero and R² is then
# not defined.
proc ital::fit::line {shifts values} {
    package require math::statistics
    if {[llength $shifts] != [llength $values]} {
        ital::fail "[llength $values] values for [llength $shifts] shifts"
    }
    if {[llength $shifts] < 3} {
        ital::fail "a line needs at least three training shifts, not [llength $shifts]"
    }
    foreach value [concat $shifts $values] {
        if {![ital::finite $value]} {
            ital::fail "a training value is not a finite number: '$value'"
        }
    }
    if {[llength [lsort -unique -real $values]] == 1} {
        return [list [expr {double([lindex $values 0])}] 0.0 ""]
    }
    # The fourth figure of the linear model is already R²
    lassign [math::statistics::linear-model $shifts $values] intercept slope - r2
    return [list $intercept $slope $r2]
}

# Fit a quadratic through the series by least squares
# Returns {C0 C1 C2} of c0 + c1 s + c2 s^2, from the normal equations.
proc ital::fit::quadratic {shifts values} {
    if {[llength $shifts] < 3 || [llength $shifts] != [llength $values]} {
        ital::fail "a quadratic needs at least three points, one value each"
    }
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach x $shifts y $values {
        for {set power 0} {$power < 5} {incr power} {
            lset sums $power [expr {[lindex $sums $power] + pow($x, $power)}]
        }
        for {set power 0} {$power < 3} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $y * pow($x, $power)}]
        }
    }

    # Solve the 3x3 system by elimination with partial pivoting
    set rows {}
    for {set i 0} {$i < 3} {incr i} {
        lappend rows [list [lindex $sums $i] [lindex $sums $i+1] [lindex $sums $i+2] [lindex $moments $i]]
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0} {
            ital::fail "the shifts {$shifts} do not fix a quadratic"
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            for {set entry $column} {$entry < 4} {incr entry} {
                lset rows $row $entry [expr {[lindex $rows $row $entry] - $factor * [lindex $rows $column $entry]}]
            }
        }
    }
    set result {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row 3]
        for {set entry [expr {$row + 1}]} {$entry < 3} {incr entry} {
            set sum [expr {$sum - [lindex $rows $row $entry] * [lindex $result $entry]}]
        }
        lset result $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $result
}

# Give the line's departure from the quadratic at SHIFT, as a share of the quadratic's value
proc ital::fit::bend {shifts values shift} {
    lassign [line $shifts $values] intercept slope
    lassign [quadratic $shifts $values] c0 c1 c2
    set curve [expr {$c0 + $c1 * $shift + $c2 * $shift * $shift}]
    set straight [expr {$intercept + $slope * $shift}]
    if {$curve == 0} {
        return 0.0
    }
    return [expr {($straight - $curve) / abs($curve)}]
}

# Fit every line of one cell
# Returns the cell's fit: for every arc and table the line of each fitted
# state at each grid point, and the line of each input's capacitance.
proc ital::fit::cell {corner name} {
    set trained [ital::train::load $corner $name]
    set summary [dict create cell $name corner $corner status [dict get $trained status] reason [dict get $trained reason]]
    if {[dict get $trained status] ne "done"} {
        return $summary
    }
    set shifts [dict get $trained shifts]
    set arcs {}
    foreach arc [dict get $trained arcs] {
        set key [dict get $arc key]
        set fits {}
        dict for {table rows} [dict get $arc training] {
            set grid [dict get $arc grids $table]
            set places {}
            set lines {}
            foreach row $rows {
                lassign $row slew load state values spans
                set where "$name $key $table at slew $slew, load $load, state $state"
                if {[llength $values] != [llength $shifts]} {
                    ital::fail "$where has [llength $values] training results for the [llength $shifts] shifts {$shifts}"
                }

                # Fit one line over every shift, or one a span where the span split
                if {[llength $spans] == 0} {
                    if {[catch {line $shifts $values} fitted]} {
                        ital::fail "$where: $fitted"
                    }
                    lappend lines [list $slew $load $state {*}$fitted]
                } else {
                    set reach 0
                    foreach span $spans {
                        lassign $span span_shifts span_values
                        if {[lindex $span_shifts 0] != $reach} {
                            ital::fail "$where has a span from [lindex $span_shifts 0] mV after one that ends at $reach mV"
                        }
                        if {[catch {line $span_shifts $span_values} fitted]} {
                            ital::fail "$where, span from [lindex $span_shifts 0] mV: $fitted"
                        }
                        set reach [lindex $span_shifts end]
                        lappend lines [list $slew $load $state {*}$fitted [list [lindex $span_shifts 0] $reach]]
                    }
                    if {$reach < [lindex $shifts end]} {
                        ital::fail "$where has spans that end at $reach mV, short of [lindex $shifts end] mV"
                    }
                }
                dict set places [list $slew $load] 1
            }

            # Require a line at every grid point
            foreach slew [dict get $grid index_1] {
                foreach load [dict get $grid index_2] {
                    if {![dict exists $places [list $slew $load]]} {
                        ital::fail "$name $key $table has no fitted state at slew $slew, load $load"
                    }
                }
            }
            dict set fits $table $lines
        }
        dict set arc fits $fits
        dict unset arc training
        lappend arcs $arc
    }
    dict set summary shifts $shifts
    dict set summary arcs $arcs

    # Fit each input's capacitance
    set capacitance {}
    set pins [dict keys [dict get $trained capacitance 0]]
    foreach pin $pins {
        foreach edge {rise fall} {
            set values [lmap shift $shifts {dict get $trained capacitance $shift $pin $edge}]
            dict set capacitance $pin $edge [line $shifts $values]
        }
    }
    dict set summary capacitance $capacitance
    return $summary
}

proc ital::fit::path {corner name} {
    return [ital::build fit $corner $name.dict]
}

proc ital::fit::load {corner name} {
    set path [path $corner $name]
    if {![file exists $path]} {
        ital::fail "no fit of $name at $corner; run ital fit first"
    }
    return [string trim [ital::read_file $path]]
}

# Fit every cell and write each fit's dict and CSV
proc ital::fit::run {corner names} {
    set fits {}
    foreach name $names {
        set summary [cell $corner $name]
        ital::write_file [path $corner $name] "$summary\n"
        if {[dict get $summary status] eq "done"} {
            ital::write_file [ital::build fit $corner $name.csv] [csv $summary]
        }
        ital::say "fit $name at $corner: [dict get $summary status]"
        dict set fits $name $summary
    }
    return $fits
}

# List a cell's lines, one a row
proc ital::fit::csv {summary} {
    set lines [list "output,input,sense,table,state,slew,load,from,to,intercept,slope,r2"]
    set shifts [dict get $summary shifts]
    foreach arc [dict get $summary arcs] {
        dict for {table rows} [dict get $arc fits] {
            foreach row $rows {
                lassign $row slew load state intercept slope r2 span
                if {$span eq ""} {
                    set span [list [lindex $shifts 0] [lindex $shifts end]]
                }
                set label [join [lmap {pin level} [lindex [dict get $arc states] $state] {string cat $pin = $level}] " "]
                lappend lines [join [list [dict get $arc output] [dict get $arc input] [dict get $arc sense] $table \
                    $label $slew $load {*}$span [ital::number $intercept] [ital::number $slope] \
                    [expr {$r2 eq "" ? "" : [ital::number $r2]}]] ,]
            }
        }
    }
    return "[join $lines \n]\n"
}

# Summarise one arc's lines for the report
# Returns the count of lines and of flat ones, and for each output edge the
# least R² with its place and the median R², and the largest departure of
# a line from a quadratic at each shift of bend_shifts, in the table's units
# and as a share of the quadratic's value.
proc ital::fit::arc_summary {arc trained_arc shifts} {
    variable bend_shifts
    set result [dict create count 0 flat 0]
    foreach edge {rise fall} {
        set r2s {}
        set least ""
        foreach table [list cell_$edge ${edge}_transition] {
            foreach row [dict get $arc fits $table] {
                lassign $row slew load state intercept slope r2
                dict incr result count
                if {$r2 eq ""} {
                    dict incr result flat
                    continue
                }
                lappend r2s $r2
                if {$least eq "" || $r2 < [lindex $least 0]} {
                    set least [list $r2 "$table at slew $slew, load $load, state $state"]
                }
            }
        }
        dict set result $edge [dict create least $least median [median $r2s]]
    }
    set bends {}
    foreach shift $bend_shifts {
        set worst [list 0.0 0.0 ""]
        dict for {table rows} [dict get $trained_arc training] {
            foreach row $rows {
                lassign [series $row $shifts $shift] span_shifts values
                lassign $row slew load state
                lassign [line $span_shifts $values] intercept slope
                lassign [quadratic $span_shifts $values] c0 c1 c2
                set curve [expr {$c0 + $c1 * $shift + $c2 * $shift * $shift}]
                set gap [expr {$intercept + $slope * $shift - $curve}]
                if {abs($gap) > abs([lindex $worst 0])} {
                    set share [expr {$curve == 0 ? 0.0 : $gap / abs($curve)}]
                    set worst [list $gap $share "$table at slew $slew, load $load"]
                }
            }
        }
        dict set bends $shift $worst
    }
    dict set result bends $bends
    return $result
}

# Take the training values of a row that a library at SHIFT is written from
# Returns {SHIFTS VALUES}: every training shift of a row that did not split,
# else the span that reaches SHIFT first, or the last.
proc ital::fit::series {row shifts shift} {
    lassign $row - - - values spans
    if {[llength $spans] == 0} {
        return [list $shifts $values]
    }
    foreach span $spans {
        if {$shift <= [lindex $span 0 end]} {
            return $span
        }
    }
    return [lindex $spans end]
}

proc ital::fit::median {values} {
    if {[llength $values] == 0} {
        return ""
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Show an R² in four decimals, or none
proc ital::fit::shown {value} {
    if {$value eq ""} {
        return none
    }
    return [format %.4f $value]
}

# Write the fit report
# The bends are given in ps, as the library's time unit is the ns.
proc ital::fit::report {corner names path command} {
    variable thesis_r2
    variable bend_shifts
    set commit [string trim [exec git -C $ital::root rev-parse --short HEAD]]
    set time_unit [dict get [ital::header::load [ital::build header $corner.dict]] numbers time_unit_s]
    set rows {}
    set lines {rise 0 fall 0}
    set below {rise 0 fall 0}
    set spanned 0
    foreach name $names {
        set summary [load $corner $name]
        if {[dict get $summary status] ne "done"} {
            lappend rows [list [string map {sky130_fd_sc_hd__ {}} $name] "left out: [dict get $summary reason]" \
                {*}[lrepeat [expr {6 + [llength $bend_shifts]}] ""]]
            continue
        }
        set trained [ital::train::load $corner $name]
        foreach arc [dict get $summary arcs] trained_arc [dict get $trained arcs] {
            set figures [arc_summary $arc $trained_arc [dict get $summary shifts]]
            set row [list [string map {sky130_fd_sc_hd__ {}} $name] [dict get $arc key] \
                [dict get $figures count] [dict get $figures flat]]
            foreach edge {rise fall} {
                lassign [dict get $figures $edge least] least where
                set median [dict get $figures $edge median]
                lappend row "[shown $least] $where" [shown $median]
            }
            foreach shift $bend_shifts {
                lassign [dict get $figures bends $shift] gap share place
                lappend row "[format %+.2f [expr {$gap * $time_unit * 1e12}]] ps ([format %+.1f%% [expr {100.0 * $share}]]) $place"
            }
            lappend rows $row
            foreach edge {rise fall} {
                foreach table [list cell_$edge ${edge}_transition] {
                    foreach line [dict get $arc fits $table] {
                        if {[llength $line] > 6} {
                            incr spanned
                        }
                        set r2 [lindex $line 5]
                        if {$r2 ne ""} {
                            dict incr lines $edge
                            if {$r2 < $thesis_r2} {
                                dict incr below $edge
                            }
                        }
                    }
                }
            }
        }
    }
    set shifts [ital::train::shifts]
    set header [list cell arc lines flat {least R², rising, at} {median R², rising} {least R², falling, at} {median R², falling}]
    foreach shift $bend_shifts {
        lappend header "line less quadratic at $shift mV"
    }
    set text "# Fit of delay and slew against the PMOS threshold shift at $corner

This file is generated by `$command` (tcl/ageing/fit.tcl) and is rewritten with each such run.

## Run

The figures come from `$command` at commit $commit, run on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], on the training runs of the build in [ital::histograms::shown [ital::build]] at no shift and at [join $shifts {, }] mV, which trained [join [lmap name $names {string map {sky130_fd_sc_hd__ {}} $name}] {, }].

## Lines

Each line is a least-squares fit of one delay or slew of one fitted side state at one grid point against the requested shift, by tcllib's math::statistics::linear-model. Where the training split the span of shift, or added a span beyond the top, a point has a line for each span, and each is counted here as a line. Of the lines, $spanned belong to such points. The rising columns take the tables of the rising output, cell_rise and rise_transition, and the falling columns those of the falling one. The ageing-abstraction thesis, Conclusion, finds R² above $thesis_r2 for outputs that age considerably and for those that speed up slightly. That figure stands here for comparison and gates nothing. A flat line is one whose training values are all equal, whose R² is not defined. The last columns give, for each arc, the largest departure of a line from a least-squares quadratic through the same training values, in ps and as a share of the quadratic's value, which shows where the line bends away beyond the trained range.

[ital::report::table $header $rows]

Of [dict get $lines rise] lines of rising outputs with an R², [dict get $below rise] are below $thesis_r2, and of [dict get $lines fall] lines of falling outputs, [dict get $below fall].
"
    ital::write_file $path $text
    return [dict create lines [expr {[dict get $lines rise] + [dict get $lines fall]}] \
        below [expr {[dict get $below rise] + [dict get $below fall]}]]
}
