# Kit header reader tests

source [file join [file dirname [info script]] common.tcl]

set ::buf sky130_fd_sc_hd__buf_8
set ::a2bb sky130_fd_sc_hd__a2bb2oi_1

# Expect an ITAL error and return its message
proc ital_error {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "ITAL"} {
        return "not an ITAL error: $message"
    }
    return $message
}

# Cut one cell from the kit text
proc kit_cell_text {name} {
    set start [string first "cell (\"$name\")" $::kit_text]
    if {$start < 0} {
        error "cell $name not found in the kit text"
    }
    set end [string first "\n    cell (" $::kit_text $start]
    return [string range $::kit_text $start $end]
}

# Write a variant of the small library
proc small_variant {name map} {
    set text [ital::read_file [case_path liberty/small_library.lib]]
    foreach {old new} $map {
        set found [regexp -all -- ***=$old $text]
        if {$found != 1} {
            error "variant $name: '$old' occurs $found times in the small library"
        }
    }
    set path [file join [scratch header_$name] $name.lib]
    ital::write_file $path [string map $map $text]
    return $path
}

proc small_header {{path ""}} {
    if {$path eq ""} {
        set path [case_path liberty/small_library.lib]
    }
    return [ital::header::read $path small_inverter]
}

puts "header: the kit's tt_025C_1v80 corner"

set ::kit_path [ital::kit_path liberty -corner tt_025C_1v80]
set ::kit_text [ital::read_file $::kit_path]

test header-kit-1 {kit thresholds, derate, units and conditions} -body {
    set start [clock milliseconds]
    set ::kit_header [ital::header::read $::kit_path [list $::buf $::a2bb]]
    puts "header: read the kit corner in [expr {([clock milliseconds] - $start) / 1000.0}] s"
    set numbers [dict get $::kit_header numbers]
    lmap name {
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library time_unit_s capacitance_unit_f voltage_unit_v voltage temperature
        nom_voltage nom_temperature nom_process
    } {dict get $numbers $name}
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0 1e-9 1e-12 1.0 1.8 25.0 1.8 25.0 1.0}

test header-kit-2 {kit library name and number count} -body {
    list [dict get $::kit_header library] [dict size [dict get $::kit_header numbers]]
} -result {sky130_fd_sc_hd__tt_025C_1v80 17}

test header-kit-3 {buf_8 grid equals the first timing table in the kit text} -body {
    set text [kit_cell_text $::buf]
    set timing [string first "timing ()" $text]
    regexp -start $timing {index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)} $text -> slews loads
    set grid [dict get $::kit_header cells $::buf grid X]
    set slews [lmap value [split $slews ,] {expr {double($value)}}]
    set loads [lmap value [split $loads ,] {expr {double($value)}}]
    list [dict keys [dict get $::kit_header cells $::buf grid]] \
        [llength [dict get $grid index_1]] [lindex $grid 1 0] [lindex $grid 1 end] \
        [llength [dict get $grid index_2]] [lindex $grid 3 0] [lindex $grid 3 end] \
        [expr {[dict get $grid index_1] == $slews}] [expr {[dict get $grid index_2] == $loads}]
} -result {X 7 0.01 5.0 7 0.0005 5.0 1 1}

test header-kit-4 {a2bb2oi_1 pins, directions and function as in the kit text} -body {
    regexp {function : "([^"]*)"} [kit_cell_text $::a2bb] -> function
    set pins [dict get $::kit_header cells $::a2bb pins]
    list [dict keys $pins] [lmap pin [dict keys $pins] {dict get $pins $pin direction}] \
        [expr {[dict get $pins Y function] eq $function}] [dict get $pins Y function]
} -result {{A1_N A2_N B1 B2 Y} {input input input input output} 1 {(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)}}

test header-kit-5 {a2bb2oi_1 pin details, area and pg_pins} -body {
    set cell [dict get $::kit_header cells $::a2bb]
    list [dict get $cell area] [dict get $cell pins A1_N] [dict get $cell pins Y] \
        [lmap pg_pin [dict get $cell pg_pins] {ital::liberty::name $pg_pin}] \
        [ital::liberty::attributes [lindex [dict get $cell pg_pins] 1]]
} -result {8.758400000 {direction input function {} related_power_pin VPWR related_ground_pin VGND power_down_function {} clock false} {direction output function {(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)} related_power_pin VPWR related_ground_pin VGND power_down_function {(!VPWR + VGND)} clock {}} {VGND VNB VPB VPWR} {{simple pg_type {"pwell"}} {simple physical_connection {"device_layer"}} {simple voltage_name {"VNB"}}}}

