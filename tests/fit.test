# Training states, the fitted lines and the aged tables scaled from them

source [file join [file dirname [info script]] common.tcl]

puts "fit: the states fitted at a point"

# Lines as {intercept slope}, the shift in mV. The first is the slowest
# without a shift, the second overtakes it at 50 mV and is the slowest at
# 150 mV, 1.35 against 1.15.
set trading {{1.0 0.001} {0.9 0.003}}

test within-trade {two states that trade places between 0 and 150 mV are both kept, the later-slowest among them} {
    list [ital::train::states_within $trading 0.01 150] [ital::train::states_within [lreverse $trading] 0.01 150]
} {{0 1} {0 1}}

test within-trade-at-zero {judged at no shift alone, the later-slowest state would be dropped} {
    ital::train::states_within $trading 0.01 0
} 0

test within-below {a state 5% below the slowest everywhere is dropped, in either order} {
    list [ital::train::states_within {{1.0 0.001} {0.95 0.00095}} 0.01 150] \
        [ital::train::states_within {{0.95 0.00095} {1.0 0.001}} 0.01 150]
} {0 1}

# At 150 mV the first line gives 1.15 and the second 1.15 less 0.99%, or
# 1.01% in the second case, of 1.15
test within-edge {a state 0.99% below the slowest at 150 mV alone is kept, and one 1.01% below is not} {
    list [ital::train::states_within [list {1.0 0.001} [list 0.8 [expr {(1.15 * 0.9901 - 0.8) / 150}]]] 0.01 150] \
        [ital::train::states_within [list {1.0 0.001} [list 0.8 [expr {(1.15 * 0.9899 - 0.8) / 150}]]] 0.01 150]
} {{0 1} 0}

# The slowest is 1.0 ns and the margin a quarter of it, numbers that binary
# floating point holds exactly, so the side state at 0.75 ns sits on the margin
# and the one at 0.7421875 ns lies 1/128 ns past it
test within-margin {a state exactly the margin below the slowest is kept, in either order} {
    list [ital::train::states_within {{1.0 0.0} {0.75 0.0}} 0.25 150] \
        [ital::train::states_within {{0.75 0.0} {1.0 0.0}} 0.25 150]
} {{0 1} {0 1}}

test within-past-margin {a state just past the margin below the slowest is dropped, in either order} {
    list [ital::train::states_within {{1.0 0.0} {0.7421875 0.0}} 0.25 150] \
        [ital::train::states_within {{0.7421875 0.0} {1.0 0.0}} 0.25 150]
} {0 1}

test within-negative {negative delays are judged by the magnitude of the slowest} {
    ital::train::states_within {{-0.100 0.0002} {-0.1005 0.0002} {-0.2 0.0}} 0.01 150
} {0 1}

test within-empty {no state is an error} -body {
    ital::train::states_within {} 0.01 150
} -returnCodes error -result {no state to pick from}

test within-garbled {a line that is not a number fails} -body {
    ital::train::states_within {{1.0 nan} {0.9 0.003}} 0.01 150
} -returnCodes error -match glob -result {*no finite number*}

test plan-edges {a state fitted for both edges runs both at the shifts between, one fitted for one edge runs that edge} {
    ital::train::plan {Y/A/negative_unate {{0.01 0.001} {rise {0 1} fall 1}}}
} {Y/A/negative_unate {{0.01 0.001} {0 rise 1 {rise fall}}}}

puts "fit: lines"

test line-exact {an exact line is recovered with an R² of one} {
    lassign [ital::fit::line {0 25 50 100} {0.1 0.15 0.2 0.3}] intercept slope r2
    list [format %.9f $intercept] [format %.9f $slope] [format %.9f $r2]
} {0.100000000 0.002000000 1.000000000}

# Through 1, 2 and 4 at 0, 50 and 100 the line is 5/6 + 0.03 s, the
# residuals 1/6, -1/3 and 1/6 sum to 1/6 squared, the spread about the mean
# 7/3 to 14/3, so R² is 1 - (1/6) / (14/3) = 27/28
test line-hand {three points give the intercept, slope and R² of a hand calculation} {
    lassign [ital::fit::line {0 50 100} {1 2 4}] intercept slope r2
    list [format %.9f $intercept] [format %.9f $slope] [format %.9f $r2]
} [list [format %.9f [expr {5.0 / 6}]] 0.030000000 [format %.9f [expr {27.0 / 28}]]]

