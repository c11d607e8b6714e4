# The aged table check: its points, its bound, its reference and its inputs

source [file join [file dirname [info script]] common.tcl]

set ::env(ITAL_BUILD) [scratch check]

puts "check: the points of a table"

test axis-centres {an axis gains the centre of every interval} {
    ital::check::axis {0.01 0.03 0.07}
} {0.01 0.02 0.03 0.05 0.07}

test axis-garbled {an axis that does not rise fails} -body {
    ital::check::axis {0.01 0.03 0.02}
} -returnCodes error -match glob -result {*not strictly increasing*}

# Slews 1, 2, 4 and loads 10, 20, 40, 80: the lightest two load intervals
# reach 40, so the grid gives three slews by three loads and the centres two
# by two, and the slowest slew adds 60, 80 and the centres 15 and 30
test places-light-and-slowest {grid points and centres of the lightest two load intervals, every load and centre at the slowest slew} {
    set places [ital::check::places {1 2 4} {10 20 40 80}]
    list [llength $places] [expr {{4 60.0} in $places}] [expr {{4 15.0} in $places}] [expr {{3.0 60.0} in $places}] \
        [expr {{1.5 15.0} in $places}] [expr {{1 40} in $places}] [expr {{1 80} in $places}] [expr {{1.5 20} in $places}]
} {17 1 1 0 1 1 0 0}

test places-short-axis {a load axis of one interval gives its grid, its centres and the slowest slew's centre} {
    ital::check::places {1 2} {10 20}
} {{1 10} {1 20} {1.5 15.0} {2 10} {2 15.0} {2 20}}

puts "check: the bound"

# Against 100 ps the bound is 5 ps, and against 10 ps it is 2 ps; the time
# unit is the ns
test share-relative-edge {a value just inside 5% meets the bound and one just past it misses} {
    list [expr {[ital::check::share 0.10499 0.100 1e-9] <= 1}] [expr {[ital::check::share 0.10501 0.100 1e-9] > 1}] \
        [expr {[ital::check::share 0.09501 0.100 1e-9] <= 1}] [expr {[ital::check::share 0.09499 0.100 1e-9] > 1}]
} {1 1 1 1}

test share-absolute-edge {below 40 ps the bound is 2 ps: 1.99 ps off meets it and 2.01 ps misses} {
    list [expr {[ital::check::share 0.01199 0.010 1e-9] <= 1}] [expr {[ital::check::share 0.01201 0.010 1e-9] > 1}]
} {1 1}

test share-hand {a library 3.16 ps above ngspice's 11.30 ps is 1.58 of the bound} {
    format %.2f [ital::check::share 0.01446 0.01130 1e-9]
} 1.58

test share-negative {a negative delay is judged by the bound's absolute part} {
    format %.2f [ital::check::share -0.03764 -0.03348 1e-9]
} 2.08

test share-garbled {a figure that is not a number fails} -body {
    ital::check::share abc 0.1 1e-9
} -returnCodes error -match glob -result {*not a finite number*}

puts "check: the reference figure"

test reference-slowest {the slowest state gives the delay, and its own slew, in either order} {
    set slow {cell_fall 0.30 fall_transition 0.10}
    set fast {cell_fall 0.20 fall_transition 0.50}
    list [ital::check::reference [list 0 $slow 1 $fast] cell_fall] \
        [ital::check::reference [list 0 $fast 1 $slow] cell_fall] \
        [ital::check::reference [list 0 $slow 1 $fast] fall_transition] \
        [ital::check::reference [list 0 $fast 1 $slow] fall_transition]
} {0.30 0.30 0.10 0.10}

test reference-edge {a rising table reads the rising figures} {
    ital::check::reference {0 {cell_rise 0.4 rise_transition 0.2 cell_fall 0.9 fall_transition 0.8}} rise_transition
} 0.2

test reference-garbled {a state without a number fails} -body {
    ital::check::reference {0 {cell_rise nan rise_transition 0.2}} cell_rise
} -returnCodes error -match glob -result {*no finite number*}

puts "check: the fixed points"

