# ITAL Liberty round trip of a kit corner

namespace eval ital::roundtrip {}

proc ital::roundtrip::folder {corner} {
    return [ital::build roundtrip $corner]
}

# Join a split with make
proc ital::roundtrip::make_join {library} {
    file delete -force $library
    if {[catch {exec make --no-print-directory -C $ital::root [file normalize $library] 2>@1} message]} {
        ital::fail "make could not join [file rootname $library].split: $message"
    }
    if {![file exists $library]} {
        ital::fail "make left no $library"
    }
}

# Run the round trip
proc ital::roundtrip::run {corner} {
    set kit [ital::kit_path liberty -corner $corner]
    set folder [folder $corner]
    file mkdir $folder
    set written [file join $folder written.lib]
    set joined [file join $folder joined.lib]

    ital::say "round trip: read $kit"
    set original [ital::liberty::read $kit]

    ital::say "round trip: write $written"
    ital::liberty::write $original $written

    ital::say "round trip: split into [file rootname $joined].split"
    set split [ital::liberty::split_library [ital::liberty::read $written] [file rootname $joined].split]

    ital::say "round trip: join with make into $joined"
    make_join $joined

    ital::say "round trip: read $joined and compare the trees"
    set again [ital::liberty::read $joined]
    set tree [ital::liberty::compare $original $again]

    ital::say "round trip: read both back through OpenSTA"
    set plan [ital::readback::plan $original [file join $folder readback]]
    set before [ital::readback::run $kit [file join $folder readback] [file join $folder readback kit.txt]]
    set after [ital::readback::run $joined [file join $folder readback] [file join $folder readback joined.txt]]
    set readback [ital::readback::compare $before $after]

    set test_cells 0
    foreach cell [ital::liberty::groups $original cell] {
        incr test_cells [llength [ital::liberty::groups $cell test_cell]]
    }
    return [dict create corner $corner kit $kit tree $tree test_cells $test_cells \
        split $split plan $plan readback $readback]
}

# Require two clean compares
proc ital::roundtrip::check {result} {
    set tree [dict get $result tree]
    if {[dict get $tree differences] > 0} {
        ital::fail "round trip: the trees differ in [dict get $tree differences] places, first [lindex [dict get $tree first] 0]"
    }
    set readback [dict get $result readback]
    if {[dict get $readback differing] > 0} {
        ital::fail "round trip: OpenSTA's readbacks differ in [dict get $readback differing] lines, first at [lindex [dict get $readback differences] 0]"
    }
}

# Read peak memory, kB
proc ital::roundtrip::peak_memory {} {
    set text [ital::read_file /proc/self/status]
    if {![regexp -line {^VmHWM:\s+([0-9]+) kB} $text -> peak]} {
        ital::fail "no VmHWM line in /proc/self/status"
    }
    return $peak
}

# Time both readers
proc ital::roundtrip::read_times {path repeats} {
    set folder [ital::build roundtrip bench]
    file mkdir $folder
    set ital_script [file join $folder ital_read.tcl]
    ital::write_file $ital_script [join [list \
        [list lappend auto_path [file join $ital::root tcl]] \
        {package require ital} \
        {set start [clock microseconds]} \
        [list ital::liberty::read $path] \
        {puts "seconds [expr {([clock microseconds] - $start) / 1e6}]"} \
        {puts "peak [ital::roundtrip::peak_memory]"}] \n]\n
    set sta_script [file join $folder sta_read.tcl]
    ital::write_file $sta_script [join [list \
        {set start [clock microseconds]} \
        [list read_liberty $path] \
        {puts "seconds [expr {([clock microseconds] - $start) / 1e6}]"} \
        {regexp -line {^VmHWM:\s+([0-9]+) kB} [read [open /proc/self/status]] -> peak} \
        {puts "peak $peak"}] \n]\n

    set figures {ital {} sta {}}
    for {set run 1} {$run <= $repeats} {incr run} {
        foreach {tool command} [list ital [list tclsh $ital_script] sta [list sta -no_init -no_splash -exit $sta_script]] {
            set text [exec {*}$command 2>@1]
            if {![regexp -line {^seconds ([0-9.e+-]+)$} $text -> seconds] || ![regexp -line {^peak ([0-9]+)$} $text -> peak]} {
                ital::fail "the $tool read of $path printed no time or peak memory: $text"
            }
            dict lappend figures $tool [list $seconds $peak]
            ital::say "bench: $tool read $run of $repeats took $seconds s, peak [expr {$peak / 1024}] MB"
        }
    }
    return [dict create ital [summarise [dict get $figures ital]] sta [summarise [dict get $figures sta]]]
}