test header-kit-6 {header statements are the kept ones in file order} -body {
    lmap statement [dict get $::kit_header header_attributes] {lindex $statement 1}
} -result {technology delay_model time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit capacitive_load_unit default_operating_conditions library_features voltage_map voltage_map voltage_map voltage_map voltage_map voltage_map voltage_map voltage_map in_place_swap_mode input_threshold_pct_fall input_threshold_pct_rise nom_process nom_temperature nom_voltage output_threshold_pct_fall output_threshold_pct_rise slew_derate_from_library slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise}

test header-kit-7 {the only header group kept is the operating conditions} -body {
    lmap group [dict get $::kit_header header_groups] {list [ital::liberty::type $group] [ital::liberty::name $group]}
} -result {{operating_conditions tt_025C_1v80}}

test header-kit-8 {kit driver waveform is the ramp} -body {
    set driver [dict get $::kit_header driver]
    list [dict get $driver name] [llength [dict get $driver index_1]] [dict get $driver index_2] \
        [llength [dict get $driver values]] [lindex [dict get $driver values] end]
} -result {ramp 8 {0.0 0.5 1.0} 8 {0.0 1.25 2.5}}

# Every key of the header dict and of its kept Liberty statements, as paths
proc header_keys {header} {
    set paths {}
    foreach key [dict keys $header] {
        lappend paths $key
    }
    foreach key [dict keys [dict get $header numbers]] {
        lappend paths numbers/$key
    }
    foreach key [dict keys [dict get $header driver]] {
        lappend paths driver/$key
    }
    foreach statement [dict get $header header_attributes] {
        lappend paths header/[lindex $statement 1]
    }
    foreach group [dict get $header header_groups] {
        lappend paths {*}[group_keys $group header]
    }
    dict for {cell data} [dict get $header cells] {
        foreach key [dict keys $data] {
            lappend paths $cell/$key
        }
        dict for {pin fields} [dict get $data pins] {
            foreach key [dict keys $fields] {
                lappend paths $cell/$pin/$key
            }
        }
        foreach pg_pin [dict get $data pg_pins] {
            lappend paths {*}[group_keys $pg_pin $cell]
        }
    }
    return $paths
}

proc group_keys {group parent} {
    set where $parent/[ital::liberty::type $group]
    set paths {}
    foreach statement [ital::liberty::attributes $group] {
        lappend paths $where/[lindex $statement 1]
    }
    foreach child [ital::liberty::groups $group] {
        lappend paths {*}[group_keys $child $where]
    }
    return $paths
}

test header-kit-9 {no key carries a capacitance, limit, power or table value} -body {
    set figures {^(capacitance|rise_capacitance|fall_capacitance|values|cell_rise|cell_fall|rise_transition|fall_transition|internal_power|leakage_power|cell_leakage_power)$|^default_.*(cap|power|density)$}
    set limits {^(default_)?(max|min)_|fanout|limit}

    # Allow the driver waveform's values, read only to check the input ramp
    set ramp {driver/values}

    set found {}
    foreach path [header_keys $::kit_header] {
        set key [file tail $path]
        if {([regexp $figures $key] || [regexp $limits $key]) && $path ni $ramp} {
            lappend found $path
        }
    }
    dict for {cell data} [dict get $::kit_header cells] {
        dict for {pin grid} [dict get $data grid] {
            if {[dict keys $grid] ne {index_1 index_2}} {lappend found $cell/grid/$pin}
        }
        foreach pg_pin [dict get $data pg_pins] {
            foreach statement [ital::liberty::attributes $pg_pin] {
                if {[lindex $statement 1] ni {pg_type voltage_name related_bias_pin physical_connection}} {
                    lappend found $cell/pg_pin/[lindex $statement 1]
                }
            }
        }
    }
    set found
} -result {}

