# ITAL Liberty round trip and library survey

namespace eval ital::roundtrip {}

proc ital::roundtrip::folder {corner} {
    return [ital::build roundtrip $corner]
}

# Give each library file a folder of its own
# Two files of one name in different folders get different folders, by a
# digest of the normalised path.
proc ital::roundtrip::library_folder {path} {
    set name [regsub -all {[^A-Za-z0-9_.-]} [file rootname [regsub {\.gz$} [file tail $path] ""]] _]
    set digest [string range [ital::sha256_text [file normalize $path]] 0 11]
    return [ital::build roundtrip lib $name.$digest]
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

# Run the round trip of a kit corner
proc ital::roundtrip::run {corner} {
    set kit [ital::kit_path liberty -corner $corner]
    set result [trip $kit [folder $corner]]
    return [dict merge $result [dict create corner $corner title $corner]]
}

# Run the round trip of any library
proc ital::roundtrip::run_library {path} {
    if {![file isfile $path]} {
        ital::fail "no library file $path"
    }
    set result [trip $path [library_folder $path]]
    return [dict merge $result [dict create corner "" title [file tail $path]]]
}

# Take a library through the round trip in FOLDER
proc ital::roundtrip::trip {library folder} {
    file mkdir $folder
    set written [file join $folder written.lib]
    set joined [file join $folder joined.lib]

    ital::say "round trip: read $library"
    set original [ital::liberty::read $library]

    ital::say "round trip: write $written"
    ital::liberty::write $original $written

    ital::say "round trip: split into [file rootname $joined].split"
    set split [ital::liberty::split_library [ital::liberty::read $written] [file rootname $joined].split]

    ital::say "round trip: join with make into $joined"
    make_join $joined

    ital::say "round trip: read $joined and compare the trees"
    set tree [ital::liberty::compare $original [ital::liberty::read $joined]]
    say_tree $tree

    # Count the test cells
    set test_cells 0
    foreach cell [ital::liberty::groups $original cell] {
        incr test_cells [llength [ital::liberty::groups $cell test_cell]]
    }
    set name [ital::liberty::name $original]

    # Free the tree once planned, as OpenSTA runs beside this process
    ital::say "round trip: read both back through OpenSTA"
    set plan [ital::readback::plan $original [file join $folder readback]]
    unset original
    set first [ital::readback::start $library [file join $folder readback] [file join $folder readback original.txt]]
    set second [ital::readback::start $joined [file join $folder readback] [file join $folder readback joined.txt]]
    set before [ital::readback::finish $first]
    set after [ital::readback::finish $second]
    set readback [ital::readback::compare $before $after]
    set sta_peak [expr {max([ital::readback::sta_peak $before], [ital::readback::sta_peak $after])}]

    return [dict create library $library name $name folder $folder \
        tree $tree test_cells $test_cells split $split plan $plan readback $readback sta_peak $sta_peak]
}

# Give the tree compare's result before the readback, which may fail
proc ital::roundtrip::say_tree {tree} {
    ital::say "round trip: [dict get $tree groups] groups, [dict get $tree values] values, [dict get $tree differences] differences"
    foreach place [lrange [dict get $tree first] 0 4] {
        ital::say "round trip: the trees differ at $place"
    }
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
    return [dict create ital [summarise [dict get $figures ital]] sta [summarise [dict get $figures sta]] \
        ratio [pair_ratio [dict get $figures ital] [dict get $figures sta]] repeats $repeats]
}

# Give the median ratio of each first run's time to its second's
# Each is a list of {SECONDS PEAK} runs, a run of FIRST paired with the run
# of SECOND that followed it.
proc ital::roundtrip::pair_ratio {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        ital::fail "the read times come in [llength $first] and [llength $second] runs, which do not pair"
    }
    set ratios {}
    foreach run $first other $second {
        if {![string is double -strict [lindex $other 0]] || [lindex $other 0] <= 0} {
            ital::fail "a read time of '[lindex $other 0]' s cannot divide another"
        }
        lappend ratios [expr {[lindex $run 0] / [lindex $other 0]}]
    }
    return [median $ratios]
}

