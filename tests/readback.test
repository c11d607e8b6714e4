# OpenSTA readback: the plan, its rounds, the readback of a small library, and the compare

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

test plan-template {a table whose template is not defined fails} -body {
    set text [string map {{cell_rise ("del_2_2")} {cell_rise ("del_9_9")}} [small_text]]
    ital_error {ital::readback::plan [ital::liberty::parse $text] [scratch readback_template]}
} -result {small_inverter pin Y timing from A: table template del_9_9 is not defined in the library}

test plan-variable {a table variable the readback cannot set fails} -body {
    set text [string map {{variable_2 : "total_output_net_capacitance";} {variable_2 : "output_net_length";}} [small_text]]
    ital_error {ital::readback::plan [ital::liberty::parse $text] [scratch readback_variable]}
} -result {small_inverter pin Y timing from A: table variable output_net_length is not read back}

test plan-bus {a cell with a bus fails} -body {
    set text [string map {{pin ("A") } {bus ("D") } } [small_text]]
    ital_error {ital::readback::plan [ital::liberty::parse $text] [scratch readback_bus]}
} -result {cell small_inverter has bus groups, which the readback does not cover}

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
} -result {{== properties} {== limits} {== power} {== tables} {== capacitance} {end of readback}}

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
