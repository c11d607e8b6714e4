# Side-state picker, interval checks and refinement limits

source [file join [file dirname [info script]] common.tcl]

puts "side-state picker"

test slowest-first-larger {the slower state wins when it comes first} {
    ital::char::slowest {{0 2.5e-10} {1 1.5e-10}}
} 0

test slowest-second-larger {the slower state wins when it comes second} {
    ital::char::slowest {{0 1.5e-10} {1 2.5e-10}}
} 1

test slowest-tie {a tie keeps the earlier state} {
    list [ital::char::slowest {{0 2e-10} {1 2e-10}}] [ital::char::slowest {{3 2e-10} {5 2e-10} {7 1e-10}}]
} {0 0}

test slowest-negative {negative delays still pick the greatest} {
    ital::char::slowest {{0 -3e-12} {1 -1e-12}}
} 1

test slowest-empty {no candidate is an error} -body {
    ital::char::slowest {}
} -returnCodes error -match glob -result {no side state*}

puts "char: left-out cells and signoff/pending"

set ::env(ITAL_BUILD) [scratch char-pending]
set reason "still misses after 3 refinement passes, worst Y/A/negative_unate cell_fall at slew 0.863, load 0.00071: table 0.1, ngspice 0.105 (-5.04%)"
set left_out [list [list sky130_fd_sc_hd__inv_1 failed $reason] [list sky130_fd_sc_hd__buf_8 done ""]]

test rows-missing {a cell left out without its pending row fails, giving the row and its error} -body {
    set path [ital::build pending]
    ital::write_file $path "ital:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present   another row\n"
    catch {ital::char::require_rows tt_025C_1v80 $left_out $path} message
    list [string match "*ital:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present*left out of tt_025C_1v80: still misses*(-5.04%)*" $message] \
        [string match "*buf_8*" [lindex [split $message \n] end]]
} -result {1 0}

test rows-present {a cell left out with its pending row passes} -body {
    set path [ital::build pending]
    ital::write_file $path "# rows\n\nital:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present   left out with its error\n"
    ital::char::require_rows tt_025C_1v80 $left_out $path
} -result {}

test rows-other-corner {a row for another corner does not cover the cell} -body {
    set path [ital::build pending]
    ital::write_file $path "ital:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80_dvth060/present   aged corner\n"
    ital::char::require_rows tt_025C_1v80 $left_out $path
} -returnCodes error -match glob -result {1 cell(s) left out of tt_025C_1v80 without a row*}

test rows-garbled {a pending row without a reason fails} -body {
    set path [ital::build pending]
    ital::write_file $path "ital:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present\n"
    ital::char::require_rows tt_025C_1v80 $left_out $path
} -returnCodes error -match glob -result {*line 1 has no reason*}

test rows-no-file {a missing pending list fails} -body {
    ital::char::require_rows tt_025C_1v80 $left_out [ital::build no_such_pending]
} -returnCodes error -match glob -result {cannot read*}

test slowest-nan {a state whose delay is nan is refused, wherever it stands} -body {
    list [catch {ital::char::slowest {{0 nan} {1 1e-10}}} first] $first \
        [catch {ital::char::slowest {{0 1e-10} {1 nan}}} second] $second
} -result {1 {side state 0 has no finite number to compare: 'nan'} 1 {side state 1 has no finite number to compare: 'nan'}}

test slowest-inf {a state whose delay is inf is refused} -body {
    ital::char::slowest {{0 1e-10} {1 inf}}
} -returnCodes error -result {side state 1 has no finite number to compare: 'inf'}

test slowest-garbled {a candidate without a number is an error} -body {
    ital::char::slowest {{0 1e-10} {1 nan-ish}}
} -returnCodes error -match glob -result {*no finite number*}

puts "interval checks"

# Grid 2x2, one interval each way, values in ns; every corner differs
set grid {index_1 {0.01 0.03} index_2 {0.001 0.003}}
set tables {cell_rise {{0.100 0.200} {0.140 0.260}}}
set bound 0.001

# Centre of the table is the mean of its corners: 0.175 ns
proc centre_check {simulated} {
    list [list centre 0 0 0.02 0.002 [dict create cell_rise [list $simulated $simulated]]]
}

test check-just-past {a centre 2.6% off the table misses} {
    llength [ital::refine::compare A $grid $tables [centre_check [expr {0.175 / 1.026}]] $bound]
} 1

test check-just-under {a centre 2.4% off the table does not miss} {
    llength [ital::refine::compare A $grid $tables [centre_check [expr {0.175 / 1.024}]] $bound]
} 0

test check-below-absolute {3% but under 1 ps does not miss} {
    set small {cell_rise {{0.010 0.020} {0.014 0.026}}}
    llength [ital::refine::compare A $grid $small [centre_check [expr {0.0175 / 1.03}]] 0.001]
} 0

