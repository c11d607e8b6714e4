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

# Checks of a 2x2 table: the centre given as RANGE, and the four edge
# midpoints beside it simulated exactly as the table interpolates them
proc with_edges {table rows range} {
    set checks {}
    foreach {kind i j slew load} {slew 0 0 0.02 0.001 slew 0 1 0.02 0.003 load 0 0 0.01 0.002 load 1 0 0.03 0.002} {
        set value [ital::table::interpolate {0.01 0.03} {0.001 0.003} $rows $slew $load]
        lappend checks [list $kind $i $j $slew $load [dict create $table [list $value $value]]]
    }
    lappend checks [list centre 0 0 0.02 0.002 [dict create $table $range]]
}

# Centre of the table is the mean of its corners: 0.175 ns
proc centre_check {simulated {tables ""}} {
    if {$tables eq ""} {
        set tables $::tables
    }
    with_edges cell_rise [dict get $tables cell_rise] [list $simulated $simulated]
}

test check-just-past {a centre 2.6% off the table misses} {
    llength [ital::refine::compare A $grid $tables [centre_check [expr {0.175 / 1.026}]] $bound]
} 1

test check-just-under {a centre 2.4% off the table does not miss} {
    llength [ital::refine::compare A $grid $tables [centre_check [expr {0.175 / 1.024}]] $bound]
} 0

test check-below-absolute {3% but under 1 ps does not miss} {
    set small {cell_rise {{0.010 0.020} {0.014 0.026}}}
    llength [ital::refine::compare A $grid $small [centre_check [expr {0.0175 / 1.03}] $small] 0.001]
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
    set check [with_edges rise_transition [dict get $slews rise_transition] {0.060 0.075}]
    llength [ital::refine::compare A $grid $slews $check $bound]
} 0

test check-slew-above-range {a slew 3% above the slowest state's range misses} {
    set slews {rise_transition {{0.050 0.060} {0.070 0.090}}}
    set check [with_edges rise_transition [dict get $slews rise_transition] [list 0.060 [expr {0.0675 / 1.03}]]]
    llength [ital::refine::compare A $grid $slews $check $bound]
} 1

test check-slew-below-range {a slew 3% below the range misses against its low end} {
    set slews {rise_transition {{0.050 0.060} {0.070 0.090}}}
    set low [expr {0.0675 / 0.97}]
    set miss [lindex [ital::refine::compare A $grid $slews [with_edges rise_transition [dict get $slews rise_transition] [list $low 0.09]] $bound] 0]
    format %.6f [dict get $miss simulated]
} [format %.6f [expr {0.0675 / 0.97}]]

puts "refinement"

test refine-slew-axis {a missed slew midpoint adds that slew interval only} {
    ital::refine::refinements [list [dict create kind slew i 2 j 0]]
} {index_1 2 index_2 {}}

test refine-load-axis {a missed load midpoint adds that load interval only} {
    ital::refine::refinements [list [dict create kind load i 0 j 4]]
} {index_1 {} index_2 4}

test refine-centre-alone {a centre that misses alone, its edges bent alike, splits both axes} {
    ital::refine::refinements [list [dict create kind centre i 1 j 3 slew_error -1.5 load_error 1.5]]
} {index_1 1 index_2 3}

test refine-centre-slew-bent {a lone centre whose slew midpoints err more splits the slew axis only} {
    ital::refine::refinements [list [dict create kind centre i 1 j 3 slew_error -2.0 load_error 0.5]]
} {index_1 1 index_2 {}}

test refine-centre-load-bent {a lone centre whose load midpoints err more splits the load axis only} {
    ital::refine::refinements [list [dict create kind centre i 1 j 3 slew_error 0.5 load_error -2.0]]
} {index_1 {} index_2 3}

test refine-centre-unweighed {a lone centre without its edge errors is an error} -body {
    ital::refine::refinements [list [dict create arc Y/A/positive_unate table cell_rise kind centre i 1 j 3]]
} -returnCodes error -result {the centre 1,3 of Y/A/positive_unate cell_rise carries no edge errors}

test refine-centre-explained {a centre beside a missed edge adds only that edge's axis} {
    ital::refine::refinements [list [dict create kind centre i 1 j 3] [dict create kind slew i 1 j 4]]
} {index_1 1 index_2 {}}

