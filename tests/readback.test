# OpenSTA readback: the plan, its rounds, buses, pad cells, CCS noise groups, accepted warnings and the compare

source [file join [file dirname [info script]] common.tcl]

proc ital_error {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "ITAL"} {
        return "not an ITAL error: $message"
    }
    return $message
}

proc small {} {
    return [ital::liberty::read [case_path liberty/small_library.lib]]
}

proc small_text {} {
    return [ital::read_file [case_path liberty/small_library.lib]]
}

# Read the plan file as the OpenSTA script does
proc plan_rounds {folder} {
    source [file join $folder plan.tcl]
    return $rounds
}

puts "readback: the plan"

test plan-small {the inverter's 2 x 2 tables give four rounds, one a grid point} -body {
    set folder [scratch readback_plan]
    set plan [ital::readback::plan [small] $folder]
    set points [lsort [lmap round [plan_rounds $folder] {list [dict get [lindex $round 0] {slew u0_A}] [dict get [lindex $round 0] {load u0_Y}]}]]
    list [dict get $plan instances] [dict get $plan ports] [dict get $plan probes] [dict get $plan rounds] $points
} -result {1 2 4 4 {{0.01 0.0005} {0.01 0.05} {1.5 0.0005} {1.5 0.05}}}

test plan-netlist {the netlist puts each pin of each cell on a port of its own} -body {
    set folder [scratch readback_netlist]
    ital::readback::plan [small] $folder
    lrange [split [ital::read_file [file join $folder top.v]] \n] 1 end-1
} -result {{module top (u0_A, u0_Y);} {  input u0_A;} {  output u0_Y;} {  small_inverter u0 (.A(u0_A), .Y(u0_Y));} endmodule}

# The reader refuses a template that is not defined at all
test plan-template {a table whose template is of another kind fails} -body {
    set text [string map {{lu_table_template ("del_2_2")} {output_current_template ("del_2_2")}} [small_text]]
    ital_error {ital::readback::plan [ital::liberty::parse $text] [scratch readback_template]}
} -result {small_inverter pin Y timing from A: table template del_2_2 is no lu_table_template or power_lut_template of the library}

test plan-variable {a table variable the readback cannot set fails} -body {
    set text [string map {{variable_2 : "total_output_net_capacitance";} {variable_2 : "output_net_length";}} [small_text]]
    ital_error {ital::readback::plan [ital::liberty::parse $text] [scratch readback_variable]}
} -result {small_inverter pin Y timing from A: table variable output_net_length is not read back}

test plan-bundle {a cell with a bundle fails} -body {
    set text [string map {{pin ("A") } {bundle ("A") } } [small_text]]
    ital_error {ital::readback::plan [ital::liberty::parse $text] [scratch readback_bundle]}
} -result {cell small_inverter has bundle groups, which the readback does not cover}

test plan-name {a pin whose name is no plain netlist name fails} -body {
    set text [string map {{pin ("A") } {pin ("A.1") } {related_pin : "A"} {related_pin : "A.1"}} [small_text]]
    ital_error {ital::readback::plan [ital::liberty::parse $text] [scratch readback_name]}
} -result {cell small_inverter pin A.1: the name is not a plain netlist name}

puts "readback: tables and other groups"

proc readback_case {name} {
    return [case_path readback/$name.lib]
}

proc readback_text {name} {
    return [ital::read_file [readback_case $name]]
}

# Plan a changed copy of a readback case
proc plan_changed {name changes folder} {
    set text [string map $changes [readback_text $name]]
    return [ital::readback::plan [ital::liberty::parse $text $name.lib] [scratch $folder]]
}

set ccsn_note {CCS noise models, which OpenSTA does not read}

test table-ccsn {a CCS noise stage in a timing group is left out, and its tables are not probed} -body {
    set plan [ital::readback::plan [ital::liberty::read [readback_case ccsn_timing]] [scratch readback_ccsn]]
    list [dict get $plan probes] [dict get $plan left_out]
} -result [list 4 [list "ccsn_first_stage groups in pin groups, $ccsn_note" 1 "ccsn_first_stage groups in timing groups, $ccsn_note" 1]]

test table-other {a group in a timing group that holds no values statement is left out with the general reason} -body {
    set plan [plan_changed ccsn_timing {ccsn_first_stage {output_current_rise}} readback_other]
    dict get $plan left_out
} -result {{output_current_rise groups in pin groups, which hold no table the readback reads} 1 {output_current_rise groups in timing groups, which hold no table the readback reads} 1}

test table-kinds {values alone, or indices and values, make a table, and a group without values is none} -body {
    lmap text {
        {rise_power (scalar) { values("0.5"); }}
        {dc_current (ccsn_dc) { index_1("1, 2"); index_2("1, 2"); values("1, 2", "3, 4"); }}
        {ccsn_first_stage () { is_needed : true; }}
    } {ital::readback::is_table [ital::liberty::parse $text] here}
} -result {1 1 0}

