# ITAL package: configuration and shared helpers

package require Tcl 8.6

namespace eval ital {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable version 0.1

    # Default library, corners and cells, the training shifts, and the budgets
    # Each budget is a ceiling of a cold two-core make test, in minutes, over
    # the steps of make test that it covers. With the 4 minutes of the ss and
    # ff corners and the 4 of soft breakdown, not built yet, they make the
    # 50 minutes of the architecture's Budgets section.
    variable defaults {
        kit sky130A
        library sky130_fd_sc_hd
        corners {
            tt_025C_1v80 {process tt vdd 1.8 temp 25 shift 0 base tt_025C_1v80}
            tt_025C_1v80_dvth060 {process tt vdd 1.8 temp 25 shift 60 base tt_025C_1v80}
            tt_025C_1v80_dvth150 {process tt vdd 1.8 temp 25 shift 150 base tt_025C_1v80}
        }
        cells {
            sky130_fd_sc_hd__a2bb2oi_1
            sky130_fd_sc_hd__mux2i_2
            sky130_fd_sc_hd__fa_1
            sky130_fd_sc_hd__xnor3_1
            sky130_fd_sc_hd__nor4b_4
            sky130_fd_sc_hd__buf_8
            sky130_fd_sc_hd__inv_1
            sky130_fd_sc_hd__nand2_1
        }
        training_shifts {50 100}
        budgets {
            unit-tests {minutes 6 steps {{unit tests}}}
            fresh-library {minutes 11 steps {{fresh library}}}
            training-shifts {minutes 10 steps {{training and aged libraries} {aged check}}}
            mapping-and-adder {minutes 5 steps {mapping adder histograms}}
            signoff {minutes 10 steps {signoff}}
        }
    }
}

proc ital::fail {message} {
    return -code error -errorcode {ITAL} $message
}

proc ital::say {message} {
    puts stdout "ital: $message"
    flush stdout
}

proc ital::warn {message} {
    puts stderr "ital: warning: $message"
    flush stderr
}

proc ital::build {args} {
    variable root
    set base [expr {[info exists ::env(ITAL_BUILD)] ? $::env(ITAL_BUILD) : [file join $root build]}]
    return [file join $base {*}$args]
}

proc ital::setting {key} {
    variable defaults
    return [dict get $defaults $key]
}

proc ital::corner {name} {
    set corners [setting corners]
    if {![dict exists $corners $name]} {
        fail "unknown corner $name; known corners: [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# Locate the kit under PDK_ROOT
proc ital::kit_root {{kit ""}} {
    if {$kit eq ""} {
        set kit [setting kit]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set; it must name the folder that holds the kit $kit"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $path]} {
        fail "kit $kit not found: no folder $path"
    }
    return $path
}

proc ital::kit_path {what args} {
    set options [dict merge {-kit ""} $args]
    set kit [kit_root [dict get $options -kit]]
    set library [setting library]
    switch -- $what {
        liberty {
            set corner [dict get $options -corner]
            set path [file join $kit libs.ref $library lib ${library}__$corner.lib]
        }
        mag {
            set path [file join $kit libs.ref $library mag [dict get $options -cell].mag]
        }
        magicrc {
            set path [file join $kit libs.tech magic [file tail $kit].magicrc]
        }
        models {
            set path [file join $kit libs.tech combined sky130.lib.spice]
        }
        verilog {
            set path [file join $kit libs.ref $library verilog $library.v]
        }
        primitives {
            set path [file join $kit libs.ref $library verilog primitives.v]
        }
        default {
            fail "unknown kit item $what"
        }
    }
    if {![file exists $path]} {
        fail "kit file missing: $path"
    }
    return $path
}

proc ital::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    try {
        fconfigure $channel -translation auto
        return [read $channel]
    } finally {
        close $channel
    }
}

# Write through a temporary file so that a reader never sees half a file
proc ital::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    try {
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $temporary $path
}

proc ital::sha256_text {text} {
    package require sha256
    return [sha2::sha256 -hex -- [encoding convertto utf-8 $text]]
}

# Hash many texts with sha256sum, each as sha256_text would
proc ital::sha256_texts {texts} {
    set folder [build digest.[pid]]
    file delete -force $folder
    file mkdir $folder
    try {
        set paths {}
        set index 0
        foreach text $texts {
            set path [file join $folder [incr index]]
            set channel [open $path wb]
            puts -nonewline $channel [encoding convertto utf-8 $text]
            close $channel
            lappend paths $path
        }
        set digests {}
        for {set first 0} {$first < [llength $paths]} {incr first 1000} {
            set digests [dict merge $digests [sha256_files [lrange $paths $first [expr {$first + 999}]]]]
        }
        return [lmap path $paths {dict get $digests $path}]
    } finally {
        file delete -force $folder
    }
}

# Hash files with sha256sum, which is far faster than the Tcl digest on model files
proc ital::sha256_files {paths} {
    if {[llength $paths] == 0} {
        return {}
    }
    set result {}
    foreach line [split [string trim [exec sha256sum -- {*}$paths]] \n] {
        if {![regexp {^([0-9a-f]{64})\s+\*?(.+)$} $line -> digest path]} {
            fail "sha256sum printed an unexpected line: $line"
        }
        dict set result $path $digest
    }
    return $result
}

# Read the cells of a locked limits file
# The file's [library] table lists the cells that its configuration judges, as
# cells = [ "NAME", ... ] over one or more lines. Any other line of that table
# is left alone; a cells list that is missing, empty or holds anything but
# quoted names fails.
proc ital::limits_cells {path} {
    set table ""
    set collecting 0
    set text ""
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        regsub {\s*#.*$} $line "" line
        if {$collecting} {
            append text " " $line
            if {[string first \] $line] >= 0} {
                break
            }
            continue
        }
        if {[regexp {^\s*\[\s*([^]]*?)\s*\]\s*$} $line -> table]} {
            continue
        }
        if {$table eq "library" && [regexp {^\s*cells\s*=\s*(.*)$} $line -> text]} {
            set first $number
            if {[string first \] $text] < 0} {
                set collecting 1
                continue
            }
            break
        }
    }
    if {![info exists first]} {
        fail "$path has no cells list in its \[library\] table"
    }
    if {![regexp {^\s*\[(.*)\]\s*$} $text -> inside]} {
        fail "$path line $first: the cells list does not close with \]"
    }
    # Take a trailing comma, which TOML allows
    regsub {,\s*$} $inside "" inside
    set cells {}
    foreach item [split $inside ,] {
        set item [string trim $item]
        if {[string trim $inside] eq ""} {
            break
        }
        if {![regexp {^"([A-Za-z0-9_]+)"$} $item -> cell]} {
            fail "$path line $first: '$item' in the cells list is not a quoted cell name"
        }
        lappend cells $cell
    }
    if {[llength $cells] == 0} {
        fail "$path line $first: the cells list is empty"
    }
    return $cells
}