# Edges of the 2x2 table: slew midpoints 0.12 and 0.23, load midpoints 0.15 and 0.20
proc square_checks {slew_scale load_scale centre} {
    list \
        [list slew 0 0 0.02 0.001 [dict create cell_rise [lrepeat 2 [expr {0.12 / $slew_scale}]]]] \
        [list slew 0 1 0.02 0.003 [dict create cell_rise [lrepeat 2 [expr {0.23 / $slew_scale}]]]] \
        [list load 0 0 0.01 0.002 [dict create cell_rise [lrepeat 2 [expr {0.15 / $load_scale}]]]] \
        [list load 1 0 0.03 0.002 [dict create cell_rise [lrepeat 2 [expr {0.20 / $load_scale}]]]] \
        [list centre 0 0 0.02 0.002 [dict create cell_rise [lrepeat 2 $centre]]]
}

test check-centre-edges {a missed centre carries the mean error of its slew and of its load midpoints} {
    set misses [ital::refine::compare A $grid $tables [square_checks 1.02 0.99 [expr {0.175 / 1.03}]] $bound]
    set miss [lindex $misses 0]
    list [llength $misses] [dict get $miss kind] [format %.3f [dict get $miss slew_error]] [format %.3f [dict get $miss load_error]] \
        [ital::refine::refinements $misses]
} {1 centre 2.000 -1.000 {index_1 0 index_2 {}}}

test check-centre-edges-other-order {the load axis wins when its midpoints err more} {
    set misses [ital::refine::compare A $grid $tables [lreverse [square_checks 0.99 1.02 [expr {0.175 / 1.03}]]] $bound]
    ital::refine::refinements $misses
} {index_1 {} index_2 0}

test check-centre-no-edge {a missed centre without its edge midpoints is an error} -body {
    ital::refine::compare A $grid $tables [lrange [centre_check 0.2] 1 end] $bound
} -returnCodes error -result {A cell_rise: the centre 0,0 has no slew midpoint beside it}

test refine-midpoint {the midpoint goes between its neighbours} {
    ital::refine::refine_axis {0.01 0.03 0.07} {1}
} {0.01 0.03 0.05 0.07}

# A cell with two arcs into Y whose tables start on a grid of N points on each axis
proc fake_cell {points refinements} {
    set axis {}
    for {set i 0} {$i < $points} {incr i} {
        lappend axis [expr {0.01 * (2 ** $i)}]
    }
    set grid [dict create index_1 $axis index_2 $axis]
    set cell [dict create name fake grid [dict create Y $grid] \
        arcs {{output Y input A} {output Y input B}} arc_keys {Y/A/positive_unate Y/B/positive_unate} \
        refinements $refinements status running reason ""]
    dict set cell grids [ital::char::table_grids $cell]
    return $cell
}
set miss [dict create arc Y/A/positive_unate table cell_rise kind slew i 0 j 0 \
    slew 0.015 load 0.01 table_value 0.11 simulated 0.1 error_percent 10.0]

test decide-done {no miss finishes the cell} {
    dict get [ital::refine::decide [fake_cell 7 0] {}] status
} done

test decide-refines {a miss under the limits refines the grid} {
    set cell [ital::refine::decide [fake_cell 7 0] [list $miss]]
    list [dict get $cell status] [dict get $cell refinements] [llength [dict get $cell grids Y/A/positive_unate cell_rise index_1]]
} {running 1 8}

test decide-one-table {a miss on one table of one arc adds its point to that table only} {
    set before [fake_cell 7 0]
    set after [ital::refine::decide $before [list $miss]]
    set changed {}
    dict for {key tables} [dict get $after grids] {
        dict for {table grid} $tables {
            if {$grid ne [dict get $before grids $key $table]} {
                lappend changed $key $table [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]
            }
        }
    }
    set changed
} {Y/A/positive_unate cell_rise 8 7}

test decide-two-tables {misses on two tables refine each on its own axis} {
    set other [dict replace $miss arc Y/B/positive_unate table fall_transition kind load i 2 j 3]
    set cell [ital::refine::decide [fake_cell 7 0] [list $miss $other]]
    list [llength [dict get $cell grids Y/A/positive_unate cell_rise index_2]] \
        [llength [dict get $cell grids Y/B/positive_unate fall_transition index_1]] \
        [llength [dict get $cell grids Y/B/positive_unate fall_transition index_2]] \
        [llength [dict get $cell grids Y/B/positive_unate cell_rise index_1]]
} {7 7 8 7}

