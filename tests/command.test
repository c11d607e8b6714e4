# Command line: the dispatch table of bin/ital and the liberty verbs run through it

source [file join [file dirname [info script]] common.tcl]

set ital [file join $::test_root bin ital]
set small [case_path liberty/small_library.lib]

# Run bin/ital, returning its exit status and its output and error output together
proc ital_run {args} {
    set channel [open |[list [info nameofexecutable] $::ital {*}$args 2>@1] r]
    set text [string trimright [read $channel] \n]
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "failed: $message"}]
    }
    return [list $status $text]
}

# Load the table by running bin/ital with no words in an interpreter of its own
proc load_table {} {
    set interpreter [interp create]
    try {
        $interpreter eval {
            set argc 0
            set argv {}
            rename puts original_puts
            proc puts {args} {
                if {[lindex $args 0] ne "stderr"} {
                    original_puts {*}$args
                }
            }
            proc exit {{status 0}} {
                return -code error "exit $status"
            }
        }
        if {![catch {$interpreter eval [list source $::ital]} message] || $message ne "exit 2"} {
            error "bin/ital with no words did not stop with usage: $message"
        }
        return [$interpreter eval {set commands}]
    } finally {
        interp delete $interpreter
    }
}

set table [load_table]
set entries {}
dict for {command entry} $table {
    if {[dict exists $entry verbs]} {
        dict for {verb inner} [dict get $entry verbs] {
            dict set entries "$command $verb" $inner
        }
    } else {
        dict set entries $command $entry
    }
}
puts "command: [dict size $entries] commands and verbs in the table"

# Give each option of required a value and each word a placeholder
proc good_arguments {entry} {
    set arguments {}
    if {[dict exists $entry required]} {
        dict for {option value} [dict get $entry required] {
            lappend arguments $option $value
        }
    }
    if {[dict exists $entry words]} {
        lappend arguments {*}[dict get $entry words]
    }
    return $arguments
}

test table-form {every entry names a package procedure and only known keys} -body {
    set problems {}
    dict for {name entry} $entries {
        foreach key [dict keys $entry] {
            if {$key ni {options words repeat required exclusive call}} {
                lappend problems "$name: key $key"
            }
        }
        if {![dict exists $entry call] || [info commands [dict get $entry call]] eq ""} {
            lappend problems "$name: no procedure"
        }
    }
    set problems
} -result {}

test table-usage {the usage names every command and verb of the table} -body {
    lassign [ital_run] status both
    set missing {}
    foreach name [dict keys $entries] {
        if {![regexp -line "^  [string map {" " " +"} $name]\\s" $both]} {
            lappend missing $name
        }
    }
    list $status $missing
} -result {2 {}}

test unknown-command {an unknown command fails with usage} -body {
    lassign [ital_run nosuch] status both
    list $status [regexp {ital: unknown command nosuch\nusage:} $both]
} -result {2 1}

test unknown-verb {an unknown or missing liberty verb fails with usage} -body {
    list [lindex [ital_run liberty nosuch] 0] [lindex [ital_run liberty] 0]
} -result {2 2}

puts "command: each entry's words and options, checked before any work"

test every-missing-word {a missing word fails each command and verb that takes words} -body {
    set wrong {}
    dict for {name entry} $entries {
        set arguments [good_arguments $entry]
        if {![dict exists $entry words]} {
            continue
        }
        lassign [ital_run {*}$name {*}[lrange $arguments 0 end-1]] status both
        if {$status != 2 || ![string match *usage:* $both]} {
            lappend wrong "$name: $status"
        }
    }
    set wrong
} -result {}

test every-leftover-word {a leftover word fails each command and verb} -body {
    set wrong {}
    dict for {name entry} $entries {
        if {[dict exists $entry repeat]} {
            continue
        }
        lassign [ital_run {*}$name {*}[good_arguments $entry] leftover] status both
        if {$status != 2 || ![string match "*ital: unexpected word leftover\nusage:*" $both]} {
            lappend wrong "$name: $status"
        }
    }
    set wrong
} -result {}

test every-unknown-option {an unknown option fails each command and verb} -body {
    set wrong {}
    dict for {name entry} $entries {
        lassign [ital_run {*}$name -nosuch 1 {*}[good_arguments $entry]] status both
        if {$status != 2 || ![string match "*ital: unknown option -nosuch\nusage:*" $both]} {
            lappend wrong "$name: $status"
        }
    }
    set wrong
} -result {}

test option-no-value {an option at the end without its value fails} -body {
    lassign [ital_run liberty write -numbers] status both
    list $status [string match "*ital: option -numbers has no value\nusage:*" $both]
} -result {2 1}

test repeat-partial {edit takes whole -set PATH VALUE triples and nothing else} -body {
    list [lindex [ital_run liberty edit in out -set path] 0] \
        [lindex [ital_run liberty edit in out -set path value -set path] 0] \
        [lindex [ital_run liberty edit in out -set path value -put path value] 0] \
        [lindex [ital_run liberty merge out] 0]
} -result {2 2 2 2}