test line-flat {a series that does not move has the flat line and no R²} {
    ital::fit::line {0 25 50 100} {0.2 0.2 0.2 0.2}
} {0.2 0.0 {}}

test line-two {two shifts are too few} -body {
    ital::fit::line {0 100} {1 2}
} -returnCodes error -result {a line needs at least three training shifts, not 2}

test line-garbled {a value that is not a number fails} -body {
    ital::fit::line {0 25 50 100} {1 2 abc 4}
} -returnCodes error -result {a training value is not a finite number: 'abc'}

test line-count {a value missing for one shift fails} -body {
    ital::fit::line {0 25 50 100} {1 2 3}
} -returnCodes error -result {3 values for 4 shifts}

test quadratic-exact {a quadratic is recovered} {
    lassign [ital::fit::quadratic {0 25 50 100} {1 626 2501 10001}] c0 c1 c2
    list [expr {abs($c0 - 1) < 1e-9}] [expr {abs($c1) < 1e-9}] [expr {abs($c2 - 1) < 1e-12}]
} {1 1 1}

# On s squared at 0, 50 and 100 the line is 100 s - 2500/3. At 60 mV it
# gives 15500/3 against 3600, and at 150 mV 42500/3 against 22500.
test bend-hand {the line's departure from the quadratic at 60 and 150 mV, against a hand calculation} {
    list [format %.6f [ital::fit::bend {0 50 100} {0 2500 10000} 60]] \
        [format %.6f [ital::fit::bend {0 50 100} {0 2500 10000} 150]]
} [list [format %.6f [expr {(15500.0 / 3 - 3600) / 3600}]] [format %.6f [expr {(42500.0 / 3 - 22500) / 22500}]]]

puts "fit: a cell's lines from its training run"

set ::env(ITAL_BUILD) [scratch fit-cell]
set corner tt_025C_1v80
set grid {index_1 {0.01 0.1} index_2 {0.001 0.01}}

# A trained cell of one arc whose every table holds one line a point, the
# delays of state 0 rising 0.001 ns a mV and those of state 1 flat
proc trained {{change {}}} {
    set training {}
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        set rows {}
        foreach slew {0.01 0.1} {
            foreach load {0.001 0.01} {
                set base [expr {$slew + 10 * $load}]
                lappend rows [list $slew $load 0 [lmap shift {0 25 50 100} {expr {$base + 0.001 * $shift}}]]
                lappend rows [list $slew $load 1 [lrepeat 4 $base]]
            }
        }
        dict set training $table $rows
    }
    set arc [dict create output Y input A sense negative_unate states {{B 1} {B 0}} initial {1 1} \
        key Y/A/negative_unate grids [dict create cell_rise $::grid rise_transition $::grid cell_fall $::grid fall_transition $::grid] \
        training $training]
    set capacitance {}
    foreach shift {0 25 50 100} {
        dict set capacitance $shift A [dict create rise [expr {0.002 + 1e-6 * $shift}] fall 0.002 mean 0.002]
    }
    set summary [dict create cell fake corner $::corner status done reason {} shifts {0 25 50 100} \
        capacitance $capacitance arcs [list $arc]]
    foreach {path value} $change {
        dict set summary {*}$path $value
    }
    ital::train::save $::corner $summary
    return $summary
}

test fit-cell {each fitted state at each grid point has its line, and the capacitance its own} {
    trained
    set fit [ital::fit::cell $corner fake]
    set rows [dict get [lindex [dict get $fit arcs] 0] fits cell_rise]
    list [llength $rows] [lmap value [lrange [lindex $rows 0] 3 5] {format %.6f $value}] \
        [lindex $rows 1 5] [lmap value [lrange [dict get $fit capacitance A rise] 0 1] {format %.3g $value}]
} {8 {0.020000 0.001000 1.000000} {} {0.002 1e-06}}

