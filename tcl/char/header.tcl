# ITAL header stage

namespace eval ital::header {
    variable threshold_names {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }

    # Library statements written back unchanged. Each is a unit, a threshold
    # or a nominal condition, and none is a limit or a figure of a kit table.
    variable kept_statements {
        technology delay_model time_unit voltage_unit leakage_power_unit
        current_unit pulling_resistance_unit capacitive_load_unit
        default_operating_conditions
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
        voltage_map in_place_swap_mode library_features
    }

    variable pg_pin_attributes {pg_type voltage_name related_bias_pin physical_connection}
    variable timing_tables {cell_rise cell_fall rise_transition fall_transition}
    variable dict_keys {library numbers header_attributes header_groups driver cells}

    variable time_scale {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    variable voltage_scale {V 1 mV 1e-3}
    variable capacitance_scale {nf 1e-9 pf 1e-12 ff 1e-15}

    # Relative tolerance of the ramp check, against each row's full ramp time
    variable ramp_tolerance 1e-6
}

proc ital::header::read {path cells} {
    set tree [ital::liberty::read $path]
    if {[ital::liberty::type $tree] ne "library"} {
        ital::fail "$path: top group is [ital::liberty::type $tree], not library"
    }

    set numbers [read_numbers $tree]
    set header [dict create library [ital::liberty::name $tree] numbers $numbers]
    dict set header header_attributes [kept_attributes $tree]
    dict set header header_groups [kept_groups $tree]
    dict set header driver [read_driver $tree $numbers]

    set cell_data {}
    foreach cell $cells {
        dict set cell_data $cell [read_cell [ital::liberty::cell $tree $cell]]
    }
    dict set header cells $cell_data
    return $header
}

# Read thresholds, units and conditions

proc ital::header::read_numbers {tree} {
    variable threshold_names

    set numbers {}
    foreach name [concat $threshold_names {slew_derate_from_library nom_voltage nom_temperature nom_process}] {
        dict set numbers $name [number $tree $name [ital::liberty::attribute $tree $name]]
    }

    # Convert units to SI
    variable time_scale
    variable voltage_scale
    variable capacitance_scale
    dict set numbers time_unit_s [unit $tree time_unit [ital::liberty::attribute $tree time_unit] $time_scale]
    dict set numbers voltage_unit_v [unit $tree voltage_unit [ital::liberty::attribute $tree voltage_unit] $voltage_scale]
    set arguments [ital::liberty::complex_args $tree capacitive_load_unit]
    if {[llength $arguments] != 2} {
        ital::fail "library [ital::liberty::name $tree]: capacitive_load_unit needs a value and a unit, found ([join $arguments {, }])"
    }
    lassign $arguments value suffix
    dict set numbers capacitance_unit_f [unit $tree capacitive_load_unit \
        [ital::liberty::unquote $value][ital::liberty::unquote $suffix] $capacitance_scale]

    # Read the default operating conditions
    set conditions [ital::liberty::attribute $tree default_operating_conditions]
    set group [ital::liberty::child $tree operating_conditions $conditions]
    foreach name {voltage temperature} {
        dict set numbers $name [number $tree "operating_conditions $conditions $name" \
            [ital::liberty::attribute $group $name]]
    }
    return $numbers
}

proc ital::header::number {tree name text} {
    if {![regexp $ital::liberty::number_pattern [string trim $text]]} {
        ital::fail "library [ital::liberty::name $tree]: $name is not a number: '$text'"
    }
    return [expr {double([string trim $text])}]
}

proc ital::header::unit {tree name text scales} {
    if {![regexp {^\s*([-+0-9.eE]+)\s*([A-Za-z]+)\s*$} $text -> value suffix]
            || ![regexp $ital::liberty::number_pattern $value]
            || ![dict exists $scales $suffix]} {
        ital::fail "library [ital::liberty::name $tree]: $name '$text' is not a number followed by one of [join [dict keys $scales] {, }]"
    }
    return [expr {double($value) * [dict get $scales $suffix]}]
}

# Keep header statements and groups

proc ital::header::kept_attributes {tree} {
    variable kept_statements
    set result {}
    foreach statement [ital::liberty::attributes $tree] {
        lassign $statement kind name
        if {$kind in {simple complex} && $name in $kept_statements} {
            lappend result $statement
        }
    }
    return $result
}

# Keep the operating conditions, as ITAL writes its own driver waveform
proc ital::header::kept_groups {tree} {
    return [ital::liberty::groups $tree operating_conditions]
}

proc ital::header::driver_group {tree} {
    set groups [ital::liberty::groups $tree normalized_driver_waveform]
    if {[llength $groups] != 1} {
        ital::fail "library [ital::liberty::name $tree] has [llength $groups] normalized_driver_waveform groups, ITAL expects one"
    }
    return [lindex $groups 0]
}

# Check the driver waveform
# The kit's tables are compared with ITAL's, which holds only when the kit
# drove its inputs with the same ramp. Its table is checked, never written.
proc ital::header::read_driver {tree numbers} {
    variable ramp_tolerance

    set group [driver_group $tree]
    set name [ital::liberty::attribute $group driver_waveform_name]
    set slews [single_list $group index_1]
    set voltages [single_list $group index_2]
    set rows {}
    foreach raw [ital::liberty::complex_args $group values] {
        lappend rows [ital::liberty::numbers $raw]
    }
    if {[llength $rows] != [llength $slews]} {
        ital::fail "driver waveform $name has [llength $rows] rows of values for [llength $slews] slews"
    }
    if {[lindex $voltages 0] != 0.0 || [lindex $voltages end] != 1.0} {
        ital::fail "driver waveform $name is not a straight ramp: its voltages run from [lindex $voltages 0] to [lindex $voltages end], not from 0 to 1"
    }

    # Compare rows with ITAL's ramp
    foreach edge {rise fall} {
        foreach slew $slews row $rows {
            if {[llength $row] != [llength $voltages]} {
                ital::fail "driver waveform $name has [llength $row] times at slew $slew for [llength $voltages] voltages"
            }
            set full [ramp_duration $numbers $edge $slew]
            foreach voltage $voltages time $row {
                set expected [expr {$voltage * $full}]
                if {abs($time - $expected) > $ramp_tolerance * $full} {
                    ital::fail "driver waveform $name is not a straight ramp: at slew $slew and voltage $voltage the time is $time, a ramp over [ital::number $full] gives [ital::number $expected] ($edge thresholds)"
                }
            }
        }
    }
    return [dict create name $name index_1 $slews index_2 $voltages values $rows]
}

# Time the full ramp, library units
proc ital::header::ramp_duration {numbers edge slew} {
    set lower slew_lower_threshold_pct_$edge
    set upper slew_upper_threshold_pct_$edge
    foreach name [list $lower $upper slew_derate_from_library] {
        if {![dict exists $numbers $name]} {
            ital::fail "header numbers have no $name, which the $edge ramp needs"
        }
    }
    set swing [expr {([dict get $numbers $upper] - [dict get $numbers $lower]) / 100.0}]
    if {$swing <= 0} {
        ital::fail "slew thresholds for $edge do not rise from lower to upper: [dict get $numbers $lower] to [dict get $numbers $upper]"
    }
    return [expr {$slew * [dict get $numbers slew_derate_from_library] / $swing}]
}

# Read one quoted number list
proc ital::header::single_list {group name} {
    set arguments [ital::liberty::complex_args $group $name]
    if {[llength $arguments] != 1} {
        ital::fail "[ital::liberty::describe $group]: ${name} needs one quoted list, found [llength $arguments] arguments"
    }
    return [ital::liberty::numbers [lindex $arguments 0]]
}

# Read cell interfaces

proc ital::header::read_cell {cell} {
    variable pg_pin_attributes
    set name [ital::liberty::name $cell]

    set pg_pins {}
    foreach pg_pin [ital::liberty::groups $cell pg_pin] {
        set kept {}
        foreach statement [ital::liberty::attributes $pg_pin] {
            if {[lindex $statement 0] eq "simple" && [lindex $statement 1] in $pg_pin_attributes} {
                lappend kept $statement
            }
        }
        lappend pg_pins [ital::liberty::group pg_pin [ital::liberty::names $pg_pin] $kept {}]
    }

    foreach kind {bus bundle} {
        if {[llength [ital::liberty::groups $cell $kind]] > 0} {
            ital::fail "cell $name has $kind groups, which ITAL does not read"
        }
    }

    set pins {}
    set grid {}
    set senses {}
    foreach pin [ital::liberty::groups $cell pin] {
        set pin_name [ital::liberty::name $pin]
        set where "cell $name pin $pin_name"
        set direction [required $pin direction $where]
        dict set pins $pin_name [dict create \
            direction $direction \
            function [ital::liberty::attribute_or $pin function ""] \
            related_power_pin [required $pin related_power_pin $where] \
            related_ground_pin [required $pin related_ground_pin $where] \
            power_down_function [ital::liberty::attribute_or $pin power_down_function ""] \
            clock [ital::liberty::attribute_or $pin clock ""]]
        if {$direction eq "output"} {
            dict set grid $pin_name [read_grid $pin $where]
            dict set senses $pin_name [lmap timing [ital::liberty::groups $pin timing] {
                list [ital::liberty::attribute_or $timing related_pin ""] [ital::liberty::attribute_or $timing timing_sense ""]
            }]
        }
    }
    if {[dict size $pins] == 0} {
        ital::fail "cell $name has no pin groups"
    }

    return [dict create area [required $cell area "cell $name" raw] \
        pg_pins $pg_pins pins $pins grid $grid senses $senses]
}

# Read a required attribute
proc ital::header::required {group name where {form unquoted}} {
    foreach statement [ital::liberty::attributes $group] {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            if {$form eq "raw"} {
                return [lindex $statement 2]
            }
            return [ital::liberty::unquote [lindex $statement 2]]
        }
    }
    ital::fail "$where has no attribute $name"
}

