# Input capacitance and slew against a hand calculation on an ideal buffer

source [file join [file dirname [info script]] common.tcl]

# The ideal buffer's input is a 2 fF capacitor and its output copies the input,
# so charge over swing is 2 fF, the delay is zero and the output slew is the input slew.
set ::env(ITAL_BUILD) [scratch capacitance]
set header [ital::header::read [case_path deck/ideal_cells.lib] {ideal_buffer}]
file mkdir [ital::build extracted]
file copy [case_path deck/ideal_buffer.spice] [ital::build extracted ideal_buffer.spice]

puts "simulate the ideal buffer on its 2 by 2 grid"
set cell [ital::char::prepare tt_025C_1v80 ideal_buffer $header]
ital::char::simulate [dict create ideal_buffer $cell] \
    [dict create ideal_buffer [ital::char::grid_points $cell]] 1.grid 2
set arc [lindex [dict get $cell arcs] 0]
dict set cell tables [dict get $cell arc_keys] [ital::char::arc_tables $cell $arc [dict get $cell arc_keys]]
set tables [dict get $cell tables [dict get $cell arc_keys]]
set capacitance [ital::char::capacitance $cell]

test capacitance-rise {rise capacitance is 2 fF within 1%} {
    expr {abs([dict get $capacitance A rise] - 0.002) < 0.00002}
} 1

test capacitance-fall {fall capacitance is 2 fF within 1%} {
    expr {abs([dict get $capacitance A fall] - 0.002) < 0.00002}
} 1

test capacitance-mean {the mean of rise and fall is 2 fF within 1%} {
    expr {abs([dict get $capacitance A mean] - 0.002) < 0.00002}
} 1

# Write charges of -5.4 fC on the rise and 1.8 fC on the fall into the first
# point's result. Over the 1.8 V swing they are 3 fF and 1 fF, 0.003 and 0.001
# in the library's pF, and their mean is 0.002.
test capacitance-unequal {rise, fall and mean from unequal charges written into a cached result} -body {
    set path [ital::build points [ital::char::hash [dict get $cell context] [ital::char::make_point $arc 0 0.06 0.001 0]].txt]
    set saved [ital::read_file $path]
    try {
        set text [regsub -line {^charge_rise .*$} $saved {charge_rise -5.4e-15}]
        ital::write_file $path [regsub -line {^charge_fall .*$} $text {charge_fall 1.8e-15}]
        set unequal [dict get [ital::char::capacitance $cell] A]
    } finally {
        ital::write_file $path $saved
    }
    lmap key {rise fall mean} {format %.9g [dict get $unequal $key]}
} -result {0.003 0.001 0.002}

test slew-copies-input {every output slew equals its input slew within 0.5%} {
    set worst 0
    foreach table {rise_transition fall_transition} {
        foreach row [dict get $tables $table] slew {0.06 0.6} {
            foreach value $row {
                set worst [expr {max($worst, abs($value - $slew) / $slew)}]
            }
        }
    }
    expr {$worst < 0.005}
} 1

test delay-zero {every delay is zero within 0.1 ps} {
    set worst 0
    foreach table {cell_rise cell_fall} {
        foreach row [dict get $tables $table] {
            foreach value $row {
                set worst [expr {max($worst, abs($value))}]
            }
        }
    }
    expr {$worst < 0.0001}
} 1

test capacitance-no-charge {a pin that draws no charge fails} -body {
    set values [ital::run::result [ital::char::hash [dict get $cell context] \
        [ital::char::make_point $arc 0 0.06 0.001 0]]]
    set path [ital::build points [ital::char::hash [dict get $cell context] [ital::char::make_point $arc 0 0.06 0.001 0]].txt]
    ital::write_file $path [string map [list "charge_rise [dict get $values charge_rise]" "charge_rise 0"] [ital::read_file $path]]
    ital::char::capacitance $cell
} -returnCodes error -match glob -result {*draws no charge*}

cleanupTests
