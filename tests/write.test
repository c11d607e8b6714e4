# Fresh library writer: cells that passed, and only those

source [file join [file dirname [info script]] common.tcl]

set ::env(ITAL_BUILD) [scratch write]
set corner tt_025C_1v80
set header [ital::header::read [case_path deck/ideal_cells.lib] {ideal_buffer ideal_half_adder}]
ital::header::save $header [ital::build header $corner.dict]

# Summaries as ital char leaves them, with tables whose entries all differ
# cell_rise was refined to a slew midpoint, so it has a grid of its own
set grid {index_1 {0.06 1.5} index_2 {0.001 0.01}}
set refined {index_1 {0.06 0.78 1.5} index_2 {0.001 0.01}}
set tables [dict create \
    cell_rise {{0.011 0.012} {0.0125 0.0135} {0.013 0.014}} cell_fall {{0.021 0.022} {0.023 0.024}} \
    rise_transition {{0.031 0.032} {0.033 0.034}} fall_transition {{0.041 0.042} {0.043 0.044}} \
    shared 0 picked [dict create cell_rise {{{0 0} {0 0}} {{0 0} {0 0}} {{0 0} {0 0}}} \
        cell_fall {{{0 0} {0 0}} {{0 0} {0 0}}} rise_transition {{{0 0} {0 0}} {{0 0} {0 0}}} \
        fall_transition {{{0 0} {0 0}} {{0 0} {0 0}}}]]
set grids [dict create cell_rise $refined cell_fall $grid rise_transition $grid fall_transition $grid]
set buffer [dict create cell ideal_buffer corner $corner status done reason "" passes 2 refinements 1 \
    grid [dict create X $grid] misses {} capacitance {A {rise 0.0021 fall 0.0019 mean 0.002}} \
    arcs [list [dict create output X input A sense positive_unate states {{}} initial 0 \
        key X/A/positive_unate grids $grids tables $tables]]]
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
} {{{"0.011, 0.012"} {"0.0125, 0.0135"} {"0.013, 0.014"}} {{"0.021, 0.022"} {"0.023, 0.024"}} {{"0.031, 0.032"} {"0.033, 0.034"}} {{"0.041, 0.042"} {"0.043, 0.044"}}}

test write-table-grids {a refined table carries its own index and template, the others the output's} {
    set timing [ital::liberty::child [ital::liberty::child [ital::liberty::cell $library ideal_buffer] pin X] timing]
    set result {}
    foreach type {cell_rise cell_fall} {
        set table [ital::liberty::child $timing $type]
        lappend result [ital::liberty::name $table] [ital::liberty::complex_args $table index_1]
    }
    lappend result [lsort [lmap template [ital::liberty::groups $library lu_table_template] {ital::liberty::name $template}]]
} {ital_delay_3_2 {{"0.06, 0.78, 1.5"}} ital_delay_2_2 {{"0.06, 1.5"}} {ital_delay_2_2 ital_delay_3_2 ital_driver_ramp}}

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

test write-max-transition {default_max_transition is the largest slew of the tables, not the kit's limit} {
    ital::liberty::attribute $library default_max_transition
} 1.5

puts "order of timing groups"

set both {{output X input A sense positive_unate} {output X input A sense negative_unate} {output X input B sense positive_unate}}

test order-kit-negative-first {the kit's order of senses wins over the function's} {
    set interface {senses {X {{A negative_unate} {A positive_unate} {B positive_unate}}}}
    lmap arc [ital::write::kit_order $interface X $both] {dict get $arc sense}
} {negative_unate positive_unate positive_unate}

test order-kit-positive-first {the same arcs follow the kit in the other order too} {
    set interface {senses {X {{A positive_unate} {A negative_unate} {B positive_unate}}}}
    lmap arc [ital::write::kit_order $interface X [lreverse $both]] {list [dict get $arc input] [dict get $arc sense]}
} {{A positive_unate} {A negative_unate} {B positive_unate}}

test order-not-in-kit {an arc the kit lacks follows the kit's, in the function's order} {
    set interface {senses {X {{B positive_unate}}}}
    lmap arc [ital::write::kit_order $interface X $both] {list [dict get $arc input] [dict get $arc sense]}
} {{B positive_unate} {A positive_unate} {A negative_unate}}

test order-other-output {only the output's own arcs are written under it} {
    llength [ital::write::kit_order {} Y $both]
} 0

puts "write the driver waveform"

# Time at which the waveform a cell names for DIRECTION reaches VOLTAGE at SLEW
proc ramp_time {library direction slew voltage} {
    set name [ital::liberty::attribute [ital::liberty::cell $library ideal_buffer] driver_waveform_$direction]
    foreach group [ital::liberty::groups $library normalized_driver_waveform] {
        if {[ital::liberty::attribute $group driver_waveform_name] ne $name} {
            continue
        }
        set lists [lmap index {index_1 index_2} {
            ital::liberty::numbers [lindex [ital::liberty::complex_args $group $index] 0]
        }]
        set rows [lmap raw [ital::liberty::complex_args $group values] {ital::liberty::numbers $raw}]
        set row [lsearch -exact -real [lindex $lists 0] $slew]
        set column [lsearch -exact -real [lindex $lists 1] $voltage]
        return [lindex $rows $row $column]
    }
    error "no normalized_driver_waveform named $name"
}