test fit-cell-missing {a point without one of its training results fails the fit and names it} -body {
    set summary [trained]
    set arc [lindex [dict get $summary arcs] 0]
    set rows [dict get $arc training cell_fall]
    lset rows 5 3 [lrange [lindex $rows 5 3] 0 2]
    dict set arc training cell_fall $rows
    dict set summary arcs [list $arc]
    ital::train::save $corner $summary
    ital::fit::cell $corner fake
} -returnCodes error -result {fake Y/A/negative_unate cell_fall at slew 0.1, load 0.001, state 1 has 3 training results for the 4 shifts {0 25 50 100}}

test fit-cell-no-state {a grid point without a fitted state fails the fit and names it} -body {
    set summary [trained]
    set arc [lindex [dict get $summary arcs] 0]
    dict set arc training rise_transition [lrange [dict get $arc training rise_transition] 0 end-2]
    dict set summary arcs [list $arc]
    ital::train::save $corner $summary
    ital::fit::cell $corner fake
} -returnCodes error -result {fake Y/A/negative_unate rise_transition has no fitted state at slew 0.1, load 0.01}

# A row of the first point whose delay bends: spans 0 to 50 and 50 to 100 mV,
# each a straight line of its own, 0.1 + 0.002 s below 50 mV and 0.15 + 0.001 s above
proc split_row {spans} {
    set row [lindex [dict get [lindex [dict get [trained] arcs] 0] training cell_rise] 0]
    lappend row $spans
    return $row
}
set bent_spans {{{0 25 50} {0.1 0.15 0.2}} {{50 75 100} {0.2 0.225 0.25}}}

test fit-cell-spans {a row whose span split has a line a span, each with its span} {
    set summary [trained]
    set arc [lindex [dict get $summary arcs] 0]
    dict set arc training cell_rise [lreplace [dict get $arc training cell_rise] 0 0 [split_row $bent_spans]]
    dict set summary arcs [list $arc]
    ital::train::save $corner $summary
    set rows [dict get [lindex [dict get [ital::fit::cell $corner fake] arcs] 0] fits cell_rise]
    lmap row [lrange $rows 0 1] {list [format %.4f [lindex $row 3]] [format %.4f [lindex $row 4]] [lindex $row 6]}
} {{0.1000 0.0020 {0 50}} {0.1500 0.0010 {50 100}}}

test fit-cell-span-gap {spans that leave a gap fail and name the point} -body {
    set summary [trained]
    set arc [lindex [dict get $summary arcs] 0]
    dict set arc training cell_rise [lreplace [dict get $arc training cell_rise] 0 0 \
        [split_row {{{0 12.5 25} {0.1 0.125 0.15}} {{50 75 100} {0.2 0.225 0.25}}}]]
    dict set summary arcs [list $arc]
    ital::train::save $corner $summary
    ital::fit::cell $corner fake
} -returnCodes error -result {fake Y/A/negative_unate cell_rise at slew 0.01, load 0.001, state 0 has a span from 50 mV after one that ends at 25 mV}

test fit-cell-span-short {spans that stop short of the top shift fail} -body {
    set summary [trained]
    set arc [lindex [dict get $summary arcs] 0]
    dict set arc training cell_rise [lreplace [dict get $arc training cell_rise] 0 0 \
        [split_row {{{0 25 50} {0.1 0.15 0.2}} {{50 62.5 75} {0.2 0.21 0.22}}}]]
    dict set summary arcs [list $arc]
    ital::train::save $corner $summary
    ital::fit::cell $corner fake
} -returnCodes error -result {fake Y/A/negative_unate cell_rise at slew 0.01, load 0.001, state 0 has spans that end at 75 mV, short of 100 mV}

test fit-cell-span-beyond {a span beyond the top shift gives the last line, up to its reach} {
    set summary [trained]
    set arc [lindex [dict get $summary arcs] 0]
    dict set arc training cell_rise [lreplace [dict get $arc training cell_rise] 0 0 \
        [split_row {{{0 50 100} {0.1 0.2 0.25}} {{100 112.5 125} {0.25 0.26 0.27}}}]]
    dict set summary arcs [list $arc]
    ital::train::save $corner $summary
    set rows [dict get [lindex [dict get [ital::fit::cell $corner fake] arcs] 0] fits cell_rise]
    list [lindex $rows 1 6] [format %.4f [lindex $rows 1 4]]
} {{100 125} 0.0008}