# Summarise {SECONDS PEAK} runs
proc ital::roundtrip::summarise {runs} {
    if {[llength $runs] == 0} {
        ital::fail "no runs to summarise"
    }
    set sorted [lsort -real -index 0 $runs]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        set seconds [lindex $sorted $middle 0]
    } else {
        set seconds [expr {([lindex $sorted $middle-1 0] + [lindex $sorted $middle 0]) / 2.0}]
    }
    return [dict create seconds $seconds peak [tcl::mathfunc::max {*}[lmap run $runs {lindex $run 1}]]]
}

# Write the round trip report
proc ital::roundtrip::report {result times peak path} {
    set tree [dict get $result tree]
    set split [dict get $result split]
    set plan [dict get $result plan]
    set readback [dict get $result readback]
    set ratio [expr {[dict get $times ital seconds] / [dict get $times sta seconds]}]
    set commit [exec git -C $ital::root rev-parse --short HEAD]
    set dirty [expr {[exec git -C $ital::root status --porcelain --untracked-files=no] eq "" ? "" : " with uncommitted changes"}]
    set cut [dict get $split cut]

    set lines [list \
        "# Liberty round trip of [dict get $result corner]" \
        "" \
        "This file is generated by `bin/ital roundtrip` (tcl/roundtrip.tcl), which `make bench` runs. It is rewritten with each such run." \
        "" \
        "## Run" \
        "" \
        "The figures come from one run of `bin/ital roundtrip -corner [dict get $result corner] -report [file tail [file dirname $path]]/[file tail $path]` at commit $commit$dirty on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] on a machine with [exec nproc --all] processors, of which the run could use [exec nproc]. The kit's file is [file tail [dict get $result kit]]." \
        "" \
        "## Tree compare" \
        "" \
        "The kit's file was read, written, split, joined by make and read again. The two trees were compared group by group, statement by statement and value by value, numbers by their exact decimal value." \
        "" \
        "| item | count |" \
        "|---|---|" \
        "| cell groups | [dict get $tree cells] |" \
        "| test_cell groups inside them | [dict get $result test_cells] |" \
        "| groups | [dict get $tree groups] |" \
        "| statements | [dict get $tree attributes] |" \
        "| values | [dict get $tree values] |" \
        "| differences | [dict get $tree differences] |" \
        "" \
        "## Split" \
        "" \
        "| item | figure |" \
        "|---|---|" \
        "| files | [dict get $split files] |" \
        "| largest file | [dict get $split largest] bytes |" \
        "| limit | $ital::liberty::split_limit bytes |" \
        "| cells cut into parts | [llength $cut][expr {[llength $cut] ? " ([join $cut {, }])" : ""}] |" \
        "" \
        "## OpenSTA readback" \
        "" \
        "OpenSTA read the kit's file and the joined file, each with a netlist holding one instance of each cell. It read back the properties of every library pin, the slew and capacitance limits, power under a fixed activity, every timing table at every point of its grid with `report_dcalc -digits 10`, every power table at every point of its grid with `report_power -digits 10`, and the rise and fall capacitance of every input pin as the slews of a 1 kOhm drive. The two readbacks were compared line by line." \
        "" \
        "| item | count |" \
        "|---|---|" \
        "| instances | [dict get $plan instances] |" \
        "| ports | [dict get $plan ports] |" \
        "| table points read | [dict get $plan probes] |" \
        "| rounds of port settings | [dict get $plan rounds] |" \
        "| lines compared | [dict get $readback lines] |" \
        "| numbers with a decimal point compared | [dict get $readback numbers] |" \
        "| differing lines | [dict get $readback differing] |" \
        "" \
        "The readback was not built to exercise wire_load, statetable or test_cell groups, or pg_pin attributes other than their type. The tree compare covers them." \
        ]
    dict for {what count} [dict get $plan left_out] {
        lappend lines "" "The plan left out $count $what."
    }
    lappend lines \
        "" \
        "## Read time and memory" \
        "" \
        "ITAL's reader and OpenSTA's read_liberty each read the kit's file three times, alternately and in fresh processes. The table gives the median time and the largest peak resident memory." \
        "" \
        "| reader | seconds | peak memory |" \
        "|---|---|---|" \
        "| ITAL | [::format %.2f [dict get $times ital seconds]] | [expr {[dict get $times ital peak] / 1024}] MB |" \
        "| OpenSTA | [::format %.2f [dict get $times sta seconds]] | [expr {[dict get $times sta peak] / 1024}] MB |" \
        "" \
        "ITAL's read took [::format %.1f $ratio] times as long as OpenSTA's. The architecture's bound is 20. The whole round trip, two trees held at once, peaked at [expr {$peak / 1024}] MB in ITAL's process, against the architecture's bound of 4 GB."
    ital::write_file $path [join $lines \n]\n
    return $ratio
}