test decide-point-limit-inside {fifteen points plus one is allowed} {
    dict get [ital::refine::decide [fake_cell 15 0] [list $miss]] status
} running

test decide-point-limit {sixteen points plus one leaves the cell out with its table and error} {
    set cell [ital::refine::decide [fake_cell 16 0] [list $miss]]
    list [dict get $cell status] [string match "Y/A/positive_unate cell_rise index_1 would need 17 points, more than 16*+10.00%*" [dict get $cell reason]]
} {failed 1}

test decide-pass-limit-inside {a miss after two refinement passes refines once more} {
    dict get [ital::refine::decide [fake_cell 7 2] [list $miss]] status
} running

test decide-pass-limit {a miss after three refinement passes leaves the cell out with its error} {
    set cell [ital::refine::decide [fake_cell 7 3] [list $miss]]
    list [dict get $cell status] [string match "*after 3 refinement passes*+10.00%*" [dict get $cell reason]]
} {failed 1}

test decide-never-converges {a table that misses on every pass stops at the pass limit, out with its error} {
    set cell [fake_cell 7 0]
    set passes 0
    while {[dict get $cell status] eq "running" && $passes < 10} {
        set cell [ital::refine::decide $cell [list $miss]]
        incr passes
    }
    list $passes [dict get $cell status] [llength [dict get $cell grids Y/A/positive_unate cell_rise index_1]] \
        [string match "*after 3 refinement passes, worst Y/A/positive_unate cell_rise*+10.00%*" [dict get $cell reason]]
} {4 failed 10 1}

test worst-both-orders {the worst miss is found in either order} {
    set small [dict replace $miss error_percent 3.0]
    set large [dict replace $miss error_percent -8.0]
    list [dict get [ital::refine::worst [list $small $large]] error_percent] \
         [dict get [ital::refine::worst [list $large $small]] error_percent]
} {-8.0 -8.0}

puts "char: the whole run kept when nothing changed"

# Record what ital::say prints, without changing it
proc record_say {command operation} {
    lappend ::said [lindex $command 1]
}
trace add execution ::ital::say enter record_say

proc sayings {script} {
    set ::said {}
    uplevel 1 $script
    return $::said
}

# Count the runs that kept the characterisation and the first passes that ran
proc char_kind {messages} {
    set kept [llength [lsearch -all $messages "char *: decks, netlists and models unchanged, kept *"]]
    set passes [llength [lsearch -all -regexp $messages {^pass 1\.grid: }]]
    return [list kept $kept passes $passes]
}

proc char_run {} {
    sayings {set ::outcome [ital::char::run $::corner $::cells -jobs 2]}
}

# Two ideal buffers, the second a renamed copy of the first, so that a run
# simulates a few points of each
set ::env(ITAL_BUILD) [scratch char-kept]
set corner tt_025C_1v80
set cells {ideal_buffer ideal_twin}
set header [ital::header::read [case_path deck/ideal_cells.lib] {ideal_buffer}]
dict set header cells ideal_twin [dict get $header cells ideal_buffer]
ital::header::save $header [ital::build header $corner.dict]
set buffer_text [ital::read_file [case_path deck/ideal_buffer.spice]]
ital::write_file [ital::build extracted ideal_buffer.spice] $buffer_text
ital::write_file [ital::build extracted ideal_twin.spice] [string map {ideal_buffer ideal_twin} $buffer_text]
set stamp [ital::build stamps char.$corner]
set done {{ideal_buffer done {}} {ideal_twin done {}}}

test kept-first {a first run characterises both cells and stamps the run} {
    list [char_kind [char_run]] $::outcome [file exists $stamp]
} [list {kept 0 passes 1} $done 1]

test kept-again {a second run keeps every file, runs no pass and leaves the decks} {
    set marker [ital::build decks marker]
    ital::write_file $marker "left by the test\n"
    set files [lmap name $cells {ital::build char $corner $name.csv}]
    set texts [lmap path $files {ital::read_file $path}]
    set times [lmap path $files {file mtime $path}]
    after 1100
    list [char_kind [char_run]] $::outcome [file exists $marker] \
        [expr {[lmap path $files {ital::read_file $path}] eq $texts}] \
        [expr {[lmap path $files {file mtime $path}] eq $times}]
} [list {kept 1 passes 0} $done 1 1 1]