# Digest the project's code and deck templates
proc ital::code_digest {} {
    variable root
    set paths {}
    foreach {folder pattern} {tcl *.tcl tcl */*.tcl decks *.sp magic *.tcl} {
        set found [glob -nocomplain -directory [file join $root $folder] $pattern]
        if {[llength $found] == 0} {
            fail "no $pattern file in [file join $root $folder] to digest"
        }
        lappend paths {*}$found
    }
    set paths [lsort $paths]
    set digests [sha256_files $paths]

    # Name each file by its path under the root, so that a copy elsewhere digests the same
    set skip [string length [file normalize $root]/]
    set lines [lmap path $paths {string cat [string range [file normalize $path] $skip end] " " [dict get $digests $path]}]
    return [sha256_text [join $lines \n]]
}

# Test a step's stamp
# KEY names every input of the step by content, the code among them. The step
# may be skipped when its stamp holds the same key and all of OUTPUTS exist.
proc ital::unchanged {name key outputs} {
    set path [build stamps $name]
    if {![file exists $path] || [read_file $path] ne "$key\n"} {
        return 0
    }
    foreach output $outputs {
        if {![file exists $output]} {
            return 0
        }
    }
    return 1
}

# Record a step's stamp once it has succeeded
proc ital::stamp {name key} {
    write_file [build stamps $name] "$key\n"
}

# Clear a stamp before a step runs, so that a failed run leaves none
proc ital::unstamp {name} {
    file delete [build stamps $name]
}

# Test for a finite number, as string is double also takes nan and inf
proc ital::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < Inf}]
}

# Prefix a command with a watchdog
# timeout sends TERM, then KILL ten seconds later, to the command and its
# children. The watchdog only fails a run that hangs and never decides a figure.
proc ital::watchdog {seconds} {
    return [list timeout --kill-after=10 [expr {int(ceil($seconds))}]]
}

# Detect a watchdog kill
proc ital::watchdog_fired {code} {
    lassign $code kind - status
    return [expr {$kind eq "CHILDSTATUS" && $status in {124 137}}]
}

# Fail a child that exited with an error, naming the watchdog if it ended it
proc ital::check_exit {program status message options limit} {
    if {!$status} {
        return
    }
    if {[watchdog_fired [dict get $options -errorcode]]} {
        fail "$program ran past the watchdog of $limit s and was killed"
    }
    fail "$program exited with an error: [lindex [split $message \n] 0]"
}

# Format a number
proc ital::number {value} {
    return [format %.6g $value]
}