test check-both-signs {a table too fast and one too slow both miss} {
    list [llength [ital::refine::compare A $grid $tables [centre_check 0.185] $bound]] \
         [llength [ital::refine::compare A $grid $tables [centre_check 0.165] $bound]]
} {1 1}

test check-error-sign {the error is table minus ngspice, over ngspice} {
    set miss [lindex [ital::refine::compare A $grid $tables [centre_check 0.2] $bound] 0]
    format %.3f [dict get $miss error_percent]
} -12.500

test check-slew-inside-range {a slew between two states' slews does not miss} {
    set slews {rise_transition {{0.050 0.060} {0.070 0.090}}}
    set check [list [list centre 0 0 0.02 0.002 [dict create rise_transition {0.060 0.075}]]]
    llength [ital::refine::compare A $grid $slews $check $bound]
} 0

test check-slew-above-range {a slew 3% above the slowest state's range misses} {
    set slews {rise_transition {{0.050 0.060} {0.070 0.090}}}
    set check [list [list centre 0 0 0.02 0.002 [dict create rise_transition [list 0.060 [expr {0.0675 / 1.03}]]]]]
    llength [ital::refine::compare A $grid $slews $check $bound]
} 1

test check-slew-below-range {a slew 3% below the range misses against its low end} {
    set slews {rise_transition {{0.050 0.060} {0.070 0.090}}}
    set low [expr {0.0675 / 0.97}]
    set miss [lindex [ital::refine::compare A $grid $slews [list [list centre 0 0 0.02 0.002 [dict create rise_transition [list $low 0.09]]]] $bound] 0]
    format %.6f [dict get $miss simulated]
} [format %.6f [expr {0.0675 / 0.97}]]

puts "refinement"

test refine-slew-axis {a missed slew midpoint adds that slew interval only} {
    ital::refine::refinements [list [dict create kind slew i 2 j 0]]
} {index_1 2 index_2 {}}

test refine-load-axis {a missed load midpoint adds that load interval only} {
    ital::refine::refinements [list [dict create kind load i 0 j 4]]
} {index_1 {} index_2 4}

test refine-centre-alone {a centre that misses alone splits both axes} {
    ital::refine::refinements [list [dict create kind centre i 1 j 3]]
} {index_1 1 index_2 3}

test refine-centre-explained {a centre beside a missed edge adds only that edge's axis} {
    ital::refine::refinements [list [dict create kind centre i 1 j 3] [dict create kind slew i 1 j 4]]
} {index_1 1 index_2 {}}

test refine-midpoint {the midpoint goes between its neighbours} {
    ital::refine::refine_axis {0.01 0.03 0.07} {1}
} {0.01 0.03 0.05 0.07}

# A cell with one output whose grid has N points on each axis
proc fake_cell {points refinements} {
    set axis {}
    for {set i 0} {$i < $points} {incr i} {
        lappend axis [expr {0.01 * (2 ** $i)}]
    }
    dict create name fake grid [dict create Y [dict create index_1 $axis index_2 $axis]] \
        refinements $refinements status running reason ""
}
set miss [dict create arc Y/A/positive_unate table cell_rise kind slew i 0 j 0 \
    slew 0.015 load 0.01 table_value 0.11 simulated 0.1 error_percent 10.0]

test decide-done {no miss finishes the cell} {
    dict get [ital::refine::decide [fake_cell 7 0] {}] status
} done

test decide-refines {a miss under the limits refines the grid} {
    set cell [ital::refine::decide [fake_cell 7 0] [list $miss]]
    list [dict get $cell status] [dict get $cell refinements] [llength [dict get $cell grid Y index_1]]
} {running 1 8}

test decide-point-limit-inside {twelve points plus one is allowed} {
    dict get [ital::refine::decide [fake_cell 12 0] [list $miss]] status
} running

test decide-point-limit {thirteen points plus one leaves the cell out with its error} {
    set cell [ital::refine::decide [fake_cell 13 0] [list $miss]]
    list [dict get $cell status] [string match "*14 points, more than 13*+10.00%*" [dict get $cell reason]]
} {failed 1}

test decide-pass-limit-inside {a miss after two refinement passes refines once more} {
    dict get [ital::refine::decide [fake_cell 7 2] [list $miss]] status
} running

test decide-pass-limit {a miss after three refinement passes leaves the cell out with its error} {
    set cell [ital::refine::decide [fake_cell 7 3] [list $miss]]
    list [dict get $cell status] [string match "*after 3 refinement passes*+10.00%*" [dict get $cell reason]]
} {failed 1}

test worst-both-orders {the worst miss is found in either order} {
    set small [dict replace $miss error_percent 3.0]
    set large [dict replace $miss error_percent -8.0]
    list [dict get [ital::refine::worst [list $small $large]] error_percent] \
         [dict get [ital::refine::worst [list $large $small]] error_percent]
} {-8.0 -8.0}

cleanupTests
