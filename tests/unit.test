# Unit test runner: the runner cases counted against the counts that each case file is written to give

source [file join [file dirname [info script]] common.tcl]

set cases [case_path unit]
set makefile [file join $::test_root tests unit.mk]
set all [file join $::test_root tests all.tcl]

# Counts that each case file is written to give, and the line the runner prints for it
set expected {
    pass {2 0 {pass.test: 2 passed, 0 failed, 0 skipped}}
    pass_more {1 0 {pass_more.test: 1 passed, 0 failed, 0 skipped}}
    fail {1 1 {fail.test: 1 passed, 1 failed, 0 skipped}}
    stop {0 1 {stop.test: stopped before its summary}}
    skip {1 1 {skip.test: 1 passed, 0 failed, 1 skipped}}
    error {1 1 {error.test: 1 passed, 0 failed, 0 skipped, exited with an error after its summary}}
    empty {0 1 {empty.test: 0 passed, 0 failed, 0 skipped, ran no test}}
}

# Run a command, returning its exit status and its output and error output together
proc run_command {args} {
    set channel [open |[concat $args [list 2>@1]] r]
    set text [string trimright [read $channel] \n]
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "failed: $message"}]
    }
    return [list $status $text]
}

# Run the cases matching PATTERN under tests/unit.mk with JOBS at once
# Each line loses its wall seconds, which vary from run to run; the test
# total-seconds covers them.
proc run_cases {pattern jobs} {
    set logs [scratch logs]
    lassign [run_command make --no-print-directory -C $::test_root -f $::makefile -j $jobs \
        TCLSH=[info nameofexecutable] UNIT_TESTS=$::cases UNIT_LOGS=$logs UNIT_PATTERN=$pattern] status text
    return [list $status [regsub -all -line {, \d+ s$} $text {}]]
}

