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

test rows-listed-any-configuration {a row of any configuration lists the cell, and one of another cell, corner or form does not} -body {
    set cell sky130_fd_sc_hd__inv_1
    list [ital::char::listed_out [list aged:liberty:$cell/tt_025C_1v80/present] $cell tt_025C_1v80] \
        [ital::char::listed_out [list release:liberty:$cell/tt_025C_1v80/present] $cell tt_025C_1v80] \
        [ital::char::listed_out [list aged:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present] $cell tt_025C_1v80] \
        [ital::char::listed_out [list aged:liberty:$cell/tt_025C_1v80_dvth060/present] $cell tt_025C_1v80] \
        [ital::char::listed_out [list x:aged:liberty:$cell/tt_025C_1v80/present :liberty:$cell/tt_025C_1v80/present] $cell tt_025C_1v80]
} -result {1 1 0 0 0}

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

# The centre check of a 2x2 table with the simulated RANGE
proc centre_check {table range} {
    list [list 0 0 0.02 0.002 [dict create $table $range]]
}

# Centre of the table is the mean of its corners: 0.175 ns
test check-just-past {a centre 2.6% off the table misses} {
    set value [expr {0.175 / 1.026}]
    llength [ital::refine::compare A $grid $tables [centre_check cell_rise [list $value $value]] $bound]
} 1

test check-just-under {a centre 2.4% off the table does not miss} {
    set value [expr {0.175 / 1.024}]
    llength [ital::refine::compare A $grid $tables [centre_check cell_rise [list $value $value]] $bound]
} 0

test check-below-absolute {3% but under 1 ps does not miss} {
    set small {cell_rise {{0.010 0.020} {0.014 0.026}}}
    set value [expr {0.0175 / 1.03}]
    llength [ital::refine::compare A $grid $small [centre_check cell_rise [list $value $value]] 0.001]
} 0

test check-both-signs {a table too fast and one too slow both miss} {
    list [llength [ital::refine::compare A $grid $tables [centre_check cell_rise {0.185 0.185}] $bound]] \
         [llength [ital::refine::compare A $grid $tables [centre_check cell_rise {0.165 0.165}] $bound]]
} {1 1}

test check-error-sign {the error is table minus ngspice, over ngspice} {
    set miss [lindex [ital::refine::compare A $grid $tables [centre_check cell_rise {0.2 0.2}] $bound] 0]
    format %.3f [dict get $miss error_percent]
} -12.500

test check-slew-inside-range {a slew between two states' slews does not miss} {
    set slews {rise_transition {{0.050 0.060} {0.070 0.090}}}
    llength [ital::refine::compare A $grid $slews [centre_check rise_transition {0.060 0.075}] $bound]
} 0

test check-slew-above-range {a slew 3% above the slowest state's range misses} {
    set slews {rise_transition {{0.050 0.060} {0.070 0.090}}}
    llength [ital::refine::compare A $grid $slews [centre_check rise_transition [list 0.060 [expr {0.0675 / 1.03}]]] $bound]
} 1

test check-slew-below-range {a slew 3% below the range misses against its low end} {
    set slews {rise_transition {{0.050 0.060} {0.070 0.090}}}
    set low [expr {0.0675 / 0.97}]
    set miss [lindex [ital::refine::compare A $grid $slews [centre_check rise_transition [list $low 0.09]] $bound] 0]
    format %.6f [dict get $miss simulated]
} [format %.6f [expr {0.0675 / 0.97}]]

puts "bends and refinement"

# A quadratic through 0, 1 and 4 at 0, 1 and 2 is x^2, which at 0.5 gives
# 0.25 against the line's 0.5, and at 1.5 gives 2.25 against 2.5
test bend-hand {the quadratic's departure from the line at a midpoint, against a hand calculation} {
    list [ital::refine::bend {0 1 2} {0 1 4} 0] [ital::refine::bend {0 1 2} {0 1 4} 1]
} {-0.25 -0.25}

# On 0, 1, 3 with values 0, 1, 9 (x^2) the first interval's midpoint 0.5
# gives 0.25 against 0.5
test bend-uneven {an uneven axis gives the quadratic's own midpoint value} {
    format %.6f [ital::refine::bend {0 1 3} {0 1 9} 0]
} -0.250000

