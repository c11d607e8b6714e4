# ITAL aged libraries from the fitted lines

namespace eval ital::scale {}

# Name the aged corner of a base corner at SHIFT mV
proc ital::scale::corner_name {base shift} {
    return ${base}_dvth[format %03d [expr {int(round($shift))}]]
}

# Check a requested shift
proc ital::scale::check_shift {shift} {
    if {![ital::finite $shift] || $shift < 0} {
        ital::fail "the shift must be a number of mV, zero or more, not '$shift'"
    }
}

# Evaluate a line at SHIFT
proc ital::scale::at {line shift} {
    lassign $line intercept slope
    return [expr {$intercept + $slope * $shift}]
}

# Collect one arc's lines at SHIFT by edge, grid point and state
# Returns EDGE {SLEW LOAD} STATE {DELAY SLEW}, each a line {INTERCEPT SLOPE}.
# Where a state's span of shift split, its line is that of the first span
# that reaches SHIFT, or of the last span beyond them all.
proc ital::scale::lines {arc shift} {
    set lines {}
    foreach edge {rise fall} {
        foreach table [list cell_$edge ${edge}_transition] figure {delay slew} {
            set reached {}
            foreach row [dict get $arc fits $table] {
                lassign $row slew load state intercept slope - span
                set place [list $slew $load]
                if {[dict exists $reached $place $state]} {
                    continue
                }
                dict set lines $edge $place $state $figure [list $intercept $slope]
                if {$span eq "" || $shift <= [lindex $span 1]} {
                    dict set reached $place $state 1
                }
            }
        }
    }
    return $lines
}

# Scale one arc's tables to SHIFT
# At each grid point the delay is the largest over the states fitted there,
# and the slew is that state's.
proc ital::scale::arc_tables {cell arc shift} {
    set lines [lines $arc $shift]
    set tables {}
    foreach edge {rise fall} {
        set grid [dict get $arc grids cell_$edge]
        set delays {}
        set slews {}
        foreach slew [dict get $grid index_1] {
            set delay_row {}
            set slew_row {}
            foreach load [dict get $grid index_2] {
                set place [list $slew $load]
                if {![dict exists $lines $edge $place]} {
                    ital::fail "$cell [dict get $arc key] cell_$edge has no fit at slew $slew, load $load"
                }
                set best ""
                dict for {state figures} [dict get $lines $edge $place] {
                    foreach figure {delay slew} {
                        if {![dict exists $figures $figure]} {
                            ital::fail "$cell [dict get $arc key] state $state has no $figure fit of edge $edge at slew $slew, load $load"
                        }
                    }
                    set value [at [dict get $figures delay] $shift]
                    if {$best eq "" || $value > [lindex $best 0]} {
                        set best [list $value [at [dict get $figures slew] $shift]]
                    }
                }
                lappend delay_row [lindex $best 0]
                lappend slew_row [lindex $best 1]
            }
            lappend delays $delay_row
            lappend slews $slew_row
        }
        dict set tables cell_$edge $delays
        dict set tables ${edge}_transition $slews
    }
    return $tables
}

# Build a cell's summary at SHIFT in the form the library writer takes
proc ital::scale::summary {corner name shift} {
    set fit [ital::fit::load $corner $name]
    set fresh [ital::char::load $corner $name]
    set summary [dict create cell $name grid [dict get $fresh grid]]
    set capacitance {}
    dict for {pin lines} [dict get $fit capacitance] {
        set rise [at [dict get $lines rise] $shift]
        set fall [at [dict get $lines fall] $shift]
        if {$rise <= 0 || $fall <= 0} {
            ital::fail "$name input $pin scales to a capacitance of $rise and $fall at $shift mV"
        }
        dict set capacitance $pin [dict create rise $rise fall $fall mean [expr {($rise + $fall) / 2.0}]]
    }
    dict set summary capacitance $capacitance
    set arcs {}
    foreach arc [dict get $fit arcs] {
        dict set arc tables [arc_tables $name $arc $shift]
        dict unset arc fits
        lappend arcs $arc
    }
    dict set summary arcs $arcs
    return $summary
}

# List the aged libraries that a build writes from BASE
# Returns NAME SHIFT, mV: each aged corner of BASE, then each shipped mission
# at the shift that its own coefficients give.
proc ital::scale::libraries {base} {
    set libraries {}
    dict for {name settings} [ital::setting corners] {
        if {[dict get $settings base] eq $base && [dict get $settings shift] != 0} {
            dict set libraries $name [dict get $settings shift]
        }
    }
    foreach path [ital::nbti::shipped] {
        set mission [ital::nbti::mission $path]
        set coefficients [ital::nbti::coefficients [ital::nbti::coefficient_path $mission ""]]
        dict set libraries ${base}_[file rootname [file tail $path]] [dict get [ital::nbti::run $mission $coefficients] shift]
    }
    return $libraries
}

# Key a cell's pending row at an aged corner, under signoff/aged.toml
proc ital::scale::pending_key {cell corner} {
    return [ital::char::pending_key $cell $corner aged]
}

# Write the library of CELLS at SHIFT mV from the fits at CORNER
# A cell that the training left out, or that signoff/pending lists at the
# aged corner with the error that sign-off measured there, is left out. A
# cell left out of the training without its row fails the run.
proc ital::scale::run {corner names shift args} {
    set options [dict merge [dict create -name "" -pending [file join $ital::root signoff pending]] $args]
    check_shift $shift
    set aged [expr {[dict get $options -name] ne "" ? [dict get $options -name] : [corner_name $corner $shift]}]
    set kept [kept_cells $corner $names $aged [dict get $options -pending]]
    set summaries [lmap name $kept {summary $corner $name $shift}]

    # Warn of a shift beyond the training
    set shifts [ital::train::shifts]
    set comment "Generated by bin/ital scale from ITAL's lines fitted to its ngspice runs at $corner with no shift and at [join $shifts {, }] mV, written at a PMOS threshold shift of [ital::number $shift] mV"
    set warning ""
    if {$shift > [lindex $shifts end]} {
        set warning "the shift of [ital::number $shift] mV lies beyond the trained 0 to [lindex $shifts end] mV, or 0 to [ital::train::reach] mV where a line bends away, so every table is the line extrapolated"
        append comment ". Warning: $warning"
        ital::warn $warning
    }
    set result [ital::write::library $corner $aged $summaries $comment]
    dict set result warning $warning
    return $result
}

# Choose the cells of an aged library
# A cell is left out when its fit left it out, or when PENDING lists it at the
# aged corner under any sign-off configuration. A cell whose fit left it out
# without such a row fails the run.
proc ital::scale::kept_cells {corner names aged pending} {
    set rows [lmap row [ital::char::pending_rows $pending] {lindex $row 0}]
    set kept {}
    set missing {}
    foreach name $names {
        set fit [ital::fit::load $corner $name]
        set listed [ital::char::listed_out $rows $name $aged]
        if {[dict get $fit status] ne "done"} {
            ital::say "leave $name out of $aged: [dict get $fit reason]"
            if {!$listed} {
                lappend missing [format "%-50s left out of %s: %s" [pending_key $name $aged] $aged [dict get $fit reason]]
            }
        } elseif {$listed} {
            ital::say "leave $name out of $aged: listed in signoff/pending"
        } else {
            lappend kept $name
        }
    }
    if {[llength $missing] > 0} {
        ital::fail "[llength $missing] cell(s) left out of $aged without a row in $pending; add these rows or make the cells pass:\n[join $missing \n]"
    }
    return $kept
}
