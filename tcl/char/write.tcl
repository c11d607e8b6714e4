# ITAL fresh library writer

namespace eval ital::write {
    variable driver_template ital_driver_ramp
    variable driver_voltages {0 0.5 1}
}

proc ital::write::library_name {corner} {
    return ital_[ital::setting library]__$corner
}

proc ital::write::path {corner} {
    return [ital::build liberty $corner [library_name $corner].lib]
}

# Quote a number list
proc ital::write::numbers {values} {
    return [ital::liberty::quote [join [lmap value $values {ital::number $value}] ", "]]
}

proc ital::write::table {type template grid rows} {
    return [ital::liberty::group $type [list $template] [index_statements $grid $rows] {}]
}

proc ital::write::index_statements {grid rows} {
    return [list \
        [ital::liberty::complex index_1 [list [numbers [dict get $grid index_1]]]] \
        [ital::liberty::complex index_2 [list [numbers [dict get $grid index_2]]]] \
        [ital::liberty::complex values [lmap row $rows {numbers $row}]]]
}

proc ital::write::template_name {grid} {
    return ital_delay_[llength [dict get $grid index_1]]_[llength [dict get $grid index_2]]
}

# Template with placeholder indices, as each table gives its own
proc ital::write::template {name second_variable grid} {
    set first [lmap value [dict get $grid index_1] {incr count1}]
    set second [lmap value [dict get $grid index_2] {incr count2}]
    return [ital::liberty::group lu_table_template [list $name] [list \
        [ital::liberty::simple variable_1 input_net_transition] \
        [ital::liberty::simple variable_2 $second_variable] \
        [ital::liberty::complex index_1 [list [ital::liberty::quote [join $first ", "]]]] \
        [ital::liberty::complex index_2 [list [ital::liberty::quote [join $second ", "]]]]] {}]
}

# Build the driver waveform
# The ramp is linear in slew, so the smallest and largest slew give every
# other one exactly.
proc ital::write::driver {numbers slews} {
    variable driver_template
    variable driver_voltages

    set sorted [lsort -real $slews]
    set slews [lsort -real -unique [list [lindex $sorted 0] [lindex $sorted end]]]
    set grid [dict create index_1 $slews index_2 $driver_voltages]

    # Time each ramp voltage
    set rows {}
    foreach edge {rise fall} {
        dict set rows $edge [lmap slew $slews {
            set duration [ital::header::ramp_duration $numbers $edge $slew]
            lmap voltage $driver_voltages {expr {$voltage * $duration}}
        }]
    }

    # Name one waveform or two
    if {[dict get $rows rise] eq [dict get $rows fall]} {
        set names {rise ital_ramp fall ital_ramp}
        set edges rise
    } else {
        set names {rise ital_ramp_rise fall ital_ramp_fall}
        set edges {rise fall}
    }

    set groups [list [template $driver_template normalized_voltage $grid]]
    foreach edge $edges {
        set attributes [linsert [index_statements $grid [dict get $rows $edge]] 0 \
            [ital::liberty::simple driver_waveform_name [ital::liberty::quote [dict get $names $edge]]]]
        lappend groups [ital::liberty::group normalized_driver_waveform [list $driver_template] $attributes {}]
    }
    return [dict create names $names groups $groups]
}

# Order an output's arcs as the kit's timing groups
# An arc the kit does not have follows, in the order of the function.
proc ital::write::kit_order {interface output arcs} {
    set order {}
    if {[dict exists $interface senses $output]} {
        set order [dict get $interface senses $output]
    }
    set ranked {}
    set position 0
    foreach arc $arcs {
        if {[dict get $arc output] ne $output} {
            continue
        }
        set rank [lsearch -exact $order [list [dict get $arc input] [dict get $arc sense]]]
        if {$rank < 0} {
            set rank [expr {[llength $order] + $position}]
        }
        lappend ranked [list $rank $arc]
        incr position
    }
    return [lmap entry [lsort -integer -index 0 $ranked] {lindex $entry 1}]
}

