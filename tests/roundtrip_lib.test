# Round trip of any library with roundtrip -lib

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

puts "roundtrip -lib: a folder for each library"

set folder [scratch roundtrip_lib]
file mkdir [file join $folder first] [file join $folder second]
set first [file join $folder first small.lib]
set second [file join $folder second small.lib]
ital::write_file $first [ital::read_file $small]
ital::write_file $second [string map {{library ("small")} {library ("second")}} [ital::read_file $small]]

test folder-apart {two files of one name in different folders get different folders} -body {
    set one [ital::roundtrip::library_folder $first]
    set two [ital::roundtrip::library_folder $second]
    list [expr {$one ne $two}] [file dirname $one] [file dirname $two] [regexp {^small\.[0-9a-f]{12}$} [file tail $one]]
} -result [list 1 [ital::build roundtrip lib] [ital::build roundtrip lib] 1]

test folder-same {one file gets one folder however its path is written} -body {
    set relative [file join $folder first .. first small.lib]
    string equal [ital::roundtrip::library_folder $first] [ital::roundtrip::library_folder $relative]
} -result 1

test folder-name {characters that make would misread are replaced in the folder name} -body {
    regexp {^a_b_c\.[0-9a-f]{12}$} [file tail [ital::roundtrip::library_folder [file join $folder {a b:c.lib}]]]
} -result 1

test folder-name-gzip {a compressed library's folder is named without .lib.gz} -body {
    regexp {^tt\.[0-9a-f]{12}$} [file tail [ital::roundtrip::library_folder [file join $folder tt.lib.gz]]]
} -result 1

puts "roundtrip -lib: the small library end to end through bin/ital"

test lib-report {roundtrip -lib runs the whole round trip and names the library in its report} -body {
    set report [file join $folder report.md]
    lassign [ital_run roundtrip -lib $first -report $report] status text
    set lines [split [ital::read_file $report] \n]
    list $status [regexp {round trip: 16 groups, [0-9]+ values, 0 differences} $text] \
        [regexp {OpenSTA readback of [0-9]+ lines, 0 differing lines} $text] \
        [lindex $lines 0] \
        [string match "*`bin/ital roundtrip -lib $first -report $report`*The library's file is $first, which holds library small.*" [join $lines \n]] \
        [lsearch -inline $lines {| differences |*}] [lsearch -inline $lines {| differing lines |*}]
} -result {0 1 1 {# Liberty round trip of small.lib} 1 {| differences | 0 |} {| differing lines | 0 |}}

test lib-apart {the second library of the same name keeps its own folder} -body {
    lassign [ital_run roundtrip -lib $second] status
    set joined [lmap path [list $first $second] {
        ital::liberty::name [ital::liberty::read [file join [ital::roundtrip::library_folder $path] joined.lib]]
    }]
    list $status $joined
} -result {0 {small second}}

test lib-missing {a missing library fails with status 1} -body {
    ital_run roundtrip -lib [file join $folder none.lib]
} -result [list 1 "ital: no library file [file join $folder none.lib]"]

test lib-refused {a library the reader refuses fails with the reader's message} -body {
    lassign [ital_run roundtrip -lib [case_path liberty/unterminated_string.lib]] status text
    list $status [string match "*ital: *unterminated_string.lib:*unterminated string*" $text]
} -result {1 1}

test lib-differs {a round trip whose written file differs fails after naming the difference} -body {
    set setup [file join $folder planted.tcl]
    ital::write_file $setup {
        rename ital::liberty::write ital::liberty::write_unplanted
        proc ital::liberty::write {tree path args} {
            set tree [ital::liberty::edit $tree cell/small_inverter/area 9.5]
            ital::liberty::write_unplanted $tree $path {*}$args
        }
    }
    set driver [file join $folder planted_driver.tcl]
    ital::write_file $driver [join [list \
        [list lappend auto_path [file join $::test_root tcl]] \
        {package require ital} \
        [list source $setup] \
        "ital::roundtrip::check \[ital::roundtrip::run_library [list $first]\]"] \n]
    catch {exec [info nameofexecutable] $driver 2>@1} text
    string match "*round trip: the trees differ in 1 places, first */area: *" $text
} -result 1

puts "roundtrip -lib: related_bus_pins and a readback that fails"

test lib-related-bus-pins {a library whose timing groups name related_bus_pins reads back with no difference} -body {
    lassign [ital_run roundtrip -lib [case_path readback/bus_mux.lib]] status text
    list $status [regexp {round trip: [0-9]+ groups, [0-9]+ values, 0 differences} $text] \
        [regexp {OpenSTA readback of [0-9]+ lines, 0 differing lines} $text]
} -result {0 1 1}

test lib-readback-fails {a readback that fails still shows the tree compare's result first} -body {
    set stray "timing () \{\nrelated_pin : \"B\";\ncell_rise (\"scalar\") \{\nvalues(\"0.1\");\n\}\n\}\ntiming () \{"
    set warned [file join $folder warned.lib]
    ital::write_file $warned [string map [list "timing () \{" $stray] [ital::read_file $small]]
    lassign [ital_run roundtrip -lib $warned] status text
    set lines [split $text \n]
    set tree [lsearch -regexp $lines {^ital: round trip: [0-9]+ groups, [0-9]+ values, 0 differences$}]
    set failure [lsearch -glob $lines {ital: OpenSTA reported on *warned.lib: Warning *}]
    list $status [expr {$tree >= 0 && $failure > $tree}]
} -result {1 1}

cleanupTests