test fit-series {the bend report takes the span that a library at the shift is written from} {
    set row [split_row $bent_spans]
    list [lindex [ital::fit::series $row {0 25 50 100} 30] 0] [lindex [ital::fit::series $row {0 25 50 100} 50] 0] \
        [lindex [ital::fit::series $row {0 25 50 100} 60] 0] [lindex [ital::fit::series $row {0 25 50 100} 150] 0] \
        [lindex [ital::fit::series [lrange $row 0 3] {0 25 50 100} 60] 0]
} {{0 25 50} {0 25 50} {50 75 100} {50 75 100} {0 25 50 100}}

test fit-cell-left-out {a cell the training left out has no lines and keeps its reason} {
    trained {status failed reason {planted reason}}
    set fit [ital::fit::cell $corner fake]
    list [dict get $fit status] [dict get $fit reason] [dict exists $fit arcs]
} {failed {planted reason} 0}

puts "fit: the aged tables"

# One arc of two states at one grid point of each edge
proc scaled_arc {first second} {
    set one {index_1 0.01 index_2 0.001}
    set fits {}
    foreach edge {rise fall} {
        dict set fits cell_$edge [list [list 0.01 0.001 0 {*}[lindex $first 0]] [list 0.01 0.001 1 {*}[lindex $second 0]]]
        dict set fits ${edge}_transition [list [list 0.01 0.001 0 {*}[lindex $first 1]] [list 0.01 0.001 1 {*}[lindex $second 1]]]
    }
    dict create key Y/A/negative_unate grids [dict create cell_rise $one rise_transition $one cell_fall $one fall_transition $one] fits $fits
}

# Delay and slew lines as {intercept slope r2}; the second state's delay
# overtakes the first's at 50 mV, and each state's slew differs
set early {{1.0 0.001 1.0} {0.5 0.0 1.0}}
set late {{0.9 0.003 1.0} {0.7 0.001 1.0}}

test scale-slowest {each point takes the slowest fitted delay and that state's slew, in either order of states} {
    set results {}
    foreach shift {0 150} {
        foreach pair [list [list $early $late] [list $late $early]] {
            set tables [ital::scale::arc_tables fake [scaled_arc {*}$pair] $shift]
            lappend results [format %.3f [lindex [dict get $tables cell_rise] 0 0]] [format %.3f [lindex [dict get $tables rise_transition] 0 0]]
        }
    }
    set results
} {1.000 0.500 1.000 0.500 1.350 0.850 1.350 0.850}

# Two spans of one state: below 50 mV 1.0 + 0.004 s, above 1.1 + 0.002 s,
# the slew 0.5 + 0.001 s and 0.52 + 0.0006 s
proc spanned_arc {} {
    set one {index_1 0.01 index_2 0.001}
    set fits {}
    foreach edge {rise fall} {
        dict set fits cell_$edge [list [list 0.01 0.001 0 1.0 0.004 1.0 {0 50}] [list 0.01 0.001 0 1.1 0.002 1.0 {50 100}]]
        dict set fits ${edge}_transition [list [list 0.01 0.001 0 0.5 0.001 1.0 {0 50}] [list 0.01 0.001 0 0.52 0.0006 1.0 {50 100}]]
    }
    dict create key Y/A/negative_unate grids [dict create cell_rise $one rise_transition $one cell_fall $one fall_transition $one] fits $fits
}

test scale-spans {a shift takes the first span that reaches it, the last beyond them} {
    lmap shift {20 50 60 150} {
        set tables [ital::scale::arc_tables fake [spanned_arc] $shift]
        list [format %.3f [lindex [dict get $tables cell_fall] 0 0]] [format %.3f [lindex [dict get $tables fall_transition] 0 0]]
    }
} {{1.080 0.520} {1.200 0.550} {1.220 0.556} {1.400 0.610}}

test scale-no-fit {a grid point without a fit fails} -body {
    set arc [scaled_arc $early $late]
    dict set arc grids cell_fall {index_1 {0.01 0.02} index_2 0.001}
    ital::scale::arc_tables fake $arc 60
} -returnCodes error -result {fake Y/A/negative_unate cell_fall has no fit at slew 0.02, load 0.001}