# Run SCRIPT with the environment variables of SETTINGS, then put them back
proc with_environment {settings script} {
    set saved [array get ::env]
    try {
        array set ::env $settings
        uplevel 1 $script
    } finally {
        foreach name [dict keys $settings] {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

# Count the lines of TEXT equal to LINE
proc count_lines {text line} {
    return [llength [lsearch -all -exact [split $text \n] $line]]
}

# Total logs written here, each given as a name and its text, or none for no log
proc total_of {args} {
    set folder [scratch logs-written]
    set logs {}
    foreach {name text} $args {
        set log [file join $folder $name.log]
        if {$text ne "none"} {
            ital::write_file $log $text
        }
        lappend logs $log
    }
    return [run_command [info nameofexecutable] $::all -total {*}$logs]
}

puts "runner: the cases one at a time"

test unit-passing {a set of passing files passes with its expected count} -body {
    lassign [run_cases pass*.test 2] status text
    list $status [lindex [split $text \n] end] [count_lines $text "unit: [lindex [dict get $expected pass] 2]"] \
        [count_lines $text "unit: [lindex [dict get $expected pass_more] 2]"] [regexp -- {----} $text]
} -result {0 {3 passed, 0 failed} 1 1 0}

foreach kind {fail stop skip error empty} {
    lassign [dict get $expected $kind] passed failed line
    test unit-$kind "the case $kind.test fails the run, with its line, its log and its expected count" -body {
        lassign [run_cases $kind.test 1] status text
        list [expr {$status != 0}] [lindex [split $text \n] end-1] [count_lines $text "unit: $line"] \
            [count_lines $text "unit: not passed, $line"] [string match "*---- */$kind.log\n*unit: exit status *---- end of */$kind.log*" $text]
    } -result [list 1 "$passed passed, $failed failed" 1 1 1]
}

puts "runner: every case at once"

foreach jobs {1 4} {
    test unit-all-$jobs "every case under -j $jobs gives the expected counts and one line a file" -body {
        lassign [run_cases *.test $jobs] status text
        set lines {}
        dict for {kind counts} $expected {
            lappend lines [count_lines $text "unit: [lindex $counts 2]"] [count_lines $text "unit: $kind.test started"]
        }
        list [expr {$status != 0}] [lindex [split $text \n] end-1] [lsort -unique $lines]
    } -result {1 {6 passed, 5 failed} 1}
}

test unit-no-file {a pattern that matches no file fails} -body {
    lassign [run_cases nosuch*.test 1] status text
    list [expr {$status != 0}] [count_lines $text "unit: no test file to run"] [lindex [split $text \n] end-1]
} -result {1 1 {0 passed, 1 failed}}

test unit-real-files {by default the make file logs exactly the files tests/*.test, each once, the longest first} -body {
    lassign [run_command make --no-print-directory -C $::test_root -f $makefile --eval {list: ; @echo $(LOGS)} list] status text
    set names [lmap path [glob -directory [file join $::test_root tests] *.test] {file rootname [file tail $path]}]
    set logged [lmap log $text {file rootname [file tail $log]}]
    list $status [expr {[lsort $logged] eq [lsort $names]}] [lrange $logged 0 4]
} -result {0 1 {liberty_roundtrip liberty_readback timestep vth_bench aged_netlist}}

puts "runner: the total of written logs"

set good "good.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0\nunit: exit status 0\n"

test total-good {one good log passes} -body {
    total_of good $good
} -result {0 {1 passed, 0 failed}}

test total-seconds {a file's wall seconds, which the make file appends to its status, come out on its line} -body {
    set log [file join [scratch unit-seconds] timed.log]
    ital::write_file $log "timed.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0\nunit: exit status 0 after 12 s\n"
    lassign [run_command [info nameofexecutable] $::all -file $log] status text
    list $status [string trim $text]
} -result {0 {unit: timed.test: 1 passed, 0 failed, 0 skipped, 12 s}}

test total-no-log {a missing log fails} -body {
    total_of good $good missing none
} -result {1 {unit: not passed, missing.test: has no log
1 passed, 1 failed}}

test total-garbled {a garbled summary counts as none} -body {
    total_of good $good garbled "garbled.test:\tTotal\t1\tPassed\tone\tSkipped\t0\tFailed\t0\nunit: exit status 0\n"
} -result {1 {unit: not passed, garbled.test: stopped before its summary
1 passed, 1 failed}}

test total-other-name {the summary of another file counts as none} -body {
    total_of named "other.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0\nunit: exit status 0\n"
} -result {1 {unit: not passed, named.test: stopped before its summary
0 passed, 1 failed}}

test total-no-status {a log without its exit status fails} -body {
    total_of bare "bare.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0\n"
} -result {1 {unit: not passed, bare.test: 1 passed, 0 failed, 0 skipped, left no exit status in its log
1 passed, 1 failed}}

test total-status-one {an exit status of 1 after a clean summary fails} -body {
    total_of late "late.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0\nunit: exit status 1\n"
} -result {1 {unit: not passed, late.test: 1 passed, 0 failed, 0 skipped, exited with an error after its summary
1 passed, 1 failed}}

test total-last-failing {of two summaries the later one counts, here the failing one} -body {
    total_of twice "twice.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0\ntwice.test:\tTotal\t1\tPassed\t0\tSkipped\t0\tFailed\t1\nunit: exit status 0\n"
} -result {1 {unit: not passed, twice.test: 0 passed, 1 failed, 0 skipped
0 passed, 1 failed}}

test total-last-passing {of two summaries the later one counts, here the passing one} -body {
    total_of twice "twice.test:\tTotal\t1\tPassed\t0\tSkipped\t0\tFailed\t1\ntwice.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0\nunit: exit status 0\n"
} -result {0 {1 passed, 0 failed}}

test total-none {a total of no log fails} -body {
    total_of
} -result {1 {unit: no test file to run
0 passed, 1 failed}}

puts "runner: tests/all.tcl and the flags of an outer make"

test all-pattern {tests/all.tcl runs the files of a pattern and fails with a failing one} -body {
    with_environment [list UNIT_TESTS $cases UNIT_LOGS [scratch logs-all] JOBS 2] {
        lassign [run_command [info nameofexecutable] $all pass*.test] pass_status pass_text
        lassign [run_command [info nameofexecutable] $all fail.test] fail_status fail_text
        set fail_log [file exists [file join $::env(UNIT_LOGS) fail.log]]
    }
    list $pass_status [lindex [split $pass_text \n] end] $fail_status [lindex [split $fail_text \n] end-1] $fail_log
} -result {0 {3 passed, 0 failed} 1 {1 passed, 1 failed} 1}

test flags-case {the case that checks the flags fails under a make's flags} -body {
    with_environment {MAKEFLAGS -k} {
        lassign [run_command [info nameofexecutable] [file join $cases pass.test]] status text
    }
    regexp -line {^pass\.test:\tTotal\t2\tPassed\t1\tSkipped\t0\tFailed\t1$} $text
} -result 1

puts "runner: scratch folders"

test scratch-own {scratch folders sit inside this file's own build folder} -body {
    set path [scratch probe]
    list [expr {$path eq [file join $::test_root build tests unit probe]}] [expr {$::env(ITAL_BUILD) eq [file dirname $path]}]
} -result {1 1}

cleanupTests