proc ital::roundtrip::median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Summarise {SECONDS PEAK} runs
proc ital::roundtrip::summarise {runs} {
    if {[llength $runs] == 0} {
        ital::fail "no runs to summarise"
    }
    return [dict create seconds [median [lmap run $runs {lindex $run 0}]] \
        peak [tcl::mathfunc::max {*}[lmap run $runs {lindex $run 1}]]]
}

# Write the round trip report
# COMMAND is the command line that made it. MORE holds further lines, which
# follow the read time section.
proc ital::roundtrip::report {result times peak path command {more {}}} {
    set tree [dict get $result tree]
    set split [dict get $result split]
    set plan [dict get $result plan]
    set readback [dict get $result readback]
    set ratio [dict get $times ratio]
    set commit [exec git -C $ital::root rev-parse --short HEAD]
    set dirty [expr {[exec git -C $ital::root status --porcelain --untracked-files=no] eq "" ? "" : " with uncommitted changes"}]
    set cut [dict get $split cut]
    if {[dict get $result corner] ne ""} {
        set source "the kit's file"
        set file [file tail [dict get $result library]]
    } else {
        set source "the library's file"
        set file [dict get $result library]
    }
    set Source [string toupper $source 0 0]
    set subcommand [lindex [split $command] 1]

    set lines [list \
        "# Liberty round trip of [dict get $result title]" \
        "" \
        "This file is generated by `bin/ital $subcommand` (tcl/liberty/roundtrip.tcl)[expr {$subcommand eq "survey" ? ", which `make bench` runs" : ""}]. It is rewritten with each such run." \
        "" \
        "## Run" \
        "" \
        "The figures come from one run of `$command` at commit $commit$dirty on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] on a machine with [exec nproc --all] processors, of which the run could use [exec nproc]. $Source is $file, which holds library [dict get $result name]." \
        "" \
        "## Tree compare" \
        "" \
        "$Source was read, written, split, joined by make and read again. The two trees were compared group by group, statement by statement and value by value, numbers by their exact decimal value." \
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
        "OpenSTA read $source and the joined file, each with a netlist holding one instance of each cell. It read back the properties of every library pin, the slew and capacitance limits, power under a fixed activity, every timing table at every point of its grid with `report_dcalc -digits 10`, every power table at every point of its grid with `report_power -digits 10`, and the rise and fall capacitance of every input pin as the slews of a 1 kOhm drive. The two readbacks were compared line by line." \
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
    if {[dict get $plan off_grid] > 0} {
        lappend lines "" "Of the table points read, [dict get $plan off_grid] lie on inout pins. OpenSTA adds such a pin's own capacitance to its load and takes the slew the cell drives on it, so it reads these points off the grid. Both readbacks read them alike."
    }
    foreach warning [dict get $plan accepted] {
        lappend lines "" "The run accepted OpenSTA's warning [lindex $warning 0], which ends '[lindex $warning 1]'. The library sets default_fanout_load to 0, which matters only to fanout checks that the readback does not make."
    }
    lappend lines \
        "" \
        "## Read time and memory" \
        "" \
        "ITAL's reader and OpenSTA's read_liberty each read $source [dict get $times repeats] times, alternately and in fresh processes. The table gives each reader's median time and largest peak resident memory. The ratio is the median of the [dict get $times repeats] ratios of an ITAL read to the OpenSTA read that followed it, which the machine's load moves less than either time." \
        "" \
        "| reader | seconds | peak memory |" \
        "|---|---|---|" \
        "| ITAL | [::format %.2f [dict get $times ital seconds]] | [expr {[dict get $times ital peak] / 1024}] MB |" \
        "| OpenSTA | [::format %.2f [dict get $times sta seconds]] | [expr {[dict get $times sta peak] / 1024}] MB |" \
        "" \
        "ITAL's read took [::format %.2f $ratio] times as long as OpenSTA's. The architecture's bound is 20. The whole round trip, two trees held at once, peaked at [expr {$peak / 1024}] MB in ITAL's process, against the architecture's bound of 4 GB. OpenSTA's larger readback peaked at [expr {[dict get $result sta_peak] / 1024}] MB in a process of its own."
    lappend lines {*}$more
    ital::write_file $path [join $lines \n]\n
    return $ratio
}

# Library survey

namespace eval ital::roundtrip {
    # Bytes of library text that one survey child reads, which bounds its
    # memory; a larger library gets a child of its own
    variable batch_bytes 20000000

    # Libraries read back through OpenSTA in the survey: what each stands for,
    # its pattern under the survey's base and whether it must have lines
    # missing ';'. The first library in path order that fits is taken.
    variable readback_choices {
        {the ccsnoise corner} sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib 0
        {an SRAM macro} sky130_sram_macros/lib/*.lib 0
        {an IO library with lines missing ';'} sky130_fd_io/lib/*.lib 1
        {an IO pad with inout and three-state pins} sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib 0
    }

    # Libraries of other kits on the machine that the survey reads back too:
    # what each stands for, the environment variable that names its root, and
    # its path below that root
    variable other_libraries {
        {sky130_fd_sc_hdll at tt, whose mux cells name related_bus_pins} PDK_ROOT
            sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz
        {sky130_fd_sc_hs at tt, a library of 72 MB} FLOW_HOME
            platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
    }

}

# List the kit's libraries
proc ital::roundtrip::kit_libraries {} {
    set base [file join [ital::kit_root] libs.ref]
    set paths [lsort [glob -nocomplain -types f -directory $base */lib/*.lib]]
    if {[llength $paths] == 0} {
        ital::fail "no library matches */lib/*.lib under $base"
    }
    return $paths
}

# Name a path below the base
proc ital::roundtrip::relative {path base} {
    if {$base ne "" && [string first $base/ $path] == 0} {
        return [string range $path [string length $base/] end]
    }
    return $path
}

# Pack paths in order into batches of at most LIMIT bytes
proc ital::roundtrip::batches {paths limit} {
    set result {}
    set batch {}
    set bytes 0
    foreach path $paths {
        set size [expr {[file isfile $path] ? [file size $path] : 0}]
        if {[llength $batch] > 0 && $bytes + $size > $limit} {
            lappend result $batch
            set batch {}
            set bytes 0
        }
        lappend batch $path
        incr bytes $size
    }
    if {[llength $batch] > 0} {
        lappend result $batch
    }
    return $result
}

proc ital::roundtrip::first_line {text} {
    return [lindex [split $text \n] 0]
}

# Survey one library: read, write indented with its numbers kept, read again, compare
proc ital::roundtrip::survey_library {path written} {
    set row [dict create path $path result failed cells "" values "" missing "" note ""]
    if {![file isfile $path] || ![file readable $path]} {
        return [dict replace $row note "no readable file"]
    }
    try {
        set original [ital::liberty::read $path]
    } trap ITAL {message} {
        set message [first_line $message]
        if {[string first $path: $message] == 0} {
            set message "line [string range $message [string length $path:] end]"
        }
        return [dict replace $row result refused note $message]
    }

    # Count the lines warned of
    set notes [ital::liberty::notes]
    set missing [dict get $notes missing_semicolons]
    if {![string is entier -strict $missing] || $missing < 0} {
        ital::fail "the reader's notes give '$missing' lines missing ';'"
    }
    dict set row missing $missing
    if {$missing > 0} {
        dict set row note "first line missing ';' at [dict get $notes first_line]"
    }

    ital::liberty::write $original $written -numbers keep -layout indented
    try {
        set again [ital::liberty::read $written]
    } trap ITAL {message} {
        return [dict replace $row result differs note "ITAL refused its own file: [first_line $message]"]
    }
    set again_missing [dict get [ital::liberty::notes] missing_semicolons]
    set compared [ital::liberty::compare $original $again]
    file delete $written

    dict set row cells [dict get $compared cells]
    dict set row values [dict get $compared values]
    if {[dict get $compared differences] > 0} {
        return [dict replace $row result differs \
            note "[dict get $compared differences] differences, the first at [lindex [dict get $compared first] 0]"]
    }
    if {$again_missing != 0} {
        return [dict replace $row result differs note "ITAL wrote $again_missing lines without ';'"]
    }
    return [dict replace $row result equal]
}

# Survey a batch in a child, one line a library into OUTPUT
# An error in one library fails that library and the batch goes on.
proc ital::roundtrip::survey_batch {output folder args} {
    set channel [open $output w]
    try {
        foreach path $args {
            if {[catch {survey_library $path [file join $folder written.[pid].lib]} row]} {
                set row [dict create path $path result failed cells "" values "" missing "" \
                    note "error: [first_line $row]"]
            }
            puts $channel [list row $row]
            flush $channel
            ital::say "survey: [file tail $path]: [dict get $row result]"
        }
        puts $channel [list peak [peak_memory]]
    } finally {
        close $channel
    }
}

# Run the round trip of one library in a child, its figures into OUTPUT
proc ital::roundtrip::readback_child {output path} {
    set start [clock milliseconds]
    if {[catch {run_library $path} result]} {
        set line [list failed [first_line $result]]
    } else {
        set line [list result [dict create \
            tree_differences [dict get $result tree differences] \
            lines [dict get $result readback lines] \
            differing [dict get $result readback differing] \
            sta_peak [dict get $result sta_peak] \
            first [lindex [concat [dict get $result tree first] [dict get $result readback differences]] 0]]]
    }
    set seconds [::format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]]
    ital::write_file $output "$line\n[list peak [peak_memory]]\n[list seconds $seconds]\n"
}

# Read a survey child's rows
# Returns {ROWS PEAK}. Every path of the batch gets a row: one the child did
# not write fails with REASON, or with the garbled line that ended the reading.
proc ital::roundtrip::batch_rows {output paths reason} {
    set rows {}
    set peak ""
    set lines {}
    if {[file exists $output]} {
        set lines [split [string trimright [ital::read_file $output] \n] \n]
    }
    foreach line $lines {
        set expected [lindex $paths [llength $rows]]
        if {[catch {llength $line} length] || $length != 2} {
            set reason "the survey child wrote a garbled line: [string range $line 0 80]"
            break
        }
        lassign $line kind value
        if {$kind eq "peak" && [string is entier -strict $value] && $peak eq ""} {
            set peak $value
            continue
        }
        if {$kind ne "row" || $peak ne "" || [catch {dict size $value}]
                || [lsort [dict keys $value]] ne {cells missing note path result values}
                || [dict get $value path] ne $expected
                || [dict get $value result] ni {equal differs refused failed}} {
            set reason "the survey child wrote a garbled line: [string range $line 0 80]"
            break
        }
        lappend rows $value
    }
    foreach path [lrange $paths [llength $rows] end] {
        lappend rows [dict create path $path result failed cells "" values "" missing "" note $reason]
    }
    return [list $rows $peak]
}

# Read a readback child's figures into a row
# The child writes its result, its peak memory in kB and its seconds, one line each.
proc ital::roundtrip::readback_row {output pick reason} {
    set row [dict merge $pick [dict create result failed tree_differences "" lines "" differing "" note $reason \
        peak "" sta_peak "" seconds ""]]
    if {![file exists $output]} {
        return $row
    }
    set lines [split [string trimright [ital::read_file $output] \n] \n]
    set garbled [dict replace $row note "the readback child wrote garbled figures: [string range [lindex $lines 0] 0 80]"]
    if {[llength $lines] != 3 || [catch {lindex $lines 0 0} kind]
            || [catch {lindex $lines 1 1} peak] || [lindex $lines 1 0] ne "peak" || ![string is entier -strict $peak]
            || [catch {lindex $lines 2 1} seconds] || [lindex $lines 2 0] ne "seconds" || ![string is entier -strict $seconds]} {
        return $garbled
    }
    dict set row peak $peak
    dict set row seconds $seconds
    set value [lindex $lines 0 1]
    if {$kind eq "failed"} {
        return [dict replace $row note $value]
    }
    if {$kind ne "result" || [catch {dict size $value}]
            || [lsort [dict keys $value]] ne {differing first lines sta_peak tree_differences}} {
        return $garbled
    }
    foreach key {tree_differences lines differing sta_peak} {
        if {![string is entier -strict [dict get $value $key]]} {
            return [dict replace $row note "the readback child gave $key as '[dict get $value $key]'"]
        }
        dict set row $key [dict get $value $key]
    }
    if {[dict get $value tree_differences] > 0 || [dict get $value differing] > 0} {
        return [dict replace $row result differs note [dict get $value first]]
    }
    if {$reason ne ""} {
        return $row
    }
    return [dict replace $row result equal note ""]
}

# Find the libraries of other kits
# OTHERS gives what each stands for, the variable that names its root and its
# path below it. A library whose root is not set or whose file is missing has
# no path and says why, and its readback fails.
proc ital::roundtrip::other_picks {others} {
    set picks {}
    foreach {why variable below} $others {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            lappend picks [dict create why $why path "" note "$variable is not set, so $below cannot be found"]
            continue
        }
        set path [file join $::env($variable) $below]
        set name "\$$variable/$below"
        if {![file isfile $path]} {
            lappend picks [dict create why $why path "" name $name note "no library file $name"]
            continue
        }
        lappend picks [dict create why $why path $path name $name note ""]
    }
    return $picks
}

# Choose the libraries to read back
proc ital::roundtrip::readback_picks {rows base choices} {
    set picks {}
    foreach {why pattern needs_missing} $choices {
        set chosen ""
        foreach row [lsort -index 0 [lmap row $rows {list [dict get $row path] $row}]] {
            set row [lindex $row 1]
            set missing [dict get $row missing]
            if {[string match $pattern [relative [dict get $row path] $base]]
                    && (!$needs_missing || ([string is entier -strict $missing] && $missing > 0))} {
                set chosen [dict get $row path]
                break
            }
        }
        set rule "no surveyed library matches $pattern[expr {$needs_missing ? " with lines missing ';'" : ""}]"
        lappend picks [dict create why $why path $chosen note [expr {$chosen eq "" ? $rule : ""}]]
    }
    return $picks
}

# Build the command of a readback child
proc ital::roundtrip::readback_command {script folder index pick} {
    ital::say "survey: read back [dict get $pick path], [dict get $pick why]"
    return [list [info nameofexecutable] $script readback_child [file join $folder readback$index.txt] [dict get $pick path]]
}

# Write the script that a child runs
proc ital::roundtrip::child_script {folder setup} {
    set lines [list \
        "# Generated by ital::roundtrip::survey for its child processes" \
        [list lappend auto_path [file join $ital::root tcl]] \
        {package require ital}]
    if {$setup ne ""} {
        lappend lines [list source [file normalize $setup]]
    }
    lappend lines {ital::roundtrip::[lindex $argv 0] {*}[lrange $argv 1 end]}
    set path [file join $folder child.tcl]
    ital::write_file $path [join $lines \n]\n
    return $path
}

# Quote a word for the shell of a make recipe
proc ital::roundtrip::recipe_word {word} {
    return "'[string map [list ' '\\'' \$ \$\$] $word]'"
}

# Run commands under make, at most JOBS at once
# Each recipe writes its command's exit status to a file, so that a child that
# fails neither stops make nor loses how it ended. Returns for each command, in
# order, "" when it exited with status 0 or else how it ended.
proc ital::roundtrip::run_children {commands jobs folder name} {
    set targets {}
    set rules ""
    set index 0
    foreach command $commands {
        set status [file join $folder $name.$index.status]
        file delete -force $status
        lappend targets $status
        append rules "$status:\n\t[join [lmap word $command {recipe_word $word}] { }]; echo \$\$? > [recipe_word $status]\n\n"
        incr index
    }
    if {[llength $commands] == 0} {
        return {}
    }
    set makefile [file join $folder $name.mk]
    ital::write_file $makefile "# Survey children, written by ital::roundtrip::survey\n\nall: [join $targets { }]\n\n$rules"
    # Judge each child by its status file alone, as one whose recipe shell died
    # leaves none and fails make
    if {[catch {exec make --no-print-directory -k -f $makefile -j $jobs >@ stdout 2>@ stderr} message]} {
        ital::say "survey: make ended with an error, and every child without an exit status fails: [first_line $message]"
    }

    set ends {}
    foreach status $targets {
        set text [expr {[file exists $status] ? [string trim [ital::read_file $status]] : ""}]
        if {![string is entier -strict $text]} {
            lappend ends "left no exit status"
        } elseif {$text == 0} {
            lappend ends ""
        } elseif {$text > 128} {
            lappend ends "was killed by signal [expr {$text - 128}]"
        } else {
            lappend ends "exited with status $text"
        }
    }
    return $ends
}

# Survey libraries in child processes, then read some back through OpenSTA
# Options: -jobs, children at once; -base, the folder that names are given
# under; -batch, bytes a child; -setup, a script each child sources after the
# package; -choices, the libraries to read back as in readback_choices;
# -others, the libraries of other kits to read back as in other_libraries.
proc ital::roundtrip::survey {paths folder args} {
    variable batch_bytes
    variable readback_choices
    variable other_libraries
    set defaults [dict create -jobs 2 -base "" -batch $batch_bytes -setup "" -choices $readback_choices \
        -others $other_libraries]
    foreach name [dict keys $args] {
        if {![dict exists $defaults $name]} {
            ital::fail "unknown survey option $name"
        }
    }
    set options [dict merge $defaults $args]
    set jobs [dict get $options -jobs]
    if {![string is entier -strict $jobs] || $jobs < 1} {
        ital::fail "the count of jobs must be a whole number of at least 1, not '$jobs'"
    }
    if {[llength $paths] == 0} {
        ital::fail "no libraries to survey"
    }
    set paths [lsort $paths]
    set start [clock milliseconds]
    file delete -force $folder
    file mkdir $folder
    set script [child_script $folder [dict get $options -setup]]

    # Order the batches largest first, so that no large library runs alone at the end
    set batches [batches $paths [dict get $options -batch]]
    set order {}
    set index 0
    foreach batch $batches {
        set bytes 0
        foreach path $batch {
            incr bytes [expr {[file isfile $path] ? [file size $path] : 0}]
        }
        lappend order [list $bytes $index]
        incr index
    }
    set order [lmap entry [lsort -integer -decreasing -index 0 $order] {lindex $entry 1}]
    ital::say "survey: [llength $paths] libraries in [llength $batches] batches, $jobs at once"

    # Pick the readbacks chosen by path alone, which start before the batches
    # as they take the longest, those of other kits first; the rest wait for
    # the survey's rows
    set base [dict get $options -base]
    set choices [dict get $options -choices]
    set picks [readback_picks [lmap path $paths {dict create path $path missing ""}] $base $choices]
    set kit_picks [llength $picks]
    lappend picks {*}[other_picks [dict get $options -others]]
    set early {}
    set late {}
    for {set index $kit_picks} {$index < [llength $picks]} {incr index} {
        if {[dict get [lindex $picks $index] path] ne ""} {
            lappend early $index
        }
    }
    set index 0
    foreach {why pattern needs_missing} $choices {
        if {$needs_missing} {
            lappend late $index
        } elseif {[dict get [lindex $picks $index] path] ne ""} {
            lappend early $index
        }
        incr index
    }

    set commands {}
    foreach index $early {
        lappend commands [readback_command $script $folder $index [lindex $picks $index]]
    }
    foreach index $order {
        lappend commands [list [info nameofexecutable] $script survey_batch [file join $folder batch$index.txt] \
            $folder {*}[lindex $batches $index]]
    }
    set ends [run_children $commands $jobs $folder first]
    set readback_ends [lrange $ends 0 [llength $early]-1]
    set ends [lrange $ends [llength $early] end]

    # Collect the rows in path order
    set found {}
    set children {}
    foreach index $order end $ends {
        set reason "the survey child [expr {$end eq "" ? "exited" : $end}] before it surveyed the library"
        lassign [batch_rows [file join $folder batch$index.txt] [lindex $batches $index] $reason] rows peak
        foreach row $rows {
            dict set found [dict get $row path] $row
        }
        lappend children [dict create kind survey libraries [llength [lindex $batches $index]] end $end peak $peak]
    }
    set rows [lmap path $paths {dict get $found $path}]

    # Read back the libraries chosen by their rows
    set chosen [readback_picks $rows $base $choices]
    set commands {}
    set runs $early
    foreach index $late {
        lset picks $index [lindex $chosen $index]
        if {[dict get [lindex $chosen $index] path] ne ""} {
            lappend runs $index
            lappend commands [readback_command $script $folder $index [lindex $picks $index]]
        }
    }
    lappend readback_ends {*}[run_children $commands $jobs $folder late]

    set readbacks {}
    set index 0
    foreach pick $picks {
        set run [lsearch -exact $runs $index]
        if {$run < 0} {
            lappend readbacks [dict merge $pick [dict create result failed tree_differences "" lines "" differing "" \
                peak "" sta_peak "" seconds ""]]
        } else {
            set end [lindex $readback_ends $run]
            set reason [expr {$end eq "" ? "" : "the readback child $end"}]
            set row [readback_row [file join $folder readback$index.txt] $pick $reason]
            lappend readbacks $row
            lappend children [dict create kind readback libraries 1 end $end peak [dict get $row peak]]
        }
        incr index
    }

    return [dict create rows $rows readbacks $readbacks children $children base [dict get $options -base] \
        jobs $jobs batch [dict get $options -batch] batches [llength $batches] \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Take the line and the near part out of a refusal
proc ital::roundtrip::refusal_kind {note} {
    regsub {^line [0-9]+: } $note "" kind
    regsub { near '.*'$} $kind "" kind
    return $kind
}

# Count the survey's results and refusals
proc ital::roundtrip::survey_totals {survey} {
    set totals [dict create equal 0 differs 0 refused 0 failed 0 libraries 0 warned 0 missing 0 kinds {} peak ""]
    foreach row [dict get $survey rows] {
        dict incr totals [dict get $row result]
        dict incr totals libraries
        if {[dict get $row missing] ne "" && [dict get $row missing] > 0} {
            dict incr totals warned
            dict incr totals missing [dict get $row missing]
        }
        if {[dict get $row result] eq "refused"} {
            set kind [refusal_kind [dict get $row note]]
            if {![dict exists $totals kinds $kind]} {
                dict set totals kinds $kind [list 0 [dict get $row path]]
            }
            dict set totals kinds $kind [lreplace [dict get $totals kinds $kind] 0 0 \
                [expr {[lindex [dict get $totals kinds $kind] 0] + 1}]]
        }
    }
    foreach child [dict get $survey children] {
        set peak [dict get $child peak]
        if {$peak ne "" && ([dict get $totals peak] eq "" || $peak > [dict get $totals peak])} {
            dict set totals peak $peak
        }
    }
    return $totals
}

# Write the survey's sections of the report
proc ital::roundtrip::survey_lines {survey} {
    set totals [survey_totals $survey]
    set base [dict get $survey base]
    set peak [dict get $totals peak]
    set lines [list \
        "" \
        "## Survey of the kit's libraries" \
        "" \
        "Every library that the pattern */lib/*.lib finds under the kit's libs.ref was read, written indented with its numbers as the file gives them, read again, and the two trees compared as above. Batches of libraries of at most [dict get $survey batch] bytes each ran in a child process of their own, at most [dict get $survey jobs] at once, [dict get $survey batches] batches in all. The survey and its readbacks took [::format %.0f [dict get $survey seconds]] seconds, and the largest child peaked at [expr {$peak eq "" ? "an unknown size, as no child gave its peak" : "[expr {$peak / 1024}] MB"}]. A library that the reader refuses is written down with the reader's message. A library that reads but differs after the round trip, or that could not be surveyed, fails the run after this report is written." \
        "" \
        "| result | libraries |" \
        "|---|---|" \
        "| read and compared equal | [dict get $totals equal] |" \
        "| read but differ after the round trip | [dict get $totals differs] |" \
        "| refused by the reader | [dict get $totals refused] |" \
        "| could not be surveyed | [dict get $totals failed] |" \
        "| all | [dict get $totals libraries] |" \
        "" \
        "Of the libraries read, [dict get $totals warned] hold simple attributes whose line ends without `;`, [dict get $totals missing] such lines in all. ITAL warns of them and writes the `;`."]
    if {[dict size [dict get $totals kinds]] > 0} {
        lappend lines "" "The reader refused libraries with these messages." "" \
            "| message | libraries | first library |" "|---|---|---|"
        dict for {kind entry} [dict get $totals kinds] {
            lassign $entry count first
            lappend lines "| [cell $kind] | $count | [relative $first $base] |"
        }
    }

    lappend lines \
        "" \
        "## OpenSTA readback of further libraries" \
        "" \
        "Each of these libraries made the round trip of `bin/ital roundtrip -lib` in a child process: read, written, split, joined by make, read again and compared as a tree, then read back through OpenSTA beside the joined file and compared line by line. The first are libraries of the kit, the last libraries of other kits on the machine. The time is the child's whole round trip. The peak memory is that of the child's own process, and OpenSTA's peak that of the larger of its two readbacks. A readback that differs or cannot run fails the run after this report is written." \
        "" \
        "| library | chosen as | tree differences | lines compared | differing lines | seconds | peak memory | OpenSTA's peak | result |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach row [dict get $survey readbacks] {
        if {[dict exists $row name]} {
            set library [dict get $row name]
        } elseif {[dict get $row path] eq ""} {
            set library none
        } else {
            set library [relative [dict get $row path] $base]
        }
        set result [dict get $row result]
        if {[dict get $row note] ne ""} {
            append result ": [dict get $row note]"
        }
        set figures [lmap key {tree_differences lines differing seconds} {
            expr {[dict get $row $key] eq "" ? "-" : [dict get $row $key]}
        }]
        foreach key {peak sta_peak} {
            lappend figures [expr {[dict get $row $key] eq "" ? "-" : "[expr {[dict get $row $key] / 1024}] MB"}]
        }
        lappend lines "| $library | [dict get $row why] | [join $figures { | }] | [cell $result] |"
    }

    # List the libraries that did not compare equal, the rest in the CSV only
    lappend lines \
        "" \
        "## Libraries that did not compare equal" \
        "" \
        "The other [dict get $totals equal] libraries read and compared equal. The same run writes every library with its counts to [ital::histograms::shown [ital::build reports liberty_survey.csv]]. A dash stands for a count that the library's result leaves out." \
        "" \
        "| library | result | cells | values | lines missing `;` | note |" \
        "|---|---|---|---|---|---|"
    foreach row [dict get $survey rows] {
        if {[dict get $row result] eq "equal"} {
            continue
        }
        set counts [lmap key {cells values missing} {
            expr {[dict get $row $key] eq "" ? "-" : [dict get $row $key]}
        }]
        lappend lines "| [relative [dict get $row path] $base] | [dict get $row result] | [join $counts { | }] | [cell [dict get $row note]] |"
    }
    return $lines
}

# Write every surveyed library with its result and counts as CSV
proc ital::roundtrip::survey_csv {survey path} {
    set base [dict get $survey base]
    set lines [list library,result,cells,values,missing_semicolons,note]
    foreach row [dict get $survey rows] {
        set note [dict get $row note]
        if {[regexp {[,"\n]} $note]} {
            set note "\"[string map {\" \"\" \n " "} $note]\""
        }
        lappend lines [join [list [relative [dict get $row path] $base] [dict get $row result] \
            [dict get $row cells] [dict get $row values] [dict get $row missing] $note] ,]
    }
    file mkdir [file dirname $path]
    ital::write_file $path "[join $lines \n]\n"
    return $path
}

# Make text safe in a table cell
proc ital::roundtrip::cell {text} {
    return [string map [list | \\| \n " "] $text]
}

# Fail on a library that differs or was not surveyed, and on a readback that
# differs or did not run
proc ital::roundtrip::survey_check {survey} {
    set failures {}
    foreach {result what} {differs "differ after the round trip" failed "could not be surveyed"} {
        set rows [lmap row [dict get $survey rows] {
            if {[dict get $row result] ne $result} continue
            set row
        }]
        if {[llength $rows] > 0} {
            set first [lindex $rows 0]
            lappend failures "survey: [llength $rows] libraries $what, the first [dict get $first path]: [dict get $first note]"
        }
    }
    foreach child [dict get $survey children] {
        if {[dict get $child end] ne ""} {
            lappend failures "survey: a [dict get $child kind] child [dict get $child end]"
        }
    }
    foreach row [dict get $survey readbacks] {
        switch -- [dict get $row result] {
            equal {}
            differs {
                lappend failures "survey: the readback of [dict get $row path] differs in [dict get $row tree_differences] tree places and [dict get $row differing] lines, the first [dict get $row note]"
            }
            default {
                lappend failures "survey: the readback of [dict get $row why] could not run: [dict get $row note]"
            }
        }
    }
    if {[llength $failures] > 0} {
        ital::fail [join $failures "\nital: "]
    }
}
