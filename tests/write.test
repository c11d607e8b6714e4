# Fresh library writer: cells that passed, and only those

source [file join [file dirname [info script]] common.tcl]

set ::env(ITAL_BUILD) [scratch write]
set corner tt_025C_1v80
set header [ital::header::read [case_path deck/ideal_cells.lib] {ideal_buffer ideal_half_adder}]
ital::header::save $header [ital::build header $corner.dict]

# Summaries as ital char leaves them, with tables whose entries all differ
set grid {index_1 {0.06 0.6} index_2 {0.001 0.01}}
set tables [dict create \
    cell_rise {{0.011 0.012} {0.013 0.014}} cell_fall {{0.021 0.022} {0.023 0.024}} \
    rise_transition {{0.031 0.032} {0.033 0.034}} fall_transition {{0.041 0.042} {0.043 0.044}} \
    shared 0 picked {{{0 0} {0 0}} {{0 0} {0 0}}}]
set buffer [dict create cell ideal_buffer corner $corner status done reason "" passes 1 refinements 0 \
    grid [dict create X $grid] misses {} capacitance {A {rise 0.0021 fall 0.0019 mean 0.002}} \
    arcs [list [dict create output X input A sense positive_unate states {{}} initial 0 \
        key X/A/positive_unate tables $tables]]]
set adder [dict create cell ideal_half_adder corner $corner status failed \
    reason "still misses after 3 refinement passes, worst SUM/A/positive_unate cell_rise (+4.00%)" \
    passes 4 refinements 3 grid [dict create COUT $grid SUM $grid] misses {} arcs {}]
ital::write_file [ital::build char $corner ideal_buffer.dict] "$buffer\n"
ital::write_file [ital::build char $corner ideal_half_adder.dict] "$adder\n"

puts "write the library"
set outcome [ital::write::fresh $corner {ideal_buffer ideal_half_adder}]
set library [ital::liberty::read [dict get $outcome path]]

test write-left-out {a cell that missed is left out and named with its reason} {
    list [lmap cell [ital::liberty::groups $library cell] {ital::liberty::name $cell}] \
         [lindex [dict get $outcome left_out] 0 0] \
         [string match "*+4.00%*" [lindex [dict get $outcome left_out] 0 1]]
} {ideal_buffer ideal_half_adder 1}

test write-tables {each table keeps its own rows in order, in the library's units} {
    set timing [ital::liberty::child [ital::liberty::child [ital::liberty::cell $library ideal_buffer] pin X] timing]
    lmap type {cell_rise cell_fall rise_transition fall_transition} {
        ital::liberty::complex_args [ital::liberty::child $timing $type] values
    }
} {{{"0.011, 0.012"} {"0.013, 0.014"}} {{"0.021, 0.022"} {"0.023, 0.024"}} {{"0.031, 0.032"} {"0.033, 0.034"}} {{"0.041, 0.042"} {"0.043, 0.044"}}}

test write-capacitance {rise, fall and mean capacitance land on their own attributes} {
    set pin [ital::liberty::child [ital::liberty::cell $library ideal_buffer] pin A]
    lmap name {rise_capacitance fall_capacitance capacitance} {ital::liberty::attribute $pin $name}
} {0.0021 0.0019 0.002}

test write-arc {the timing group names its pin and sense; max_capacitance is the largest load} {
    set pin [ital::liberty::child [ital::liberty::cell $library ideal_buffer] pin X]
    set timing [ital::liberty::child $pin timing]
    list [ital::liberty::attribute $timing related_pin] [ital::liberty::attribute $timing timing_sense] \
         [ital::liberty::attribute $pin max_capacitance] [ital::liberty::attribute $pin function]
} {A positive_unate 0.01 A}

test write-no-kit-numbers {the library holds no kit leakage, power or default pin capacitance} {
    regexp {leakage_power\s*\(|cell_leakage_power|internal_power|default_\w*_pin_cap|default_leakage} [ital::read_file [dict get $outcome path]]
} 0

test write-split {the library is also split per cell under the limit, and joins back equal} {
    set folder [dict get $outcome split]
    list [lsort [glob -tails -directory [file join $folder cells] *]] \
        [expr {[file size [file join $folder cells ideal_buffer.lib]] <= $ital::liberty::split_limit}] \
        [dict get [ital::liberty::compare $library [ital::liberty::parse [ital::liberty::join_split $folder]]] differences]
} {ideal_buffer.lib 1 0}

test write-nothing {a corner where no cell passed fails} -body {
    ital::write::fresh $corner {ideal_half_adder}
} -returnCodes error -match glob -result {*no cell of ideal_half_adder passed*}

test write-missing {a cell never characterised fails} -body {
    ital::write::fresh $corner {ideal_buffer ideal_inverter}
} -returnCodes error -match glob -result {*no characterisation of ideal_inverter*}

cleanupTests