# The interval 1 to 2 of x^3 has the windows 0,1,2 and 1,2,3: at 1.5 the
# first quadratic, 3x^2 - 2x, gives 3.75 and the second, 6x^2 - 11x + 6,
# gives 3.0, against the line's 4.5
test bend-larger-window {the window that departs more from the line counts, in either order} {
    list [ital::refine::bend {0 1 2 3} {0 1 8 27} 1] [ital::refine::bend {0 1 2 3} [lreverse {27 8 1 0}] 1]
} {-1.5 -1.5}

test bend-two-points {an axis of two points gives no estimate} {
    ital::refine::bend {0 1} {3 5} 0
} 0.0

# A 3x3 table, bent along the slews only in its first row pair
set bent_grid {index_1 {0 1 2} index_2 {0 1 2}}
set bent_rows {{0 1 2} {1 2 3} {4 5 6}}

test bends-axes {a table bent along its slews gives a slew bend and no load bend} {
    set bends [ital::refine::bends $bent_grid $bent_rows 0 0]
    list [format %.3f [dict get $bends slew_error]] [format %.3f [dict get $bends load_error]]
} {-0.250 0.000}

test bends-transposed {the same table transposed gives the load bend} {
    set rows {{0 1 4} {1 2 5} {2 3 6}}
    set bends [ital::refine::bends $bent_grid $rows 0 0]
    list [format %.3f [dict get $bends slew_error]] [format %.3f [dict get $bends load_error]]
} {0.000 -0.250}

test check-carries-bends {a missed centre carries the table's bend along each axis} {
    set checks [list [list 0 0 0.5 0.5 [dict create cell_rise {0.5 0.5}]]]
    set miss [lindex [ital::refine::compare A $bent_grid [dict create cell_rise $bent_rows] $checks 0.001] 0]
    list [format %.3f [dict get $miss slew_error]] [format %.3f [dict get $miss load_error]] \
        [ital::refine::refinements [list $miss]]
} {-0.250 0.000 {index_1 0 index_2 {}}}

test refine-both-equal {a centre whose axes bend alike splits both} {
    ital::refine::refinements [list [dict create i 1 j 3 slew_error -1.5 load_error 1.5]]
} {index_1 1 index_2 3}

test refine-slew-bent {a centre whose slews bend more splits the slew axis only} {
    ital::refine::refinements [list [dict create i 1 j 3 slew_error -2.0 load_error 0.5]]
} {index_1 1 index_2 {}}

test refine-load-bent {a centre whose loads bend more splits the load axis only} {
    ital::refine::refinements [list [dict create i 1 j 3 slew_error 0.5 load_error -2.0]]
} {index_1 {} index_2 3}

test refine-unweighed {a centre without its bends is an error} -body {
    ital::refine::refinements [list [dict create arc Y/A/positive_unate table cell_rise i 1 j 3]]
} -returnCodes error -result {the centre 1,3 of Y/A/positive_unate cell_rise carries no bend estimates}

puts "check points"

test check-states-corners {a centre takes the states picked at its four corners, each once} {
    list [ital::refine::check_states {{0 1 0} {2 1 2} {0 0 0}} {0 0}] \
        [ital::refine::check_states {{0 1 0} {2 1 2} {0 0 0}} {1 1}] \
        [ital::refine::check_states {{0 1 0} {2 1 2} {0 0 0}} {0 1}]
} {{0 1 2} {0 1 2} {0 1 2}}

test check-states-one {a centre whose corners agree takes one state} {
    ital::refine::check_states {{3 3} {3 3}} {0 0}
} 3

# A cell of one arc on a 2x2 grid whose rise tables pick state 0 and fall
# tables state 1 everywhere, except one fall corner that picks state 0
proc plan_cell {rise_grid fall_grid} {
    set key Y/A/positive_unate
    set cell [dict create arc_keys [list $key]]
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        set grid [expr {[string match *rise* $table] ? $rise_grid : $fall_grid}]
        dict set cell grids $key $table $grid
        set picked [expr {[string match *rise* $table] ? {{0 0} {0 0}} : {{1 1} {1 0}}}]
        if {[llength [dict get $grid index_1]] == 3} {
            set picked [expr {[string match *rise* $table] ? {{0 0} {0 0} {0 0}} : {{1 1} {1 0} {1 1}}}]
        }
        dict set cell tables $key picked $table $picked
    }
    return $cell
}