proc points_file {text} {
    set path [file join $::env(ITAL_BUILD) points.csv]
    ital::write_file $path $text
    return $path
}

set columns "library,cell,output,input,sense,table,slew,load"

test fixed-read {rows after the column line are read, comments skipped} {
    set rows [ital::check::fixed_points [points_file "# note\n$columns\nlib,cell,Y,A,negative_unate,cell_fall,1.5,0.0005\n"]]
    list [llength $rows] [dict get [lindex $rows 0] table] [dict get [lindex $rows 0] load]
} {1 cell_fall 0.0005}

test fixed-shipped {the shipped fixed points read} {
    llength [ital::check::fixed_points $ital::check::points_file]
} 7

test fixed-missing {a missing file fails} -body {
    ital::check::fixed_points [file join $::env(ITAL_BUILD) none.csv]
} -returnCodes error -match glob -result {*are missing}

test fixed-columns {a file with other columns fails} -body {
    ital::check::fixed_points [points_file "library,cell\nlib,cell\n"]
} -returnCodes error -match glob -result {*does not begin with the columns*}

test fixed-short-row {a row with a field missing fails} -body {
    ital::check::fixed_points [points_file "$columns\nlib,cell,Y,A,negative_unate,cell_fall,1.5\n"]
} -returnCodes error -result "[file join $::env(ITAL_BUILD) points.csv] row 2 has 7 fields, not 8"

test fixed-garbled-number {a slew that is not a number fails} -body {
    ital::check::fixed_points [points_file "$columns\nlib,cell,Y,A,negative_unate,cell_fall,fast,0.0005\n"]
} -returnCodes error -match glob -result {*not a finite number}

test fixed-table {an unknown table fails} -body {
    ital::check::fixed_points [points_file "$columns\nlib,cell,Y,A,negative_unate,cell_delay,1.5,0.0005\n"]
} -returnCodes error -match glob -result {*names the table 'cell_delay'*}

puts "check: the written tables"

# One cell whose rising and falling tables differ at every corner
proc library_text {tables} {
    return "library (test) {
  lu_table_template (t) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (\"1, 2\");
    index_2 (\"1, 2\");
  }
  cell (\"cell_a\") {
    pin (\"A\") { direction : input; }
    pin (\"Y\") {
      direction : output;
      timing () {
        related_pin : \"A\";
        timing_sense : negative_unate;
$tables
      }
    }
  }
}
"
}

proc table_text {type values} {
    return "        $type (t) { index_1 (\"0.1, 0.5\"); index_2 (\"0.001, 0.004\"); values (\"[join [lrange $values 0 1] {, }]\", \"[join [lrange $values 2 3] {, }]\"); }"
}

test tables-read {each table of each arc reads with its own index and values} {
    set path [file join $::env(ITAL_BUILD) one.lib]
    ital::write_file $path [library_text [join [list [table_text cell_rise {1 2 3 4}] [table_text cell_fall {5 6 7 8}] \
        [table_text rise_transition {9 10 11 12}] [table_text fall_transition {13 14 15 16}]] \n]]
    set tables [ital::check::library_tables $path]
    set fall [dict get $tables cell_a Y/A/negative_unate cell_fall]
    list [dict keys $tables] [dict get $fall index_1] [dict get $fall values] \
        [format %.4g [ital::table::interpolate [dict get $fall index_1] [dict get $fall index_2] [dict get $fall values] 0.3 0.0025]]
} {cell_a {0.1 0.5} {{5.0 6.0} {7.0 8.0}} 6.5}

test tables-missing-table {an arc without one of its four tables fails} -body {
    set path [file join $::env(ITAL_BUILD) three.lib]
    ital::write_file $path [library_text [join [list [table_text cell_rise {1 2 3 4}] [table_text cell_fall {5 6 7 8}] \
        [table_text rise_transition {9 10 11 12}]] \n]]
    ital::check::library_tables $path
} -returnCodes error -match glob -result {*no fall_transition group*}

test tables-missing-library {a library that is not there fails} -body {
    ital::check::library_tables [file join $::env(ITAL_BUILD) none.lib]
} -returnCodes error -match glob -result {*is missing; run ital scale first}

cleanupTests
