# ITAL unit tests
#
# Runs each tests/*.test file in its own tclsh and ends with the line
# "N passed, N failed". A file that stops before its summary, or a skipped
# test, counts as a failure.

set here [file dirname [file normalize [info script]]]
set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*.test"}]

set passed 0
set failed 0
foreach path [lsort [glob -directory $here $pattern]] {
    set name [file tail $path]
    puts "== $name"
    flush stdout

    # Run the file and echo its output as it comes
    set channel [open |[list [info nameofexecutable] $path 2>@1] r]
    set summary ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total ok skipped bad]} {
            set summary [list $ok [expr {$bad + $skipped}]]
        }
    }
    set status [catch {close $channel}]

    # Count the file
    if {$summary eq ""} {
        puts "$name: stopped before its summary"
        incr failed
        continue
    }
    lassign $summary ok bad
    incr passed $ok
    incr failed $bad
    if {$status && $bad == 0} {
        puts "$name: exited with an error after its summary"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