test header-kit-10 {no kit capacitance figure of a2bb2oi_1 reaches the dict} -body {
    set text [kit_cell_text $::a2bb]
    regexp {pin \("A1_N"\) \{\s*capacitance : ([0-9.]+);} $text -> capacitance
    regexp {max_capacitance : ([0-9.]+);} $text -> max_capacitance
    list $capacitance $max_capacitance \
        [string first $capacitance $::kit_header] [string first $max_capacitance $::kit_header] \
        [string first [expr {double($capacitance)}] $::kit_header]
} -result {0.0023790000 0.0695900000 -1 -1 -1}

puts "header: failures"

test header-fail-1 {unknown cell fails naming the library} -body {
    ital_error {ital::header::read [case_path liberty/small_library.lib] {small_inverter small_nand}}
} -result {cell small_nand not in library small}

test header-fail-2 {missing file fails} -body {
    ital_error {ital::header::read [file join [scratch header_missing] none.lib] [list $::buf]}
} -match glob -result {cannot read */none.lib}

test header-fail-3 {truncated copy of the kit fails at its end} -body {
    set lines [split $::kit_text \n]
    set path [file join [scratch header_truncated] truncated.lib]
    ital::write_file $path [join [lrange $lines 0 2999] \n]
    set message [ital_error {ital::header::read $path [list $::buf]}]
    string range $message [string first truncated.lib $message] end
} -match glob -result {truncated.lib:3000: unexpected end of file inside * missing near *}

test header-fail-4 {kit nokit fails} -body {
    ital_error {ital::header::build tt_025C_1v80 [list $::buf] -kit nokit}
} -match glob -result {kit nokit not found: no folder */nokit}

test header-fail-5 {corner without a kit file fails} -body {
    ital_error {ital::header::build tt_025C_9v99 [list $::buf]}
} -match glob -result {kit file missing: */sky130_fd_sc_hd__tt_025C_9v99.lib}

test header-fail-6 {build refuses an unknown option} -body {
    ital_error {ital::header::build tt_025C_1v80 [list $::buf] -corner ss}
} -result {ital::header::build takes only the option -kit KIT, got: -corner ss}

puts "header: the small library case"

test header-small-1 {rise and fall thresholds are not swapped} -body {
    set numbers [dict get [small_header] numbers]
    lmap name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        dict get $numbers $name
    }
} -result {55.0 45.0 60.0 40.0}

test header-small-2 {voltage and temperature come from the default conditions} -body {
    set numbers [dict get [small_header] numbers]
    set other [dict get [small_header [small_variant cold {
        {default_operating_conditions : "typical";} {default_operating_conditions : "cold";}
    }]] numbers]
    list [dict get $numbers voltage] [dict get $numbers temperature] \
        [dict get $other voltage] [dict get $other temperature]
} -result {1.6 85.0 1.9 -40.0}

test header-small-3 {default conditions naming no group fail} -body {
    ital_error {small_header [small_variant no_conditions {
        {default_operating_conditions : "typical";} {default_operating_conditions : "hot";}
    }]}
} -result {no operating_conditions hot in library small}

test header-small-4 {other units convert to SI} -body {
    set numbers [dict get [small_header [small_variant units {
        {time_unit : "1ns";} {time_unit : "10ps";}
        {voltage_unit : "1V";} {voltage_unit : "1mV";}
        {capacitive_load_unit(1.0000000000, "pf");} {capacitive_load_unit(1.0000000000, "ff");}
    }]] numbers]
    list [dict get $numbers time_unit_s] [dict get $numbers voltage_unit_v] [dict get $numbers capacitance_unit_f]
} -result {1e-11 0.001 1e-15}

test header-small-5 {an unknown time unit fails naming it} -body {
    ital_error {small_header [small_variant parsec {{time_unit : "1ns";} {time_unit : "1parsec";}}]}
} -result {library small: time_unit '1parsec' is not a number followed by one of s, ms, us, ns, ps, fs}

test header-small-6 {a threshold that is not a number fails naming it} -body {
    ital_error {small_header [small_variant threshold {
        {slew_upper_threshold_pct_rise : 80.000000000;} {slew_upper_threshold_pct_rise : high;}
    }]}
} -result {library small: slew_upper_threshold_pct_rise is not a number: 'high'}

test header-small-7 {a missing nominal voltage fails naming it} -body {
    ital_error {small_header [small_variant nominal {{nom_voltage : 1.6000000000;} {}}]}
} -result {library small has no attribute nom_voltage}

test header-small-8 {kit figures and limits among default statements are left out} -body {
    set names [lmap statement [dict get [small_header] header_attributes] {lindex $statement 1}]
    list [lsearch -all -inline -glob $names default_*] [lsearch -all -inline $names revision] [llength $names]
} -result {default_operating_conditions {} 25}

test header-small-9 {both operating conditions are kept as groups} -body {
    lmap group [dict get [small_header] header_groups] {list [ital::liberty::type $group] [ital::liberty::name $group]}
} -result {{operating_conditions typical} {operating_conditions cold}}