test plan-shared {on a shared grid, a state both edges pick runs both edges and the others their own} {
    set grid {index_1 {0.01 0.03} index_2 {0.001 0.003}}
    ital::refine::plan [plan_cell $grid $grid]
} {Y/A/positive_unate {0 {{0.02 0.002} {rise fall}} 1 {{0.02 0.002} fall}}}

test plan-own-grids {on grids of their own, each edge's centres run that edge alone, once for both its tables} {
    ital::refine::plan [plan_cell {index_1 {0.01 0.03} index_2 {0.001 0.003}} {index_1 {0.01 0.03 0.05} index_2 {0.001 0.003}}]
} {Y/A/positive_unate {0 {{0.02 0.002} {rise fall} {0.04 0.002} fall} 1 {{0.02 0.002} fall {0.04 0.002} fall}}}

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
set miss [dict create arc Y/A/positive_unate table cell_rise i 0 j 0 \
    slew 0.015 load 0.01 table_value 0.11 simulated 0.1 error_percent 10.0 slew_error -0.01 load_error 0.0]

test decide-done {no miss finishes the cell} {
    dict get [ital::refine::decide [fake_cell 7 0] {}] status
} done

test decide-refines {a miss under the limits refines the grid} {
    set cell [ital::refine::decide [fake_cell 7 0] [list $miss]]
    list [dict get $cell status] [dict get $cell refinements] [llength [dict get $cell grids Y/A/positive_unate cell_rise index_1]]
} {running 1 8}

test decide-one-table {a miss on one table of one arc adds its point to the two tables of its edge only} {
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
} {Y/A/positive_unate cell_rise 8 7 Y/A/positive_unate rise_transition 8 7}

test decide-two-tables {misses on two tables refine each edge on its own axis} {
    set other [dict replace $miss arc Y/B/positive_unate table fall_transition i 2 j 3 slew_error 0.0 load_error 0.02]
    set cell [ital::refine::decide [fake_cell 7 0] [list $miss $other]]
    list [llength [dict get $cell grids Y/A/positive_unate cell_rise index_2]] \
        [llength [dict get $cell grids Y/B/positive_unate fall_transition index_1]] \
        [llength [dict get $cell grids Y/B/positive_unate fall_transition index_2]] \
        [llength [dict get $cell grids Y/B/positive_unate cell_fall index_2]] \
        [llength [dict get $cell grids Y/B/positive_unate cell_rise index_1]]
} {7 7 8 8 7}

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

# Count the cells whose characterisation was kept and those that ran a first pass
proc char_kind {messages} {
    set kept [llength [lsearch -all $messages "char * *: decks, netlists and models unchanged, kept *"]]
    set passes [llength [lsearch -all -regexp $messages {^pass 1\.grid: }]]
    return [list kept $kept passes $passes]
}

proc char_run {} {
    sayings {set ::outcome [ital::char::run $::corner $::cells -jobs 2]}
}

# Two ideal buffers, the second a renamed copy of the first, so that a run
# simulates a few points of each, each cell in a process of its own
set ::env(ITAL_BUILD) [scratch char-kept]
set corner tt_025C_1v80
set cells {ideal_buffer ideal_twin}
set header [ital::header::read [case_path deck/ideal_cells.lib] {ideal_buffer}]
dict set header cells ideal_twin [dict get $header cells ideal_buffer]
ital::header::save $header [ital::build header $corner.dict]
set buffer_text [ital::read_file [case_path deck/ideal_buffer.spice]]
ital::write_file [ital::build extracted ideal_buffer.spice] $buffer_text
ital::write_file [ital::build extracted ideal_twin.spice] [string map {ideal_buffer ideal_twin} $buffer_text]
set stamps [lmap name $cells {ital::build stamps char.$corner.$name}]
set done {{ideal_buffer done {}} {ideal_twin done {}}}

test kept-first {a first run characterises both cells and stamps each} {
    list [char_kind [char_run]] $::outcome [lmap path $stamps {file exists $path}]
} [list {kept 0 passes 2} $done {1 1}]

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
} [list {kept 2 passes 0} $done 1 1 1]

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
} {{kept 2 passes 0} {{ideal_buffer failed {first planted reason}} {ideal_twin failed {second planted reason}}}}

test kept-missing-csv {a missing csv runs that cell again and stamps it again} {
    file delete [ital::build char $corner ideal_twin.csv]
    list [char_kind [char_run]] $::outcome [file exists [ital::build char $corner ideal_twin.csv]] \
        [file exists [lindex $stamps 1]] [char_kind [char_run]]
} [list {kept 1 passes 1} $done 1 1 {kept 2 passes 0}]