# Write the buffer at CORNER with header numbers changed; an empty value drops the number
proc write_variant {corner changes} {
    set header $::header
    dict for {name value} $changes {
        if {$value eq ""} {
            dict unset header numbers $name
            continue
        }
        dict set header numbers $name $value
        dict set header header_attributes [lmap statement [dict get $header header_attributes] {
            expr {[lindex $statement 1] eq $name ? [ital::liberty::simple $name $value] : $statement}
        }]
    }
    ital::header::save $header [ital::build header $corner.dict]
    ital::write_file [ital::build char $corner ideal_buffer.dict] "[dict replace $::buffer corner $corner]\n"
    return [ital::write::fresh $corner ideal_buffer]
}

test write-driver-groups {the header holds the conditions and ITAL's ramp, and no kit waveform} {
    set text [ital::read_file [dict get $outcome path]]
    list [lmap group [lrange [ital::liberty::groups $library] 0 3] {
            list [ital::liberty::type $group] [ital::liberty::name $group]
        }] \
        [lmap name {variable_1 variable_2} {
            ital::liberty::attribute [ital::liberty::child $library lu_table_template ital_driver_ramp] $name
        }] \
        [regexp {driver_waveform_template|"ramp"} $text]
} {{{operating_conditions tt_025C_1v80} {lu_table_template ital_driver_ramp} {normalized_driver_waveform ital_driver_ramp} {lu_table_template ital_delay_2_2}} {input_net_transition normalized_voltage} 0}

test write-driver-ramp {slew 1.5 at 20 to 80 percent with derate 1 is a ramp of 2.5 from rail to rail} {
    set waveform [ital::liberty::child $library normalized_driver_waveform ital_driver_ramp]
    list [ital::liberty::attribute $waveform driver_waveform_name] \
        [ital::liberty::attribute [ital::liberty::cell $library ideal_buffer] driver_waveform_rise] \
        [ital::liberty::attribute [ital::liberty::cell $library ideal_buffer] driver_waveform_fall] \
        [ital::liberty::complex_args $waveform index_1] [ital::liberty::complex_args $waveform index_2] \
        [ramp_time $library rise 1.5 0.5] [ramp_time $library rise 1.5 1] [ramp_time $library fall 0.06 1]
} {ital_ramp ital_ramp ital_ramp {{"0.06, 1.5"}} {{"0, 0.5, 1"}} 1.25 2.5 0.1}

test write-driver-edges {fall thresholds of 10 and 90 percent give a fall waveform of their own} {
    set variant [ital::liberty::read [dict get [write_variant split_edges {
        slew_lower_threshold_pct_fall 10.0 slew_upper_threshold_pct_fall 90.0
    }] path]]
    list [lmap direction {rise fall} {
            ital::liberty::attribute [ital::liberty::cell $variant ideal_buffer] driver_waveform_$direction
        }] \
        [ramp_time $variant rise 1.5 0.5] [ramp_time $variant rise 1.5 1] \
        [ramp_time $variant fall 1.5 0.5] [ramp_time $variant fall 1.5 1]
} {{ital_ramp_rise ital_ramp_fall} 1.25 2.5 0.9375 1.875}

test write-driver-derate {a slew derate of 0.5 halves the ramp} {
    set variant [ital::liberty::read [dict get [write_variant half_derate {slew_derate_from_library 0.5}] path]]
    list [ramp_time $variant rise 1.5 1] [ramp_time $variant fall 0.06 0.5]
} {1.25 0.025}

test write-driver-missing {a missing slew threshold fails naming it} -body {
    write_variant no_threshold {slew_upper_threshold_pct_fall ""}
} -returnCodes error -result {header numbers have no slew_upper_threshold_pct_fall, which the fall ramp needs}

test write-driver-old-header {a header dict that keeps the kit's waveform fails} -body {
    set old $header
    dict lappend old header_groups [ital::liberty::group normalized_driver_waveform {driver_waveform_template} {} {}]
    ital::header::save $old [ital::build header old_header.dict]
    ital::write::fresh old_header ideal_buffer
} -returnCodes error -match glob -result {*keeps the kit's normalized_driver_waveform driver_waveform_template; rebuild it with bin/ital header -corner old_header}

test write-driver-readers {OpenSTA and Yosys read both waveform forms with no warning} -body {
    concat [ital::readback::reader_messages [dict get $outcome path] [scratch write_readers]] \
        [ital::readback::reader_messages [ital::write::path split_edges] [scratch write_readers]]
} -result {}

test write-nothing {a corner where no cell passed fails} -body {
    ital::write::fresh $corner {ideal_half_adder}
} -returnCodes error -match glob -result {*no cell of ideal_half_adder passed*}

test write-missing {a cell never characterised fails} -body {
    ital::write::fresh $corner {ideal_buffer ideal_inverter}
} -returnCodes error -match glob -result {*no characterisation of ideal_inverter*}

cleanupTests