test header-small-10 {index lists equal as numbers but not as text make one grid} -body {
    dict get [small_header] cells small_inverter grid
} -result {Y {index_1 {0.01 1.5} index_2 {0.0005 0.05}}}

test header-small-11 {tables of one output with other index lists fail naming cell, pin and table} -body {
    ital_error {small_header [small_variant grid {
        {index_1("0.01, 1.5");} {index_1("0.01, 1.6");}
    }]}
} -result {cell small_inverter pin Y: cell_rise table of the timing group from 'A' has index lists (index_1 {0.01 1.6} index_2 {0.0005 0.05}) that differ from the cell_fall table of the timing group from 'A' (index_1 {0.01 1.5} index_2 {0.0005 0.05})}

test header-small-12 {an output without timing tables fails} -body {
    set path [small_variant no_timing {{timing () } {unused_timing () }}]
    ital_error {small_header $path}
} -result {cell small_inverter pin Y is an output with no cell_rise, cell_fall, rise_transition or fall_transition table}

test header-small-13 {a pin without a related power pin fails} -body {
    ital_error {small_header [small_variant no_power {
        {clock : "false";
            direction : "input";
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";} {clock : "false";
            direction : "input";
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";}
    }]}
} -result {cell small_inverter pin A has no attribute related_power_pin}

test header-small-14 {a cell with a bus fails} -body {
    ital_error {small_header [small_variant bus {
        {pin ("A") } {bus ("D") {
        }
        pin ("A") }
    }]}
} -result {cell small_inverter has bus groups, which ITAL does not read}

puts "header: driver waveform"

test header-ramp-1 {a bent waveform fails} -body {
    ital_error {ital::header::read [case_path liberty/not_ramp.lib] small_inverter}
} -result {driver waveform ramp is not a straight ramp: at slew 1.2 and voltage 0.5 the time is 0.8, a ramp over 2 gives 1 (rise thresholds)}

test header-ramp-2 {a row just inside the tolerance passes} -body {
    set path [small_variant ramp_inside {
        {"0.0000000000, 1.0000000000, 2.0000000000"} {"0.0000000000, 1.0000018000, 2.0000000000"}
    }]
    lindex [dict get [small_header $path] driver values] 1
} -result {0.0 1.0000018 2.0}

test header-ramp-3 {a row just past the tolerance fails} -body {
    ital_error {small_header [small_variant ramp_past {
        {"0.0000000000, 1.0000000000, 2.0000000000"} {"0.0000000000, 1.0000022000, 2.0000000000"}
    }]}
} -result {driver waveform ramp is not a straight ramp: at slew 1.2 and voltage 0.5 the time is 1.0000022, a ramp over 2 gives 1 (rise thresholds)}

test header-ramp-4 {the ramp is checked against the fall thresholds too} -body {
    ital_error {small_header [small_variant fall_thresholds {
        {slew_lower_threshold_pct_fall : 20.000000000;} {slew_lower_threshold_pct_fall : 10.000000000;}
        {slew_upper_threshold_pct_fall : 80.000000000;} {slew_upper_threshold_pct_fall : 90.000000000;}
    }]}
} -result {driver waveform ramp is not a straight ramp: at slew 0.06 and voltage 0.5 the time is 0.05, a ramp over 0.075 gives 0.0375 (fall thresholds)}

test header-ramp-5 {the slew derate stretches the ramp} -body {
    set path [small_variant derate {
        {slew_derate_from_library : 1.0000000000;} {slew_derate_from_library : 0.5000000000;}
        {"0.0000000000, 0.0500000000, 0.1000000000"} {"0.0000000000, 0.0250000000, 0.0500000000"}
        {"0.0000000000, 1.0000000000, 2.0000000000"} {"0.0000000000, 0.5000000000, 1.0000000000"}
    }]
    dict get [small_header $path] driver values
} -result {{0.0 0.025 0.05} {0.0 0.5 1.0}}

test header-ramp-6 {voltages that do not end at 1 fail} -body {
    ital_error {small_header [small_variant short_swing {
        {index_2("0.0000000000, 0.5000000000, 1.0000000000");} {index_2("0.0000000000, 0.5000000000, 0.9000000000");}
    }]}
} -result {driver waveform ramp is not a straight ramp: its voltages run from 0.0 to 0.9, not from 0 to 1}

# The reader refuses a table that misses its axes before the header reads it
test header-ramp-7 {a missing row fails} -body {
    set message [ital_error {small_header [small_variant three_slews {
        {index_1("0.0600000000, 1.2000000000");} {index_1("0.0600000000, 1.2000000000, 1.5000000000");}
    }]}]
    string range $message [string first three_slews.lib $message] end
} -result {three_slews.lib:44: normalized_driver_waveform has 2 rows of values, but index_1 has 3 points near 'values'}

test header-ramp-8 {a second waveform group fails} -body {
    ital_error {small_header [small_variant two_waveforms {
        {library_features("report_delay_calculation");} {library_features("report_delay_calculation");
    normalized_driver_waveform ("waveform_template") {
        index_1("0.06");
        index_2("0, 1");
        values("0, 0.1");
    }}
    }]}
} -result {library small has 2 normalized_driver_waveform groups, ITAL expects one}

puts "header: save, load and build"

test header-save-1 {save then load gives an equal dict} -body {
    set path [file join [scratch header_save] small.dict]
    set header [small_header]
    ital::header::save $header $path
    expr {[ital::header::load $path] eq $header}
} -result 1

test header-save-2 {load of a file that is no dict fails} -body {
    set path [file join [scratch header_garbled] garbled.dict]
    ital::write_file $path "library \{small\n"
    set message [ital_error {ital::header::load $path}]
    string range $message [string first garbled.dict $message] end
} -result {garbled.dict is not a header dict}

test header-save-3 {load of a dict without cells fails} -body {
    set path [file join [scratch header_no_cells] no_cells.dict]
    ital::write_file $path [dict remove [small_header] cells]
    set message [ital_error {ital::header::load $path}]
    string range $message [string first no_cells.dict $message] end
} -result {no_cells.dict: header has no cells}

test header-save-4 {load of a dict with an unknown key fails} -body {
    set path [file join [scratch header_extra] extra.dict]
    ital::write_file $path [dict merge [small_header] {capacitance 0.002}]
    set message [ital_error {ital::header::load $path}]
    string range $message [string first extra.dict $message] end
} -result {extra.dict: header has an unknown key capacitance}

test header-build-1 {build saves the kit header where load finds it equal} -body {
    set path [ital::header::build tt_025C_1v80 [list $::buf $::a2bb]]
    list [expr {$path eq [ital::build header tt_025C_1v80.dict]}] [expr {[ital::header::load $path] eq $::kit_header}]
} -result {1 1}

puts "header: kept when the kit's Liberty, the cells and the code are unchanged"

# Record what ital::say prints, without changing it
proc record_say {command operation} {
    lappend ::said [lindex $command 1]
}
trace add execution ::ital::say enter record_say

# Run a script and return the messages it said
proc sayings {script} {
    set ::said {}
    uplevel 1 $script
    return $::said
}

# Tell a build that kept the header from one that read the kit
proc build_kind {messages} {
    set kept [llength [lsearch -all $messages "header *: * and the cells are unchanged, kept *"]]
    set read [llength [lsearch -all $messages "header *: reading *"]]
    return [list kept $kept read $read]
}

# A kit nokit under a scratch PDK_ROOT whose tt_025C_1v80 Liberty is the small library
proc small_kit {root} {
    set lib [file join $root nokit libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    file mkdir [file dirname $lib]
    file copy -force [case_path liberty/small_library.lib] $lib
    return $lib
}

test header-kept-1 {a second build keeps the dict byte for byte and says so} -body {
    set ::env(ITAL_BUILD) [scratch header_kept]
    set first [build_kind [sayings {set path [ital::header::build tt_025C_1v80 [list $::buf $::a2bb]]}]]
    set bytes [ital::read_file $path]
    set time [file mtime $path]
    after 1100
    set second [build_kind [sayings {set again [ital::header::build tt_025C_1v80 [list $::buf $::a2bb]]}]]
    list $first $second [expr {$again eq $path}] [expr {[ital::read_file $path] eq $bytes}] \
        [expr {[file mtime $path] == $time}] [file exists [ital::build stamps header.tt_025C_1v80]]
} -result {{kept 0 read 1} {kept 1 read 0} 1 1 1 1}

test header-kept-2 {another cell list rereads, and the first list again rereads} -body {
    set one [build_kind [sayings {set path [ital::header::build tt_025C_1v80 [list $::buf]]}]]
    set cells [dict keys [dict get [ital::header::load $path] cells]]
    set both [build_kind [sayings {ital::header::build tt_025C_1v80 [list $::buf $::a2bb]}]]
    list $one $cells $both [expr {[ital::header::load $path] eq $::kit_header}]
} -result {{kept 0 read 1} sky130_fd_sc_hd__buf_8 {kept 0 read 1} 1}

test header-kept-3 {the same cells in another order reread} -body {
    build_kind [sayings {ital::header::build tt_025C_1v80 [list $::a2bb $::buf]}]
} -result {kept 0 read 1}

test header-kept-4 {a deleted dict is read again} -body {
    ital::header::build tt_025C_1v80 [list $::buf $::a2bb]
    file delete [ital::build header tt_025C_1v80.dict]
    set messages [sayings {set path [ital::header::build tt_025C_1v80 [list $::buf $::a2bb]]}]
    list [build_kind $messages] [expr {[ital::header::load $path] eq $::kit_header}]
} -result {{kept 0 read 1} 1}

test header-kept-5 {a stamped build with the kit nokit fails and keeps nothing} -body {
    ital::header::build tt_025C_1v80 [list $::buf $::a2bb]
    set ::said {}
    list [ital_error {ital::header::build tt_025C_1v80 [list $::buf $::a2bb] -kit nokit}] [build_kind $::said]
} -match glob -result {{kit nokit not found: no folder */nokit} {kept 0 read 0}}

test header-kept-6 {a change to the Liberty of the kit nokit rereads it} -body {
    set ::env(ITAL_BUILD) [scratch header_kept_kit]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [ital::build pdk]
    try {
        set lib [small_kit $::env(PDK_ROOT)]
        set first [build_kind [sayings {set path [ital::header::build tt_025C_1v80 small_inverter -kit nokit]}]]
        set second [build_kind [sayings {ital::header::build tt_025C_1v80 small_inverter -kit nokit}]]
        set before [dict get [ital::header::load $path] numbers input_threshold_pct_rise]
        ital::write_file $lib [string map {{input_threshold_pct_rise : 55.000000000;} {input_threshold_pct_rise : 52.000000000;}} \
            [ital::read_file $lib]]
        set third [build_kind [sayings {ital::header::build tt_025C_1v80 small_inverter -kit nokit}]]
        set after [dict get [ital::header::load $path] numbers input_threshold_pct_rise]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list $first $second $third $before $after
} -result {{kept 0 read 1} {kept 1 read 0} {kept 0 read 1} 55.0 52.0}

test header-kept-7 {a failed read leaves no stamp, so the next build reads again} -body {
    set ::env(ITAL_BUILD) [scratch header_kept_failed]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [ital::build pdk]
    try {
        set lib [small_kit $::env(PDK_ROOT)]
        set text [ital::read_file $lib]
        ital::header::build tt_025C_1v80 small_inverter -kit nokit
        ital::write_file $lib [string map {{nom_voltage : 1.6000000000;} {}} $text]
        set message [ital_error {ital::header::build tt_025C_1v80 small_inverter -kit nokit}]
        set stamp [file exists [ital::build stamps header.tt_025C_1v80]]
        ital::write_file $lib $text
        set again [build_kind [sayings {ital::header::build tt_025C_1v80 small_inverter -kit nokit}]]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list $message $stamp $again
} -result {{library small has no attribute nom_voltage} 0 {kept 0 read 1}}

test header-kept-8 {a change to the code rereads} -body {
    set ::env(ITAL_BUILD) [scratch header_kept_code]
    set saved_kit $::env(PDK_ROOT)
    set saved_root $ital::root
    set ::env(PDK_ROOT) [ital::build pdk]
    try {
        small_kit $::env(PDK_ROOT)
        ital::header::build tt_025C_1v80 small_inverter -kit nokit
        set copy [ital::build root]
        file mkdir $copy
        foreach folder {tcl decks magic} {
            file copy [file join $ital::root $folder] $copy
        }
        ital::write_file [file join $copy tcl char header.tcl] "[ital::read_file [file join $copy tcl char header.tcl]]# changed\n"
        set ital::root $copy
        set changed [build_kind [sayings {ital::header::build tt_025C_1v80 small_inverter -kit nokit}]]
        set ital::root $saved_root
        set restored [build_kind [sayings {ital::header::build tt_025C_1v80 small_inverter -kit nokit}]]
    } finally {
        set ital::root $saved_root
        set ::env(PDK_ROOT) $saved_kit
    }
    list $changed $restored
} -result {{kept 0 read 1} {kept 0 read 1}}

trace remove execution ::ital::say enter record_say

cleanupTests