test table-statement {a table that holds a statement besides its indices and values fails} -body {
    set changes {{values("0.0210000000, 0.0310000000",} {index_4("1, 2");
                    values("0.0210000000, 0.0310000000",}}
    ital_error {plan_changed ccsn_timing $changes readback_statement}
} -result {ccsn_inverter pin Y timing: cell_rise holds values and also index_4, which the readback does not read}

test table-group {a table that holds a group fails} -body {
    set changes {{values("0.0210000000, 0.0310000000",} {domain (d) {
                        calc_mode : fast;
                    }
                    values("0.0210000000, 0.0310000000",}}
    ital_error {plan_changed ccsn_timing $changes readback_table_group}
} -result {ccsn_inverter pin Y timing: cell_rise holds values and also domain group, which the readback does not read}

puts "readback: buses"

test bus-netlist {a bus becomes a vector port of its type's range, connected whole} -body {
    set folder [scratch readback_bus]
    ital::readback::plan [ital::liberty::read [readback_case bus_register]] $folder
    lrange [split [ital::read_file [file join $folder top.v]] \n] 1 end-1
} -result {{module top (u0_CLK, u0_D, u0_Q);} {  input u0_CLK;} {  input [3:0] u0_D;} {  output [3:0] u0_Q;} {  bus_register u0 (.CLK(u0_CLK), .D(u0_D), .Q(u0_Q));} endmodule}

test bus-ports {each bit is a port of the plan, in the type's order} -body {
    set folder [scratch readback_bus_ports]
    ital::readback::plan [ital::liberty::read [readback_case bus_register]] $folder
    source [file join $folder plan.tcl]
    set ports
} -result {u0_CLK input {u0_D[3]} input {u0_D[2]} input {u0_D[1]} input {u0_D[0]} input {u0_Q[3]} output {u0_Q[2]} output {u0_Q[1]} output {u0_Q[0]} output}

test bus-probes {the timing of a bus pin range and of the bus itself is probed on every bit} -body {
    set folder [scratch readback_bus_probes]
    set plan [ital::readback::plan [ital::liberty::read [readback_case bus_register]] $folder]
    set reports {}
    foreach round [plan_rounds $folder] {
        lappend reports {*}[lindex $round 1]
    }
    list [dict get $plan ports] [dict get $plan probes] [lsort -unique $reports]
} -result {9 40 {{dcalc u0/CLK {u0/D[0]}} {dcalc u0/CLK {u0/D[1]}} {dcalc u0/CLK {u0/D[2]}} {dcalc u0/CLK {u0/D[3]}} {dcalc u0/CLK {u0/Q[0]}} {dcalc u0/CLK {u0/Q[1]}} {dcalc u0/CLK {u0/Q[2]}} {dcalc u0/CLK {u0/Q[3]}} {power u0}}}

test bus-ascending {a type from bit 0 up to bit 3 gives an ascending range, and one from 3 down to 0 a descending one} -body {
    set up {{bit_from : 3;} {bit_from : 0;} {bit_to : 0;} {bit_to : 3;} {downto : "true";} {downto : "false";}}
    set results {}
    foreach changes [list $up {}] {
        plan_changed bus_register $changes readback_bus_order
        lappend results [lindex [split [ital::read_file [file join $::test_build readback_bus_order top.v]] \n] 3]
    }
    set results
} -result {{  input [0:3] u0_D;} {  input [3:0] u0_D;}}

test bus-type-missing {a bus whose bus_type names no type group fails} -body {
    ital_error {plan_changed bus_register {{bus_type : "nibble";
            direction : "input";} {bus_type : "byte";
            direction : "input";}} readback_bus_type}
} -result {bus_register bus D: bus_type 'byte' names no type group}

test bus-type-width {a bit_width one more or one less than the range spans fails} -body {
    lmap width {5 3} {
        ital_error {plan_changed bus_register [list {bit_width : 4;} "bit_width : $width;"] readback_bus_width}
    }
} -result {{type nibble: bit_width 5 does not span bit_from 3 to bit_to 0} {type nibble: bit_width 3 does not span bit_from 3 to bit_to 0}}

test bus-type-downto {a downto that disagrees with the range fails} -body {
    ital_error {plan_changed bus_register {{downto : "true";} {downto : "false";}} readback_bus_downto}
} -result {type nibble: downto false does not agree with bit_from 3 and bit_to 0}

test bus-type-garbled {a bit number that is not a number fails} -body {
    ital_error {plan_changed bus_register {{bit_to : 0;} {bit_to : zero;}} readback_bus_garbled}
} -result {type nibble: bit_to 'zero' is not a bit number}

test bus-pin-range {a pin range one bit past the bus fails, at either end} -body {
    set above {{pin ("D[3:0]")} {pin ("D[4:0]")}}
    set below {{bit_from : 3;} {bit_from : 4;} {bit_to : 0;} {bit_to : 1;} {pin ("D[3:0]")} {pin ("D[4:0]")}}
    set single {{pin ("D[1]")} {pin ("D[4]")}}
    lmap changes [list $above $below $single] {
        ital_error {plan_changed bus_register $changes readback_bus_range}
    }
} -result {{bus_register bus D: pin D[4:0] has bit 4, outside bus D} {bus_register bus D: pin D[4:0] has bit 0, outside bus D} {bus_register bus D: pin D[4] has bit 4, outside bus D}}

test bus-pin-garbled {a pin name with a negative or missing bit fails} -body {
    lmap name {{D[3:-1]} {D[]}} {
        ital_error {plan_changed bus_register [list {pin ("D[3:0]")} "pin (\"$name\")"] readback_bus_garbled}
    }
} -result {{bus_register bus D: pin D[3:-1] is not a bit or range of bus D} {bus_register bus D: pin D[] is not a bit or range of bus D}}

test bus-pin-other {a pin of another bus inside a bus fails} -body {
    ital_error {plan_changed bus_register {{pin ("D[1]")} {pin ("E[1]")}} readback_bus_other}
} -result {bus_register bus D: pin E[1] is not a bit or range of bus D}

test bus-pin-direction {a bus pin whose direction differs from its bus fails} -body {
    ital_error {plan_changed bus_register {{capacitance : 0.0030000000;} {direction : "output";}} readback_bus_direction}
} -result {bus_register bus D: pin D[1] is output and the bus input, but a netlist bus has one direction}

test bus-related {a related bus pairs bit by bit with a bus of its width, else gives every bit} -body {
    set layout [dict create pins {CLK u0_CLK {D[1]} {u0_D[1]}} \
        buses {D {{D[1]} {D[0]}} Q {{Q[1]} {Q[0]}} W {{W[2]} {W[1]} {W[0]}}} \
        places {{D[1]} {D 0} {D[0]} {D 1} {Q[1]} {Q 0} {Q[0]} {Q 1} {W[2]} {W 0} {W[1]} {W 1} {W[0]} {W 2}}]
    list [ital::readback::related_pins D {Q[0]} $layout] [ital::readback::related_pins Q {D[1]} $layout] \
        [ital::readback::related_pins D {W[0]} $layout] [ital::readback::related_pins W {D[0]} $layout] \
        [ital::readback::related_pins {CLK D[1]} {Q[0]} $layout] [ital::readback::related_pins {} {Q[0]} $layout]
} -result {{{D[0]}} {{Q[1]}} {{D[1]} {D[0]}} {{W[2]} {W[1]} {W[0]}} {CLK {D[1]}} {{Q[0]}}}

puts "readback: related_bus_pins"

# A group of one statement and no table
proc related_group {type statements} {
    return [ital::liberty::group $type {} [lmap statement $statements {ital::liberty::simple {*}$statement}] {}]
}

test related-names {related_bus_pins takes every bit, related_pin pairs bits, and no name relates a power group to its own pin} -body {
    list [ital::readback::related_names [related_group timing {{related_bus_pins {"D S"}}}] here] \
        [ital::readback::related_names [related_group timing {{related_pin {"D"}}}] here] \
        [ital::readback::related_names [related_group internal_power {}] here]
} -result {{every {D S}} {bitwise D} {bitwise {}}}

test related-names-both {a group that names both related_pin and related_bus_pins fails} -body {
    ital_error {ital::readback::related_names [related_group timing {{related_pin {"D"}} {related_bus_pins {"D"}}}] {mux4 pin Z timing}}
} -result {mux4 pin Z timing: the group holds both related_pin and related_bus_pins}

test related-names-none {a timing group that names no related pin fails} -body {
    ital_error {ital::readback::related_names [related_group timing {{timing_type combinational}}] {mux4 pin Z timing}}
} -result {mux4 pin Z timing: the timing group names no related_pin or related_bus_pins}

test related-every {with related_bus_pins a bus gives every bit, to a pin and to each bit of a bus of its width} -body {
    set layout [dict create pins {Z u0_Z {D[1]} {u0_D[1]} {D[0]} {u0_D[0]}} \
        buses {D {{D[1]} {D[0]}} Q {{Q[1]} {Q[0]}}} \
        places {{D[1]} {D 0} {D[0]} {D 1} {Q[1]} {Q 0} {Q[0]} {Q 1}}]
    list [ital::readback::related_pins D Z $layout every] [ital::readback::related_pins D {Q[0]} $layout every] \
        [ital::readback::related_pins D {Q[0]} $layout bitwise] [ital::readback::related_pins {Z D} {Q[1]} $layout every]
} -result {{{D[1]} {D[0]}} {{D[1]} {D[0]}} {{D[0]}} {Z {D[1]} {D[0]}}}

puts "readback: packing into rounds"

test pack-conflict {two probes that set one port to different values take two rounds, in either order} -body {
    set first {{dcalc u0/A u0/Y} {{slew u0_A 0.01}}}
    set second {{dcalc u0/A u0/Y} {{slew u0_A 1.5}}}
    lmap order [list [list $first $second] [list $second $first]] {llength [ital::readback::pack $order]}
} -result {2 2}

test pack-share {probes that agree share a round, and a report is listed once} -body {
    set probes {
        {{dcalc u0/A u0/Y} {{load u0_Y 0.05} {slew u0_A 0.01}}}
        {{dcalc u0/B u0/Y} {{load u0_Y 0.05} {slew u0_B 0.2}}}
        {{dcalc u0/A u0/Y} {{load u0_Y 0.05} {slew u0_A 0.01}}}
        {{dcalc u0/A u0/Y} {{load u0_Y 0.0005} {slew u0_A 0.01}}}
    }
    set rounds [ital::readback::pack $probes]
    list [llength $rounds] [lindex $rounds 0 1] [lindex $rounds 1 1]
} -result {2 {{dcalc u0/A u0/Y} {dcalc u0/B u0/Y}} {{dcalc u0/A u0/Y}}}

test pack-equal-values {values equal as numbers agree} -body {
    llength [ital::readback::pack {{{dcalc u0/A u0/Y} {{slew u0_A 0.01}}} {{dcalc u0/A u0/Y} {{slew u0_A 0.0100}}}}]
} -result 1

puts "readback: the small library through OpenSTA"

set folder [scratch readback_small]
ital::readback::plan [small] $folder
set output [ital::readback::run [case_path liberty/small_library.lib] $folder [file join $folder small.txt]]
set lines [split [ital::read_file $output] \n]

# The figure a report line gives for one arc at one grid point
proc figure_at {lines edge slew load label} {
    set arc ""
    set at {}
    foreach line $lines {
        if {[regexp {^A [\^v] -> Y [\^v]$} $line]} {
            set arc $line
        }
        if {[regexp {input_net_transition = ([0-9.]+)} $line -> value]} {
            set at [list $value]
        }
        if {[regexp {total_output_net_capacitance = ([0-9.]+)} $line -> value]} {
            lappend at $value
        }
        if {$arc eq $edge && [regexp "^$label = (\[0-9.\]+)$" $line -> value]
                && abs([lindex $at 0] - $slew) < 1e-6 && abs([lindex $at 1] - $load) < 1e-8} {
            return $value
        }
    }
    return none
}

test small-sections {the readback holds every section and its end} -body {
    lsearch -all -inline -regexp $lines {^(== |end of)}
} -result {{== properties} {== arcs} {== limits} {== power} {== tables} {== capacitance} {end of readback}}

test small-cell-rise {the rising delay at slew 1.5 and load 0.0005 is the table's entry there} -body {
    expr {abs([figure_at $lines {A v -> Y ^} 1.5 0.0005 {Table value}] - 0.41) < 1e-6}
} -result 1

test small-fall-transition {the falling slew at slew 0.01 and load 0.05 is the table's entry there} -body {
    expr {abs([figure_at $lines {A ^ -> Y v} 0.01 0.05 Slew] - 0.013) < 1e-6}
} -result 1

test small-capacitance {rise and fall pin capacitance come back from a 1 kOhm drive} -body {
    set text [string map {{capacitance : 0.0023000000;} {capacitance : 0.0023000000;
            rise_capacitance : 0.0021000000;
            fall_capacitance : 0.0025000000;}} [small_text]]
    set copy [file join $folder split_capacitance.lib]
    ital::write_file $copy $text
    set result [ital::read_file [ital::readback::run $copy $folder [file join $folder split_capacitance.txt]]]
    regexp -line {^u0_A \^ ([0-9.]+):[0-9.]+ v ([0-9.]+):[0-9.]+$} $result -> rise fall
    list [expr {abs($rise - 0.0021) < 1e-9}] [expr {abs($fall - 0.0025) < 1e-9}]
} -result {1 1}

test run-missing {a missing library fails} -body {
    ital_error {ital::readback::run [file join $folder none.lib] $folder [file join $folder none.txt]}
} -match glob -result {readback input missing: */none.lib}

test run-garbled {a library OpenSTA cannot read fails} -body {
    ital_error {ital::readback::run [case_path liberty/stray_token.lib] $folder [file join $folder garbled.txt]}
} -match glob -result {OpenSTA stopped reading back *stray_token.lib*}

test run-warning {a library OpenSTA warns about fails} -body {
    set stray "timing () \{\nrelated_pin : \"B\";\ncell_rise (\"scalar\") \{\nvalues(\"0.1\");\n\}\n\}\ntiming () \{"
    set copy [file join $folder warned.lib]
    ital::write_file $copy [string map [list "timing () \{" $stray] [small_text]]
    ital_error {ital::readback::run $copy $folder [file join $folder warned.txt]}
} -match glob -result {OpenSTA reported on *warned.lib: Warning *}

# The figure a report line gives for one arc at the given table variables
proc arc_figure {lines arc settings label} {
    set current ""
    set at {}
    foreach line $lines {
        if {[string match "* -> *" $line]} {
            set current $line
            set at {}
        }
        if {[regexp {^[-| ]+([a-z_]+) = ([-0-9.]+)$} $line -> variable value]} {
            dict set at $variable $value
        }
        if {$current ne $arc || ![regexp "^$label = (\[-0-9.\]+)$" $line -> value]} {
            continue
        }
        set matched 1
        dict for {variable wanted} $settings {
            if {![dict exists $at $variable] || abs([dict get $at $variable] - $wanted) > 1e-6} {
                set matched 0
            }
        }
        if {$matched} {
            return $value
        }
    }
    return none
}

# Read a changed copy of a readback case back against its plan
proc readback_changed {name folder changes} {
    set copy [file join $folder changed.lib]
    ital::write_file $copy [string map $changes [readback_text $name]]
    return [ital::readback::compare [file join $folder $name.txt] \
        [ital::readback::run $copy $folder [file join $folder changed.txt]]]
}

puts "readback: a bus register through OpenSTA"

set bus_folder [scratch readback_bus_sta]
ital::readback::plan [ital::liberty::read [readback_case bus_register]] $bus_folder
set bus_lines [split [ital::read_file [ital::readback::run [readback_case bus_register] $bus_folder \
    [file join $bus_folder bus_register.txt]]] \n]

test bus-sta-properties {each bit of a bus has its own property line, with the bit pin's own capacitance} -body {
    lmap line [lsearch -all -inline -regexp $bus_lines {^(bus|pin \{D)}] {lrange $line 0 1}
} -result {{bus D} {pin {D[3]}} {pin {D[2]}} {pin {D[1]}} {pin {D[0]}} {bus Q}}

test bus-sta-bit-capacitance {the bit pin's own capacitance overrides the bus's} -body {
    lmap line [lsearch -all -inline -regexp $bus_lines {^pin \{D}] {lindex $line 8}
} -result {0.002000 0.002000 0.003000 0.002000}

test bus-sta-setup {the setup check of a bus pin range at a grid point is the table's entry there, rise and fall} -body {
    set settings {related_pin_transition 0.04 constrained_pin_transition 0.03}
    list [arc_figure $bus_lines {CLK ^ -> D[2] ^} $settings Check] [arc_figure $bus_lines {CLK ^ -> D[0] v} $settings Check]
} -result {0.1700000018 0.2700000107}

test bus-sta-delay {the delay and slew of the bus's own timing group on one bit are the tables' entries} -body {
    set settings {input_net_transition 0.04 total_output_net_capacitance 0.002}
    list [arc_figure $bus_lines {CLK ^ -> Q[1] ^} $settings Delay] [arc_figure $bus_lines {CLK ^ -> Q[3] v} $settings Slew]
} -result {0.3300000131 0.0329999998}

test bus-sta-capacitance {an input bus's bits are measured one by one} -body {
    lsearch -all -inline -regexp $bus_lines {^u0_D}
} -result {{u0_D[3] ^ 0.0020000001:0.0020000001 v 0.0020000001:0.0020000001} {u0_D[2] ^ 0.0020000001:0.0020000001 v 0.0020000001:0.0020000001} {u0_D[1] ^ 0.0030000003:0.0030000003 v 0.0030000003:0.0030000003} {u0_D[0] ^ 0.0020000001:0.0020000001 v 0.0020000001:0.0020000001}}

test bus-sta-copy {a copy written by ITAL reads back the same} -body {
    set copy [file join $bus_folder copy.lib]
    ital::liberty::write [ital::liberty::read [readback_case bus_register]] $copy -numbers shortest -layout compact
    dict get [ital::readback::compare [file join $bus_folder bus_register.txt] \
        [ital::readback::run $copy $bus_folder [file join $bus_folder copy.txt]]] differing
} -result 0

test bus-sta-changes {a changed bit capacitance and a changed entry of the bus's delay table are each a difference} -body {
    list [dict get [readback_changed bus_register $bus_folder {{capacitance : 0.0030000000;} {capacitance : 0.0031000000;}}] differing] \
        [dict get [readback_changed bus_register $bus_folder {{"0.3300000000, 0.3700000000"} {"0.3300000000, 0.3800000000"}}] differing]
} -result {2 8}

test run-no-arc {a timing probe that finds no arc fails} -body {
    set changes {{related_pin : "CLK";
                timing_type : "rising_edge";} {related_pin : "D";
                timing_type : "rising_edge";}}
    ital_error {readback_changed bus_register $bus_folder $changes}
} -match regexp -result {^OpenSTA found no arc for 16 timing probes of .*/changed\.lib, the first: no arc from u0/CLK to u0/Q\[[0-3]\]$}

puts "readback: related_bus_pins through OpenSTA"

set mux_folder [scratch readback_bus_mux]
set mux_plan [ital::readback::plan [ital::liberty::read [readback_case bus_mux]] $mux_folder]
set mux_output [ital::readback::run [readback_case bus_mux] $mux_folder [file join $mux_folder bus_mux.txt]]
set mux_lines [split [ital::read_file $mux_output] \n]

test mux-plan {the plan probes every bit of D and S to Z, and every bit of A to every bit of Y} -body {
    set reports {}
    foreach round [plan_rounds $mux_folder] {
        lappend reports {*}[lindex $round 1]
    }
    list [dict get $mux_plan probes] [lsort -unique $reports]
} -result {64 {{dcalc {u0/D[0]} u0/Z} {dcalc {u0/D[1]} u0/Z} {dcalc {u0/D[2]} u0/Z} {dcalc {u0/D[3]} u0/Z} {dcalc {u0/S[0]} u0/Z} {dcalc {u0/S[1]} u0/Z} {dcalc {u0/S[2]} u0/Z} {dcalc {u0/S[3]} u0/Z} {dcalc {u1/A[0]} {u1/Y[0]}} {dcalc {u1/A[0]} {u1/Y[1]}} {dcalc {u1/A[1]} {u1/Y[0]}} {dcalc {u1/A[1]} {u1/Y[1]}} {power u0}}}

test mux-sta-arcs {every arc OpenSTA builds is probed but the width of CLK, which an attribute gives} -body {
    set arcs [lmap line [lsearch -all -inline -glob $mux_lines {arc *}] {lrange $line 1 end}]
    set probed {}
    foreach round [plan_rounds $mux_folder] {
        foreach report [lindex $round 1] {
            if {[lindex $report 0] eq "dcalc"} {
                dict set probed [lrange $report 1 2] 1
            }
        }
    }
    list [llength $arcs] [lmap arc $arcs {if {[dict exists $probed [lrange $arc 0 1]]} continue; set arc}] \
        [lsearch -all -inline -glob $mux_lines {no *}]
} -result {13 {{u1/CLK u1/CLK width}} {}}

test mux-sta-delay {the delay from one bit of A to each bit of Y is the table's entry} -body {
    set settings {input_net_transition 0.04 total_output_net_capacitance 0.002}
    list [arc_figure $mux_lines {A[0] ^ -> Y[1] ^} $settings Delay] [arc_figure $mux_lines {A[1] ^ -> Y[0] ^} $settings Delay] \
        [arc_figure $mux_lines {S[2] v -> Z v} $settings Delay]
} -result {0.3300000131 0.3300000131 0.2399999946}

test mux-sta-copy {a copy written by ITAL reads back the same} -body {
    set copy [file join $mux_folder copy.lib]
    ital::liberty::write [ital::liberty::read [readback_case bus_mux]] $copy -numbers shortest -layout compact
    dict get [ital::readback::compare $mux_output [ital::readback::run $copy $mux_folder [file join $mux_folder copy.txt]]] differing
} -result 0

# Each of the four arcs is non-unate, so its report gives the rising delay
# from either edge of A, each as the table value and the delay
test mux-sta-change {a changed entry of the table from A to Y is a difference on each of its four arcs} -body {
    set result [readback_changed bus_mux $mux_folder {{"0.3300000000, 0.3700000000"} {"0.3300000000, 0.3800000000"}}]
    list [dict get $result differing] [lsort -unique [lmap line [dict get $result differences] {lindex [split $line :] 1}]]
} -result {16 {{ Delay = 0.3700000048 | Delay = 0.3799999952} { Table value = 0.3700000048 | Table value = 0.3799999952}}}

test run-unprobed {an arc that OpenSTA builds and no probe reads fails the readback} -body {
    set folder [scratch readback_unprobed]
    ital::readback::plan [ital::liberty::read [readback_case bus_mux]] $folder
    set plan [file join $folder plan.tcl]
    ital::write_file $plan [string map [list "\{\{u1/A\[0\]\} \{u1/Y\[1\]\}\} " ""] [ital::read_file $plan]]
    ital_error {ital::readback::run [readback_case bus_mux] $folder [file join $folder bus_mux.txt]}
} -match glob -result {the plan probes none of 1 timing arcs that OpenSTA built from *bus_mux.lib, the first: no probe for arc from u1/A\[0\] to u1/Y\[1\] (combinational)}

test run-no-probed-list {a plan without its list of probed arcs fails} -body {
    set folder [scratch readback_no_probed]
    ital::readback::plan [ital::liberty::read [readback_case bus_mux]] $folder
    set plan [file join $folder plan.tcl]
    ital::write_file $plan [regsub -line {^set probed .*\n} [ital::read_file $plan] ""]
    ital_error {ital::readback::run [readback_case bus_mux] $folder [file join $folder bus_mux.txt]}
} -match glob -result {OpenSTA stopped reading back *bus_mux.lib*}

puts "readback: a pad cell through OpenSTA"

set pad_folder [scratch readback_pad]
set pad_plan [ital::readback::plan [ital::liberty::read [readback_case pad]] $pad_folder]
set pad_lines [split [ital::read_file [ital::readback::run [readback_case pad] $pad_folder [file join $pad_folder pad.txt]]] \n]

test pad-plan {the pad's CCS noise stages, its points on the inout pin and OpenSTA's fanout warning are named} -body {
    list [dict get $pad_plan probes] [dict keys [dict get $pad_plan left_out]] [dict values [dict get $pad_plan left_out]] \
        [dict get $pad_plan off_grid] [dict get $pad_plan accepted]
} -result [list 12 [list "ccsn_first_stage groups in pin groups, $ccsn_note" "ccsn_last_stage groups in pin groups, $ccsn_note"] \
    {1 1} 12 {{1171 {default_fanout_load is 0.0.}}}]

test pad-netlist {the pad is an inout port} -body {
    lsearch -all -inline -glob [split [ital::read_file [file join $pad_folder top.v]] \n] {*PAD*}
} -result {{module top (u0_A, u0_OE_N, u0_PAD, u0_Y);} {  inout u0_PAD;} {  small_pad u0 (.A(u0_A), .OE_N(u0_OE_N), .PAD(u0_PAD), .Y(u0_Y));}}

# OpenSTA reports the arc out of the pad twice a round, at the port's slew and
# at the slew the cell drives on the pad
test pad-sta-arcs {the three-state enable arc into the pad is read once a round, the arc out of it twice} -body {
    list [llength [lsearch -all $pad_lines {OE_N v -> PAD Z1}]] [llength [lsearch -all $pad_lines {PAD ^ -> Y ^}]] \
        [arc_figure $pad_lines {PAD ^ -> Y ^} {input_net_transition 0.1 total_output_net_capacitance 0.01} Delay]
} -result {4 8 0.2099999934}

test pad-sta-properties {the pad's function, three-state enable and direction come back} -body {
    lsearch -inline -glob $pad_lines {pin PAD *}
} -match glob -result {pin PAD A !OE_N 0 * * bidirect 1.200000 0 0 *}

test pad-sta-copy {a copy written by ITAL reads back the same} -body {
    set copy [file join $pad_folder copy.lib]
    ital::liberty::write [ital::liberty::read [readback_case pad]] $copy -numbers shortest -layout compact
    dict get [ital::readback::compare [file join $pad_folder pad.txt] \
        [ital::readback::run $copy $pad_folder [file join $pad_folder copy.txt]]] differing
} -result 0

test pad-sta-pad-capacitance {a changed capacitance of the inout pad is a difference, first in its property line} -body {
    set result [readback_changed pad $pad_folder {{capacitance : 1.2000000000;} {capacitance : 1.2100000000;}}]
    list [expr {[dict get $result differing] > 0}] [lrange [lindex [dict get $result differences] 0] 2 3]
} -result {1 {pin PAD}}

puts "readback: accepted warnings"

test accepted-fanout-load {a default_fanout_load of 0 is accepted, and one just above 0 is not} -body {
    lmap value {0 0.0 0.0001} {
        dict get [plan_changed pad [list {default_fanout_load : 0.0000000000;} "default_fanout_load : $value;"] readback_fanout] accepted
    }
} -result {{{1171 {default_fanout_load is 0.0.}}} {{1171 {default_fanout_load is 0.0.}}} {}}

test accepted-not-listed {the fanout warning fails a run whose plan does not accept it} -body {
    set folder [scratch readback_not_listed]
    ital::readback::plan [ital::liberty::read [readback_case pad]] $folder
    set plan [file join $folder plan.tcl]
    ital::write_file $plan [string map [list "set accepted {{1171 {default_fanout_load is 0.0.}}}" "set accepted {}"] [ital::read_file $plan]]
    ital_error {ital::readback::run [readback_case pad] $folder [file join $folder pad.txt]}
} -match glob -result {OpenSTA reported on *pad.lib: Warning 1171: *default_fanout_load is 0.0.; see *}

test accepted-missing {a plan without its list of accepted warnings fails} -body {
    set folder [scratch readback_no_list]
    ital::readback::plan [ital::liberty::read [readback_case pad]] $folder
    set plan [file join $folder plan.tcl]
    ital::write_file $plan [regsub -line {^set accepted .*\n} [ital::read_file $plan] ""]
    ital_error {ital::readback::run [readback_case pad] $folder [file join $folder pad.txt]}
} -match glob -result {*plan.tcl has no list of accepted warnings}

test accepted-other {another warning still fails a run that accepts the fanout warning} -body {
    set changes {{related_pin : "OE_N";} {related_pin : "B";}}
    ital_error {readback_changed pad $pad_folder $changes}
} -match glob -result {OpenSTA reported on *changed.lib: Warning 1294:*}

test problems-accepted {only a warning of the accepted number with the accepted ending is dropped} -body {
    set text [join {
        {Warning 1171: a.lib line 3, default_fanout_load is 0.0.}
        {Warning 1172: a.lib line 3, default_fanout_load is 0.0.}
        {Warning 1171: a.lib line 3, default_fanout_load is 0.5.}
        {Error: 164 a.lib line 9, syntax error}
    } \n]
    ital::readback::problems $text {{1171 {default_fanout_load is 0.0.}}}
} -result {{Warning 1172: a.lib line 3, default_fanout_load is 0.0.} {Warning 1171: a.lib line 3, default_fanout_load is 0.5.} {Error: 164 a.lib line 9, syntax error}}

puts "readback: a CCS noise library through OpenSTA"

# Drop each group of one type from library text, indented as written
proc without_groups {text type} {
    set kept {}
    set closing ""
    foreach line [split $text \n] {
        if {$closing eq "" && [regexp "^( *)$type \\(" $line -> indent]} {
            set closing "$indent\}"
            continue
        }
        if {$closing ne ""} {
            if {$line eq $closing} {
                set closing ""
            }
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

test ccsn-sta-copy {a library with CCS noise stages reads back the same as ITAL's copy and as a copy without the stages} -body {
    set folder [scratch readback_ccsn_sta]
    set tree [ital::liberty::read [readback_case ccsn_timing]]
    ital::readback::plan $tree $folder
    set original [ital::readback::run [readback_case ccsn_timing] $folder [file join $folder ccsn_timing.txt]]
    set copy [file join $folder copy.lib]
    ital::liberty::write $tree $copy -numbers shortest -layout compact
    set stripped [file join $folder stripped.lib]
    ital::write_file $stripped [without_groups [readback_text ccsn_timing] ccsn_first_stage]
    list [regexp -all ccsn_first_stage [ital::read_file $stripped]] \
        [dict get [ital::readback::compare $original [ital::readback::run $copy $folder [file join $folder copy.txt]]] differing] \
        [dict get [ital::readback::compare $original [ital::readback::run $stripped $folder [file join $folder stripped.txt]]] differing]
} -result {0 0 0}

puts "readback: compare"

proc lines_file {name lines} {
    set path [file join $::folder $name]
    ital::write_file $path [join $lines \n]\n
    return $path
}

test compare-equal {equal readbacks give no difference, with their counts} -body {
    set a [lines_file a.txt {{== tables} {Table value = 0.4100000000} {Delay = 1.5}}]
    set b [lines_file b.txt {{== tables} {Table value = 0.4100000000} {Delay = 1.5}}]
    ital::readback::compare $a $b
} -result {lines 3 numbers 2 differing 0 differences {}}

test compare-differ {a changed figure is a difference, in either order} -body {
    set a [lines_file a.txt {{== tables} {Table value = 0.4100000000}}]
    set b [lines_file b.txt {{== tables} {Table value = 0.4100000001}}]
    list [dict get [ital::readback::compare $a $b] differences] [dict get [ital::readback::compare $b $a] differences]
} -result {{{line 2: Table value = 0.4100000000 | Table value = 0.4100000001}} {{line 2: Table value = 0.4100000001 | Table value = 0.4100000000}}}

test compare-many {every differing line is counted, and the first 20 are given} -body {
    set a [lines_file a.txt [lrepeat 25 "Delay = 0.1"]]
    set b [lines_file b.txt [lrepeat 25 "Delay = 0.2"]]
    set result [ital::readback::compare $a $b]
    list [dict get $result differing] [llength [dict get $result differences]] [lindex [dict get $result differences] end]
} -result {25 20 {line 20: Delay = 0.1 | Delay = 0.2}}

test compare-short {a readback that ends early is a difference, in either order} -body {
    set a [lines_file a.txt {{== tables} {Table value = 0.41}}]
    set b [lines_file b.txt {{== tables}}]
    list [dict get [ital::readback::compare $a $b] differences] [dict get [ital::readback::compare $b $a] differences]
} -result {{{line 2: one readback ends early}} {{line 2: one readback ends early}}}

test compare-missing {a missing readback fails} -body {
    catch {ital::readback::compare [file join $folder none.txt] [file join $folder a.txt]} message
    string match {couldn't open*none.txt*} $message
} -result 1

# Run SCRIPT with the readback's chunks cut to BYTES
proc with_chunks {bytes script} {
    set kept $ital::readback::chunk_bytes
    set ital::readback::chunk_bytes $bytes
    try {
        uplevel 1 $script
    } finally {
        set ital::readback::chunk_bytes $kept
    }
}

test compare-chunks {chunks of a few bytes, cut at different lines in the two files, give the whole compare} -body {
    set a [lines_file a.txt {{== tables} {Table value = 0.4100000000} x {Delay = 1.5} {} {Slew = 0.25} end}]
    set b [lines_file b.txt {{== tables} {Table value = 0.4100000000} x {Delay = 1.6} {} {Slew = 0.25} end}]
    set whole [ital::readback::compare $a $b]
    lmap bytes {1 7 13 1000} {
        expr {[with_chunks $bytes {ital::readback::compare $a $b}] eq $whole}
    }
} -result {1 1 1 1}

test compare-chunks-short {a readback that ends early is found across chunks, in either order} -body {
    set a [lines_file a.txt [lrepeat 9 "Delay = 0.1"]]
    set b [lines_file b.txt [lrepeat 8 "Delay = 0.1"]]
    with_chunks 5 {
        list [dict get [ital::readback::compare $a $b] differences] [dict get [ital::readback::compare $b $a] differences]
    }
} -result {{{line 9: one readback ends early}} {{line 9: one readback ends early}}}

test compare-last-line {a last line without its line end is a line} -body {
    set a [file join $folder last_a.txt]
    set b [file join $folder last_b.txt]
    ital::write_file $a "Delay = 0.1\nDelay = 0.2"
    ital::write_file $b "Delay = 0.1\nDelay = 0.3"
    with_chunks 4 {
        dict get [ital::readback::compare $a $b] differences
    }
} -result {{line 2: Delay = 0.2 | Delay = 0.3}}

test scan-chunks {probes that found no arc are counted across chunks, and the last line ends the readback} -body {
    set text [join {{== tables} {no arc from u0/A to u0/Y} {Delay = 0.1} {no arc from u0/B to u0/Y} {no probe for arc from u0/C to u0/Y (combinational)} {end of readback}} \n]\n
    set path [file join $folder scan.txt]
    ital::write_file $path $text
    set cut [file join $folder scan_cut.txt]
    ital::write_file $cut [string range $text 0 end-5]
    lmap bytes {3 1000} {
        with_chunks $bytes {
            list [ital::readback::scan_output $path] [dict get [ital::readback::scan_output $cut] finished]
        }
    }
} -result [lrepeat 2 {{missing 2 first {no arc from u0/A to u0/Y} unprobed 1 first_unprobed {no probe for arc from u0/C to u0/Y (combinational)} finished 1} 0}]

puts "readback: what OpenSTA and Yosys report"

test readers-clean {the small library reads with no message} -body {
    ital::readback::reader_messages [case_path liberty/small_library.lib] [scratch readback_readers]
} -result {}

test readers-warning {a warning is reported} -body {
    ital::readback::reader_messages [case_path liberty/unknown_related_pin.lib] [scratch readback_readers]
} -match glob -result {{OpenSTA: Warning 1294:*port B not found.} {OpenSTA: Warning 1216:*}}

test readers-garbled {a library a reader stops on is reported} -body {
    lindex [ital::readback::reader_messages [case_path liberty/stray_token.lib] [scratch readback_readers]] 0
} -match glob -result {OpenSTA failed: *syntax error*}

puts "readback: bench figures"

test summarise-odd {the median of three runs and the largest peak, in any order} -body {
    lmap runs {{{1.0 10} {3.0 30} {2.0 20}} {{3.0 20} {2.0 30} {1.0 10}}} {ital::roundtrip::summarise $runs}
} -result {{seconds 2.0 peak 30} {seconds 2.0 peak 30}}

test summarise-even {the median of two runs is their mean} -body {
    ital::roundtrip::summarise {{4.0 10} {2.0 12}}
} -result {seconds 3.0 peak 12}

test summarise-none {no runs fail} -body {
    ital_error {ital::roundtrip::summarise {}}
} -result {no runs to summarise}

cleanupTests