test scale-no-slew {a state with a delay and no slew fails} -body {
    set arc [scaled_arc $early $late]
    dict set arc fits fall_transition [lrange [dict get $arc fits fall_transition] 0 0]
    ital::scale::arc_tables fake $arc 60
} -returnCodes error -result {fake Y/A/negative_unate state 1 has no slew fit of edge fall at slew 0.01, load 0.001}

test scale-shift-garbled {a shift that is not a number of mV fails} -body {
    ital::scale::check_shift -5
} -returnCodes error -result {the shift must be a number of mV, zero or more, not '-5'}

test scale-corner-name {an aged corner is named after its shift in three digits} {
    list [ital::scale::corner_name tt_025C_1v80 60] [ital::scale::corner_name tt_025C_1v80 150]
} {tt_025C_1v80_dvth060 tt_025C_1v80_dvth150}

test report-shown {the report gives an R² in four decimals, trailing zeros kept, or none} {
    list [ital::fit::shown 0.997] [ital::fit::shown 0.0] [ital::fit::shown 0.99995] [ital::fit::shown ""]
} {0.9970 0.0000 1.0000 none}

puts "fit: the spans of shift"

# At a middle value of 1 ns the relative part, 2.5%, is 25 ps, and a line
# misses the middle by a third of the second difference
test bent-relative {a line 24.9 ps off the middle of 1 ns does not split and 25.1 ps does} {
    list [ital::train::bent 0.0 1.0 [expr {2.0 - 3 * 0.0249}] 0.001] [ital::train::bent 0.0 1.0 [expr {2.0 - 3 * 0.0251}] 0.001] \
        [ital::train::bent [expr {2.0 - 3 * 0.0251}] 1.0 0.0 0.001]
} {0 1 1}

test bent-absolute {below 40 ps the 1 ps part holds: 0.99 ps does not split and 1.01 ps does} {
    list [ital::train::bent 0.010 0.015 [expr {0.020 + 3 * 0.00099}] 0.001] [ital::train::bent 0.010 0.015 [expr {0.020 + 3 * 0.00101}] 0.001]
} {0 1}

test bent-hand {buf_8 at 5 ns and 0.5 fF, 46.80, 16.25 and -4.33 ps, misses its middle by 3.32 ps and splits} {
    list [format %.2f [expr {abs(46.80 - 2 * 16.25 - 4.33) / 3}]] [ital::train::bent 0.04680 0.01625 -0.00433 0.001]
} {3.32 1}

# A parabola k (s - 50)^2 over 50, 75 and 100 mV: its line carried to 150 mV
# falls 5208.3 k below it, so with no offset the 1 ps part decides, and with
# an offset C the 2.5% of C + 10000 k does
proc beyond {k offset} {
    ital::train::bent_beyond {50 75 100} [lmap shift {50 75 100} {expr {$offset + $k * ($shift - 50) ** 2}}] 150 0.001
}
set gap_per_k [expr {10000.0 - (2500.0 + 625.0) / 3 - 50 * 75}]

test beyond-hand {the line of 50, 75 and 100 mV misses a parabola at 150 mV by 5208.3 times its factor} {
    format %.1f $gap_per_k
} 5208.3

test beyond-absolute {a gap of 0.99 ps at the horizon does not extend and 1.01 ps does} {
    list [beyond [expr {0.00099 / $gap_per_k}] 0.0] [beyond [expr {0.00101 / $gap_per_k}] 0.0] \
        [beyond [expr {-0.00101 / $gap_per_k}] 0.0]
} {0 1 1}

test beyond-relative {a gap just inside 2.5% of the curve at the horizon does not extend and one just past does} {
    set k 1e-5
    set edge [expr {$k * $gap_per_k / 0.025 - 10000 * $k}]
    list [beyond $k [expr {$edge * 1.001}]] [beyond $k [expr {$edge * 0.999}]]
} {0 1}

test requested-splits {two splits may run every eighth of the way to the top shift, and the span beyond it to halfway to the horizon} {
    ital::train::requested
} {12.5 25 37.5 50 62.5 75 87.5 100 112.5 125}

