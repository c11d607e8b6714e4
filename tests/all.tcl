# ITAL unit tests
#
#   tclsh tests/all.tcl ?PATTERN?        runs the tests/*.test files that match under tests/unit.mk
#   tclsh tests/all.tcl -file LOG        reports one file from its log, for tests/unit.mk
#   tclsh tests/all.tcl -total LOG...    prints the total of the logs, for tests/unit.mk
#
# The total is the line "N passed, N failed" and fails when anything failed.
# A skipped test counts as failed. A file that has no log, stops before its
# summary, runs no test or exits with an error after its summary counts as one
# failed test more. A run of no file at all fails too.

set here [file dirname [file normalize [info script]]]

# Read one log into a dict of file, summary, passed, failed, skipped and problem
proc outcome {log} {
    set name [file rootname [file tail $log]].test
    set result [dict create file $name summary 0 passed 0 failed 0 skipped 0 problem ""]
    if {[catch {open $log r} channel]} {
        dict set result problem "has no log"
        return $result
    }
    set text [read $channel]
    close $channel

    # Take tcltest's summary line of this file, the last one if a test printed others
    set quoted [regsub -all {[][{}()*+?.\\^$|]} $name {\\&}]
    set summaries [regexp -all -inline -line \
        "^$quoted:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)\\s*$" $text]
    if {[llength $summaries] == 0} {
        dict set result problem "stopped before its summary"
        return $result
    }
    lassign [lrange $summaries end-4 end] - total passed skipped failed
    dict set result summary 1
    dict set result passed $passed
    dict set result failed $failed
    dict set result skipped $skipped

    # Judge how the file ended from the status that tests/unit.mk appends
    if {![regexp {unit: exit status (\d+)(?: after (\d+) s)?\s*$} $text - status seconds]} {
        dict set result problem "left no exit status in its log"
    } elseif {$status != 0} {
        dict set result problem "exited with an error after its summary"
    } elseif {$total == 0} {
        dict set result problem "ran no test"
    }
    if {[info exists seconds] && $seconds ne ""} {
        dict set result seconds $seconds
    }
    return $result
}

proc passed {result} {
    dict with result {
        return [expr {$failed == 0 && $skipped == 0 && $problem eq ""}]
    }
}

# One line for one file
proc describe {result} {
    dict with result {
        if {!$summary} {
            return "$file: $problem"
        }
        set line "$file: $passed passed, $failed failed, $skipped skipped"
        if {$problem ne ""} {
            append line ", $problem"
        }
        if {[info exists seconds]} {
            append line ", $seconds s"
        }
        return $line
    }
}

# Print one file's line, and its whole log when it did not pass, in one write
proc report_file {log} {
    set result [outcome $log]
    set text "unit: [describe $result]\n"
    if {![passed $result] && [file exists $log]} {
        set channel [open $log r]
        append text "---- $log\n[string trimright [read $channel] \n]\n---- end of $log\n"
        close $channel
    }
    puts -nonewline $text
    flush stdout
}

# Print the files that did not pass and the total, and return whether all passed
proc report_total {logs} {
    if {[llength $logs] == 0} {
        puts "unit: no test file to run"
        puts "0 passed, 1 failed"
        return 0
    }
    set passed 0
    set failed 0
    foreach log $logs {
        set result [outcome $log]
        incr passed [dict get $result passed]
        incr failed [expr {[dict get $result failed] + [dict get $result skipped]}]
        if {[dict get $result problem] ne ""} {
            incr failed
        }
        if {![passed $result]} {
            puts "unit: not passed, [describe $result]"
        }
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed == 0}]
}

switch -- [lindex $argv 0] {
    -file {
        report_file [lindex $argv 1]
    }
    -total {
        exit [expr {![report_total [lrange $argv 1 end]]}]
    }
    default {
        # Run the files under make, as many at once as JOBS or else the processors
        set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*.test"}]
        set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : [exec nproc]}]
        cd [file dirname $here]
        if {[catch {exec make --no-print-directory -f [file join $here unit.mk] -j $jobs \
                TCLSH=[info nameofexecutable] UNIT_PATTERN=$pattern >@ stdout 2>@ stderr} message options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                puts stderr "unit: make did not run: $message"
            }
            exit 1
        }
    }
}