# Read one output's table grid
proc ital::header::read_grid {pin where} {
    variable timing_tables
    set grid ""
    set first ""
    foreach timing [ital::liberty::groups $pin timing] {
        set related [ital::liberty::attribute_or $timing related_pin ""]
        foreach table [ital::liberty::groups $timing] {
            set type [ital::liberty::type $table]
            if {$type ni $timing_tables} {
                continue
            }
            set label "$type table of the timing group from '$related'"
            set indices {}
            foreach index {index_1 index_2} {
                if {[catch {single_list $table $index} values]} {
                    ital::fail "$where: $label: $values"
                }
                lappend indices $index $values
            }
            if {$grid eq ""} {
                set grid $indices
                set first $label
            } elseif {$indices != $grid} {
                ital::fail "$where: $label has index lists ($indices) that differ from the $first ($grid)"
            }
        }
    }
    if {$grid eq ""} {
        ital::fail "$where is an output with no cell_rise, cell_fall, rise_transition or fall_transition table"
    }
    return $grid
}

# Save and load headers

proc ital::header::save {header path} {
    variable dict_keys
    check_keys $header $path
    set text ""
    foreach key $dict_keys {
        if {$key eq "cells"} {
            append text "cells \{\n"
            dict for {cell data} [dict get $header cells] {
                append text "    [list $cell $data]\n"
            }
            append text "\}\n"
        } else {
            append text [list $key [dict get $header $key]] \n
        }
    }
    ital::write_file $path $text
}