test kept-missing-dict {a missing dict runs that cell again} {
    file delete [ital::build char $corner ideal_buffer.dict]
    list [char_kind [char_run]] [file exists [ital::build char $corner ideal_buffer.dict]] [char_kind [char_run]]
} {{kept 1 passes 1} 1 {kept 2 passes 0}}

test kept-cells {a cell run alone keeps its stamp, and so does the list after it} {
    set one [char_kind [sayings {set single [ital::char::run $corner ideal_buffer -jobs 2]}]]
    list $one $single [char_kind [char_run]]
} {{kept 1 passes 0} {{ideal_buffer done {}}} {kept 2 passes 0}}

test kept-header {a header dict of other bytes runs every cell again} {
    set path [ital::build header $corner.dict]
    set bytes [ital::read_file $path]
    try {
        ital::write_file $path "$bytes\n"
        list [char_kind [char_run]] [char_kind [char_run]]
    } finally {
        ital::write_file $path $bytes
    }
} {{kept 0 passes 2} {kept 2 passes 0}}

test kept-code {a change to the code runs again, and the code restored runs again} {
    char_run
    set copy [ital::build root]
    file mkdir $copy
    foreach folder {bin tcl decks magic} {
        file copy [file join $ital::root $folder] $copy
    }
    ital::write_file [file join $copy tcl char char.tcl] "[ital::read_file [file join $copy tcl char char.tcl]]# changed\n"
    set saved $ital::root
    set ital::root $copy
    try {
        set changed [char_kind [char_run]]
    } finally {
        set ital::root $saved
    }
    list $changed [char_kind [char_run]] [char_kind [char_run]]
} {{kept 0 passes 2} {kept 0 passes 2} {kept 2 passes 0}}

test kept-context {a changed netlist, so a changed context key, characterises that cell again} {
    char_run
    set before [ital::read_file [ital::build char $corner ideal_twin.csv]]
    set netlist [ital::build extracted ideal_twin.spice]
    ital::write_file $netlist "[ital::read_file $netlist]* changed\n"
    list [char_kind [char_run]] $::outcome [expr {[ital::read_file [ital::build char $corner ideal_twin.csv]] ne $before}] \
        [char_kind [char_run]]
} [list {kept 1 passes 1} $done 1 {kept 2 passes 0}]

test kept-failed {a failed run leaves no stamp, so its old files are not kept} {
    set netlist [ital::build extracted ideal_twin.spice]
    set good [ital::read_file $netlist]
    ital::write_file $netlist [string map {{E1 X VGND A VGND 1} {E1 X VGND A VGND 1
X1 A X no_such_subcircuit}} $good]
    set said [sayings {set status [catch {char_run} message]}]
    set left [list [file exists [lindex $stamps 1]] [file exists [ital::build char $corner ideal_twin.csv]] \
        [file exists [ital::build char $corner ideal_twin.dict]]]
    ital::write_file $netlist $good
    list $status [string match "*characterisation of a cell at $corner failed*" $message] \
        [llength [lsearch -all $said "*a deck failed*"]] $left [char_kind [char_run]] $::outcome
} [list 1 1 1 {0 1 1} {kept 1 passes 1} $done]

test dispatch-makefile {the cells run under one make, each as a recursive job of its own} {
    set text [ital::read_file [ital::build char $corner fresh.mk]]
    list [regexp -all -line {^\t\+@\S+/bin/ital cell -corner tt_025C_1v80 -cell \S+ -stage fresh -jobs 2$} $text] \
        [regexp -line {^all: fresh.ideal_buffer fresh.ideal_twin$} $text]
} {2 1}

test parallel-job-server {make takes the slots of a job server it runs under, and its own -j otherwise} {
    set saved [array get ::env MAKEFLAGS]
    try {
        unset -nocomplain ::env(MAKEFLAGS)
        set alone [ital::char::parallel 3]
        set ::env(MAKEFLAGS) " -j4 --jobserver-auth=fifo:/tmp/GMfifo1"
        set under [ital::char::parallel 3]
        set ::env(MAKEFLAGS) " -k"
        set other [ital::char::parallel 3]
    } finally {
        unset -nocomplain ::env(MAKEFLAGS)
        array set ::env $saved
    }
    list $alone $under $other
} {{-j 3} {} {-j 3}}

trace remove execution ::ital::say enter record_say

cleanupTests
