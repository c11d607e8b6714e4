# ITAL fresh library writer

namespace eval ital::write {}

proc ital::write::library_name {corner} {
    return ital_[ital::setting library]__$corner
}

proc ital::write::path {corner} {
    return [ital::build liberty $corner [library_name $corner].lib]
}

# Quote a list of numbers in the library's units
proc ital::write::numbers {values} {
    return [ital::liberty::quote [join [lmap value $values {ital::number $value}] ", "]]
}

proc ital::write::table {type template grid rows} {
    set attributes [list \
        [ital::liberty::complex index_1 [list [numbers [dict get $grid index_1]]]] \
        [ital::liberty::complex index_2 [list [numbers [dict get $grid index_2]]]] \
        [ital::liberty::complex values [lmap row $rows {numbers $row}]]]
    return [ital::liberty::group $type [list $template] $attributes {}]
}

proc ital::write::template_name {grid} {
    return ital_delay_[llength [dict get $grid index_1]]_[llength [dict get $grid index_2]]
}

# Template with placeholder indices, as each table gives its own
proc ital::write::template {grid} {
    set first [lmap value [dict get $grid index_1] {incr count1}]
    set second [lmap value [dict get $grid index_2] {incr count2}]
    return [ital::liberty::group lu_table_template [list [template_name $grid]] [list \
        [ital::liberty::simple variable_1 input_net_transition] \
        [ital::liberty::simple variable_2 total_output_net_capacitance] \
        [ital::liberty::complex index_1 [list [ital::liberty::quote [join $first ", "]]]] \
        [ital::liberty::complex index_2 [list [ital::liberty::quote [join $second ", "]]]]] {}]
}

# Build one cell group from the kit's interface and ITAL's results
proc ital::write::cell {interface summary header} {
    set name [dict get $summary cell]
    set attributes [list [ital::liberty::simple area [dict get $interface area]]]
    set driver [dict get $header driver name]
    if {$driver ne ""} {
        lappend attributes \
            [ital::liberty::simple driver_waveform_fall [ital::liberty::quote $driver]] \
            [ital::liberty::simple driver_waveform_rise [ital::liberty::quote $driver]]
    }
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
                foreach arc [dict get $summary arcs] {
                    if {[dict get $arc output] ne $pin} {
                        continue
                    }
                    set timing_attributes [list \
                        [ital::liberty::simple related_pin [ital::liberty::quote [dict get $arc input]]] \
                        [ital::liberty::simple timing_sense [dict get $arc sense]] \
                        [ital::liberty::simple timing_type combinational]]
                    set tables {}
                    foreach type $ital::char::tables {
                        lappend tables [table $type [template_name $grid] $grid [dict get $arc tables $type]]
                    }
                    lappend pin_groups [ital::liberty::group timing {} $timing_attributes $tables]
                }
            }
        }
        lappend groups [ital::liberty::group pin [list [ital::liberty::quote $pin]] $pin_attributes $pin_groups]
    }
    return [ital::liberty::group cell [list [ital::liberty::quote $name]] $attributes $groups]
}

# Write the fresh library of the cells that passed characterisation
proc ital::write::fresh {corner names} {
    set header [ital::header::load [ital::build header $corner.dict]]
    set cells {}
    set templates {}
    set left_out {}
    foreach name $names {
        set summary [ital::char::load $corner $name]
        if {[dict get $summary status] ne "done"} {
            lappend left_out [list $name [dict get $summary reason]]
            ital::say "leave $name out of $corner: [dict get $summary reason]"
            continue
        }
        dict for {pin grid} [dict get $summary grid] {
            dict set templates [template_name $grid] [template $grid]
        }
        lappend cells [cell [dict get $header cells $name] $summary $header]
    }
    if {[llength $cells] == 0} {
        ital::fail "no cell of [join $names {, }] passed characterisation at $corner"
    }

    set attributes [list [ital::liberty::simple comment [ital::liberty::quote \
        "Generated by bin/ital write from ITAL's ngspice runs of the extracted cells at $corner"]]]
    lappend attributes {*}[dict get $header header_attributes]
    set groups [dict get $header header_groups]
    lappend groups {*}[dict values $templates] {*}$cells
    set library [ital::liberty::group library [list [library_name $corner]] $attributes $groups]
    set path [path $corner]
    ital::liberty::write $library $path
    ital::say "wrote $path: [llength $cells] cells"

    # Split per cell, which fails if any file would pass the limit
    set folder [file rootname $path].split
    set split [ital::liberty::split_library $library $folder]
    ital::say "split into $folder: [dict get $split files] files, the largest [dict get $split largest] bytes"
    return [dict create path $path split $folder left_out $left_out]
}