test required-option {bench needs -report and subset needs -cells} -body {
    lassign [ital_run bench] bench_status bench_text
    lassign [ital_run liberty subset -cells "" in out] subset_status subset_text
    list $bench_status [string match "*ital: bench needs -report FILE\nusage:*" $bench_text] \
        $subset_status [string match "*ital: liberty subset needs -cells LIST\nusage:*" $subset_text]
} -result {2 1 2 1}

test exclusive-options {roundtrip takes -corner or -lib, not both} -body {
    lassign [ital_run roundtrip -corner tt_025C_1v80 -lib $small] status both
    list $status [string match "*ital: roundtrip takes -corner or -lib, not both\nusage:*" $both]
} -result {2 1}

puts "command: every check of the survey runs before it fails"

test checks-pass {checks that pass leave nothing} -body {
    set value 1
    ital::command::all_checks {{expr {$value}} {set value}}
} -result {}

test checks-all-fail {every failing check is named, in order} -body {
    set first one
    ital::command::all_checks {{ital::fail $first} {set first} {ital::fail two}}
} -returnCodes error -result "one\nital: two"

test checks-one-fails {one failing check among passing ones fails with that check's message} -body {
    set ran 0
    ital::command::all_checks {{incr ran} {ital::fail "read time ratio 21.0, over the bound of 20"} {incr ran}}
} -returnCodes error -result {read time ratio 21.0, over the bound of 20}

test checks-one-fails-all-ran {the checks after the one that fails still run} -body {
    set ran 0
    catch {ital::command::all_checks {{incr ran} {ital::fail broken} {incr ran}}}
    set ran
} -result 2

test checks-not-ital {an error that is not ITAL's stops at once} -body {
    set ran 0
    catch {ital::command::all_checks {{error broken} {incr ran}}} message
    list $message $ran
} -result {broken 0}

puts "command: liberty verbs end to end on the small library"

set folder [scratch command]

test write-end-to-end {liberty write and compare run through bin/ital} -body {
    set written [file join $folder written.lib]
    lassign [ital_run liberty write -numbers keep $small $written] write_status write_output
    lassign [ital_run liberty compare $small $written] compare_status compare_output
    list $write_status $write_output $compare_status [regexp {^ital: compared 16 groups, [0-9]+ statements and [0-9]+ values$} $compare_output]
} -result [list 0 "ital: wrote [file join $folder written.lib]" 0 1]

test edit-end-to-end {an edit through bin/ital makes compare fail with status 1} -body {
    set edited [file join $folder edited.lib]
    lassign [ital_run liberty edit $small $edited -set cell/small_inverter/area 7] edit_status
    lassign [ital_run liberty compare $small $edited] compare_status both
    list $edit_status $compare_status [regexp {differs at /library\(small\)/cell\(small_inverter\)/area} $both] \
        [string match "*ital: the libraries differ in 1 places*" $both]
} -result {0 1 1 1}

test refusal-status {a library the reader refuses fails read with status 1} -body {
    lassign [ital_run liberty read [case_path liberty/unterminated_string.lib]] status both
    list $status [string match "ital: *unterminated_string.lib:*" $both]
} -result {1 1}

puts "command: the cells of a limits file"

# Write a limits file whose [library] table holds TEXT
proc limits_file {name text} {
    set path [file join [scratch limits_$name] $name.limits.toml]
    ital::write_file $path "# limits\nkind = \"models\"\n\n\[library\]\n$text\n"
    return $path
}

test cells-locked {each locked limits file gives its cells in its order} -body {
    lmap name {ital aged corners release} {
        llength [ital::limits_cells [file join $::test_root signoff $name.limits.toml]]
    }
} -result {8 5 3 8}

test cells-command {ital cells prints the cells of a limits file on one line} -body {
    ital_run cells [file join $::test_root signoff corners.limits.toml]
} -result {0 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_8}}

test cells-one-line {a list on one line with a trailing comma and a comment after it} -body {
    ital::limits_cells [limits_file one {cells = ["b_1", "a_2",] # two}]
} -result {b_1 a_2}

test cells-other-table {a cells list outside the library table is not taken} -body {
    set path [limits_file other {other = 1}]
    ital::write_file $path "\[spec\]\ncells = \[\"x\"\]\n[ital::read_file $path]\[corner\]\ncells = \[\"y\"\]\n"
    ital::limits_cells $path
} -returnCodes error -match glob -result {*has no cells list in its \[library\] table}

test cells-missing-file {a missing limits file fails} -body {
    ital::limits_cells [file join [scratch limits_none] none.limits.toml]
} -returnCodes error -match glob -result {cannot read *none.limits.toml}

test cells-unclosed {a list that never closes fails with its line} -body {
    ital::limits_cells [limits_file unclosed "cells = \[\n  \"a_1\",\n"]
} -returnCodes error -match glob -result {*line 5: the cells list does not close with \]}

test cells-unquoted {a name without quotes fails} -body {
    ital::limits_cells [limits_file unquoted {cells = [a_1]}]
} -returnCodes error -match glob -result {*line 5: 'a_1' in the cells list is not a quoted cell name}

test cells-empty {an empty list fails} -body {
    ital::limits_cells [limits_file empty {cells = [ ]}]
} -returnCodes error -match glob -result {*line 5: the cells list is empty}

cleanupTests