# Build one cell group
# A summary with the key copy writes the cell under that name.
proc ital::write::cell {interface summary drivers} {
    set name [expr {[dict exists $summary copy] ? [dict get $summary copy] : [dict get $summary cell]}]
    set attributes [list \
        [ital::liberty::simple area [dict get $interface area]] \
        [ital::liberty::simple driver_waveform_fall [ital::liberty::quote [dict get $drivers fall]]] \
        [ital::liberty::simple driver_waveform_rise [ital::liberty::quote [dict get $drivers rise]]]]
    set groups [dict get $interface pg_pins]

    dict for {pin data} [dict get $interface pins] {
        set pin_attributes [list [ital::liberty::simple direction [dict get $data direction]]]
        foreach key {function power_down_function} {
            if {[dict get $data $key] ne ""} {
                lappend pin_attributes [ital::liberty::simple $key [ital::liberty::quote [dict get $data $key]]]
            }
        }
        foreach key {related_power_pin related_ground_pin} {
            lappend pin_attributes [ital::liberty::simple $key [ital::liberty::quote [dict get $data $key]]]
        }
        set pin_groups {}
        switch -- [dict get $data direction] {
            input {
                set capacitance [dict get $summary capacitance $pin]
                lappend pin_attributes \
                    [ital::liberty::simple capacitance [ital::number [dict get $capacitance mean]]] \
                    [ital::liberty::simple rise_capacitance [ital::number [dict get $capacitance rise]]] \
                    [ital::liberty::simple fall_capacitance [ital::number [dict get $capacitance fall]]]
            }
            output {
                set grid [dict get $summary grid $pin]
                lappend pin_attributes [ital::liberty::simple max_capacitance \
                    [ital::number [lindex [dict get $grid index_2] end]]]
                foreach arc [kit_order $interface $pin [dict get $summary arcs]] {
                    set timing_attributes [list \
                        [ital::liberty::simple related_pin [ital::liberty::quote [dict get $arc input]]] \
                        [ital::liberty::simple timing_sense [dict get $arc sense]] \
                        [ital::liberty::simple timing_type combinational]]
                    set tables {}
                    foreach type $ital::char::tables {
                        set own [dict get $arc grids $type]
                        lappend tables [table $type [template_name $own] $own [dict get $arc tables $type]]
                    }
                    lappend pin_groups [ital::liberty::group timing {} $timing_attributes $tables]
                }
            }
        }
        lappend groups [ital::liberty::group pin [list [ital::liberty::quote $pin]] $pin_attributes $pin_groups]
    }
    return [ital::liberty::group cell [list [ital::liberty::quote $name]] $attributes $groups]
}

# Load a corner's header dict
# A header dict saved while the kit's driver waveform was kept is refused.
proc ital::write::header {corner} {
    set header_path [ital::build header $corner.dict]
    set header [ital::header::load $header_path]
    foreach group [dict get $header header_groups] {
        if {[ital::liberty::type $group] ne "operating_conditions"} {
            ital::fail "$header_path keeps the kit's [ital::liberty::type $group] [ital::liberty::name $group]; rebuild it with bin/ital header -corner $corner"
        }
    }
    return $header
}

# Write the fresh library
proc ital::write::fresh {corner names} {
    # Refuse a stale header before the cells
    header $corner

    # Load the cells that passed
    set summaries {}
    set left_out {}
    foreach name $names {
        set summary [ital::char::load $corner $name]
        if {[dict get $summary status] ne "done"} {
            lappend left_out [list $name [dict get $summary reason]]
            ital::say "leave $name out of $corner: [dict get $summary reason]"
            continue
        }
        lappend summaries $summary
    }
    if {[llength $summaries] == 0} {
        ital::fail "no cell of [join $names {, }] passed characterisation at $corner"
    }
    set result [library $corner $corner $summaries \
        "Generated by bin/ital write from ITAL's ngspice runs of the extracted cells at $corner"]
    dict set result left_out $left_out
    return $result
}

# Write a library of SUMMARIES under the name of corner NAME
# CORNER gives the header: the units, thresholds, operating conditions and
# cell interfaces of the kit's library at that corner. -path writes it
# elsewhere than under build/liberty, and -split 0 leaves out the split.
proc ital::write::library {corner name summaries comment args} {
    set options [dict merge {-path "" -split 1} $args]
    set header [header $corner]
    if {[llength $summaries] == 0} {
        ital::fail "no cell to write into the library of $name"
    }

    # Collect templates and slews
    set templates {}
    set slews {}
    foreach summary $summaries {
        foreach arc [dict get $summary arcs] {
            dict for {type grid} [dict get $arc grids] {
                dict set templates [template_name $grid] [template [template_name $grid] total_output_net_capacitance $grid]
                lappend slews {*}[dict get $grid index_1]
            }
        }
    }
    set driver [driver [dict get $header numbers] $slews]

    # Build the cells
    set cells [lmap summary $summaries {
        cell [dict get $header cells [dict get $summary cell]] $summary [dict get $driver names]
    }]

    set attributes [list [ital::liberty::simple comment [ital::liberty::quote $comment]]]
    lappend attributes {*}[dict get $header header_attributes]

    # Cap slews at the tables' largest
    lappend attributes [ital::liberty::simple default_max_transition \
        [ital::number [tcl::mathfunc::max {*}$slews]]]
    set groups [dict get $header header_groups]
    lappend groups {*}[dict get $driver groups]
    foreach template [lsort -dictionary [dict keys $templates]] {
        lappend groups [dict get $templates $template]
    }
    lappend groups {*}$cells
    set library [ital::liberty::group library [list [library_name $name]] $attributes $groups]
    set path [expr {[dict get $options -path] eq "" ? [path $name] : [dict get $options -path]}]
    ital::liberty::write $library $path
    ital::say "wrote $path: [llength $cells] cells"
    if {![dict get $options -split]} {
        return [dict create path $path split ""]
    }

    # Split per cell, which fails if any file would pass the limit
    set folder [file rootname $path].split
    set split [ital::liberty::split_library $library $folder]
    ital::say "split into $folder: [dict get $split files] files, the largest [dict get $split largest] bytes"
    return [dict create path $path split $folder]
}