test first-spans {every fitted state and edge starts with one span, no shift to the top} {
    ital::train::first_spans {Y/A/negative_unate {{0.01 0.001} {0 rise 1 {rise fall}}}}
} {Y/A/negative_unate {{0.01 0.001} {0 {rise {{0 100}}} 1 {rise {{0 100}} fall {{0 100}}}}}}

puts "fit: the aged input capacitance"

# Write the fit of a cell of no arc and one input A, whose capacitance lines
# are RISE and FALL, and the characterisation that gives its grid
proc capacitance_fit {rise fall} {
    set fit [dict create cell bare corner $::corner status done reason {} shifts {0 25 50 100} arcs {} \
        capacitance [dict create A [dict create rise $rise fall $fall]]]
    ital::write_file [ital::fit::path $::corner bare] "$fit\n"
    ital::write_file [ital::build char $::corner bare.dict] "[dict create cell bare grid $::grid]\n"
}

# Dividing by 64 and multiplying back are exact in binary floating point, so
# this line reaches exactly zero at 64 mV
set vanishing [list 0.0025 [expr {-0.0025 / 64}] 1.0]
set steady {0.002 0.0 1.0}

test scale-capacitance-zero-rise {a rise capacitance that reaches zero at the shift is refused} -body {
    capacitance_fit $vanishing $steady
    ital::scale::summary $corner bare 64
} -returnCodes error -result {bare input A scales to a capacitance of 0.0 and 0.002 at 64 mV}

test scale-capacitance-zero-fall {a fall capacitance that reaches zero at the shift is refused} -body {
    capacitance_fit $steady $vanishing
    ital::scale::summary $corner bare 64
} -returnCodes error -result {bare input A scales to a capacitance of 0.002 and 0.0 at 64 mV}

test scale-capacitance-above-zero {a capacitance a step short of zero at the shift is written} {
    capacitance_fit $vanishing $steady
    set aged [dict get [ital::scale::summary $corner bare 63] capacitance A]
    list [expr {[dict get $aged rise] > 0}] [format %.6g [dict get $aged rise]] [dict get $aged fall]
} [list 1 [format %.6g [expr {0.0025 / 64}]] 0.002]

puts "fit: the cells of an aged library"

# Write the fit of each cell of STATUSES, a cell name to done or failed
proc status_fits {statuses} {
    dict for {name status} $statuses {
        ital::write_file [ital::fit::path $::corner $name] \
            "[dict create cell $name corner $::corner status $status reason [expr {$status eq "done" ? "" : "no fit"}]]\n"
    }
}

test kept-listed {a cell listed at the aged corner under any configuration is left out, the others kept} -body {
    status_fits {kept_a done listed_b done listed_c done}
    set pending [file join [scratch kept_listed] pending]
    ital::write_file $pending "aged:liberty:listed_b/tt_025C_1v80_dvth150/present  misses\nrelease:liberty:listed_c/tt_025C_1v80_dvth150/present  misses\naged:liberty:kept_a/tt_025C_1v80_dvth060/present  misses at 60 mV only\n"
    ital::scale::kept_cells $corner {kept_a listed_b listed_c} tt_025C_1v80_dvth150 $pending
} -result {kept_a}

test kept-failed-listed {a cell that its fit left out passes with its row} -body {
    status_fits {kept_a done failed_b failed}
    set pending [file join [scratch kept_failed] pending]
    ital::write_file $pending "aged:liberty:failed_b/tt_025C_1v80_dvth060/present  no fit\n"
    ital::scale::kept_cells $corner {kept_a failed_b} tt_025C_1v80_dvth060 $pending
} -result {kept_a}

test kept-failed-unlisted {a cell that its fit left out fails without its row, naming the row to add} -body {
    status_fits {kept_a done failed_b failed}
    set pending [file join [scratch kept_unlisted] pending]
    ital::write_file $pending "aged:liberty:failed_b/tt_025C_1v80_dvth150/present  another corner\n"
    ital::scale::kept_cells $corner {kept_a failed_b} tt_025C_1v80_dvth060 $pending
} -returnCodes error -match glob -result {1 cell(s) left out of tt_025C_1v80_dvth060 without a row*aged:liberty:failed_b/tt_025C_1v80_dvth060/present*no fit}

cleanupTests