proc ital::header::load {path} {
    variable dict_keys
    set text [ital::read_file $path]
    if {[catch {dict size $text}]} {
        ital::fail "$path is not a header dict"
    }
    check_keys $text $path
    foreach key [dict keys $text] {
        if {$key ni $dict_keys} {
            ital::fail "$path: header has an unknown key $key"
        }
    }

    # Rebuild in the order read gives, so that the result compares equal as text
    set header {}
    foreach key $dict_keys {
        dict set header $key [dict get $text $key]
    }
    dict set header cells [dict create {*}[dict get $text cells]]
    return $header
}

proc ital::header::check_keys {header where} {
    variable dict_keys
    foreach key $dict_keys {
        if {![dict exists $header $key]} {
            ital::fail "$where: header has no $key"
        }
    }
}

# Save a corner's kit header
proc ital::header::build {corner cells args} {
    if {[llength $args] % 2 != 0 || [llength [dict remove $args -kit]] > 0} {
        ital::fail "ital::header::build takes only the option -kit KIT, got: $args"
    }
    set options [dict merge {-kit ""} $args]
    set path [ital::kit_path liberty -corner $corner -kit [dict get $options -kit]]
    set output [ital::build header $corner.dict]

    # Keep the header when neither the kit's Liberty, the cells nor the code changed
    set key [ital::sha256_text [list header $corner $cells [dict values [ital::sha256_files [list $path]]] [ital::code_digest]]]
    if {[ital::unchanged header.$corner $key [list $output]]} {
        ital::say "header $corner: $path and the cells are unchanged, kept $output"
        return $output
    }
    ital::unstamp header.$corner

    ital::say "header $corner: reading $path"
    set header [read $path $cells]
    save $header $output
    ital::stamp header.$corner $key
    ital::say "header $corner: [llength $cells] cells, wrote $output"
    return $output
}