test kept-outcome {a kept run gives each cell's status and reason from its saved dict} {
    set saved {}
    foreach name $cells reason {{first planted reason} {second planted reason}} {
        set path [ital::build char $corner $name.dict]
        dict set saved $path [ital::read_file $path]
        set summary [ital::char::load $corner $name]
        dict set summary status failed
        dict set summary reason $reason
        ital::write_file $path "$summary\n"
    }
    try {
        list [char_kind [char_run]] $::outcome
    } finally {
        dict for {path bytes} $saved {
            ital::write_file $path $bytes
        }
    }
} {{kept 1 passes 0} {{ideal_buffer failed {first planted reason}} {ideal_twin failed {second planted reason}}}}

test kept-missing-csv {a missing csv runs again and stamps again} {
    file delete [ital::build char $corner ideal_twin.csv]
    list [char_kind [char_run]] $::outcome [file exists [ital::build char $corner ideal_twin.csv]] \
        [file exists $stamp] [char_kind [char_run]]
} [list {kept 0 passes 1} $done 1 1 {kept 1 passes 0}]

test kept-missing-dict {a missing dict runs again} {
    file delete [ital::build char $corner ideal_buffer.dict]
    list [char_kind [char_run]] [file exists [ital::build char $corner ideal_buffer.dict]] [char_kind [char_run]]
} {{kept 0 passes 1} 1 {kept 1 passes 0}}

test kept-cells {another cell list runs again, and so does the first list after it} {
    set one [char_kind [sayings {set single [ital::char::run $corner ideal_buffer -jobs 2]}]]
    list $one $single [char_kind [char_run]]
} {{kept 0 passes 1} {{ideal_buffer done {}}} {kept 0 passes 1}}

test kept-header {a header dict of other bytes runs again} {
    set path [ital::build header $corner.dict]
    set bytes [ital::read_file $path]
    try {
        ital::write_file $path "$bytes\n"
        list [char_kind [char_run]] [char_kind [char_run]]
    } finally {
        ital::write_file $path $bytes
    }
} {{kept 0 passes 1} {kept 1 passes 0}}

test kept-code {a change to the code runs again, and the code restored runs again} {
    char_run
    set copy [ital::build root]
    file mkdir $copy
    foreach folder {bin tcl decks magic} {
        file copy [file join $ital::root $folder] $copy
    }
    ital::write_file [file join $copy tcl char.tcl] "[ital::read_file [file join $copy tcl char.tcl]]# changed\n"
    set saved $ital::root
    set ital::root $copy
    try {
        set changed [char_kind [char_run]]
    } finally {
        set ital::root $saved
    }
    list $changed [char_kind [char_run]] [char_kind [char_run]]
} {{kept 0 passes 1} {kept 0 passes 1} {kept 1 passes 0}}

test kept-context {a changed netlist, so a changed context key, characterises again} {
    char_run
    set before [ital::read_file [ital::build char $corner ideal_twin.csv]]
    set netlist [ital::build extracted ideal_twin.spice]
    ital::write_file $netlist "[ital::read_file $netlist]* changed\n"
    list [char_kind [char_run]] $::outcome [expr {[ital::read_file [ital::build char $corner ideal_twin.csv]] ne $before}] \
        [char_kind [char_run]]
} [list {kept 0 passes 1} $done 1 {kept 1 passes 0}]

test kept-failed {a failed run leaves no stamp, so its old files are not kept} {
    set netlist [ital::build extracted ideal_twin.spice]
    set good [ital::read_file $netlist]
    ital::write_file $netlist [string map {{E1 X VGND A VGND 1} {E1 X VGND A VGND 1
X1 A X no_such_subcircuit}} $good]
    set status [catch {char_run} message]
    set left [list [file exists $stamp] [file exists [ital::build char $corner ideal_twin.csv]] \
        [file exists [ital::build char $corner ideal_twin.dict]]]
    ital::write_file $netlist $good
    list $status [string match "*a deck failed*" $message] $left [char_kind [char_run]] $::outcome
} [list 1 1 {0 1 1} {kept 0 passes 1} $done]

trace remove execution ::ital::say enter record_say

cleanupTests
