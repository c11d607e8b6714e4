# Continuous integration: every package and tool the code uses is checked

source [file join [file dirname [info script]] common.tcl]

set ci [ital::read_file [file join $::test_root .ci run]]

# List the Tcl packages and the programs that the product and the tests call
set sources [concat [glob [file join $::test_root tcl *.tcl] [file join $::test_root tcl * *.tcl]] [list [file join $::test_root bin ital]] \
    [glob [file join $::test_root tests *.test]] [glob [file join $::test_root tests *.tcl]]]
set packages {}
set programs {}
foreach path $sources {
    if {[file tail $path] eq "ci.test"} {
        continue
    }
    set text [ital::read_file $path]
    foreach {- name} [regexp -all -inline -line {^\s*package require ([A-Za-z][A-Za-z0-9_:]*)} $text] {
        dict set packages $name $path
    }
    foreach {- name} [regexp -all -inline {\mexec (?:\{\*\}\[ital::watchdog [^]]+\] )?([a-z][a-z0-9_-]+)} $text] {
        dict set programs $name $path
    }
    foreach {- name} [regexp -all -inline {open \|\[list (?:\{\*\}\S+ )?([a-z][a-z0-9_-]+)} $text] {
        dict set programs $name $path
    }
}
puts "ci: [dict size $packages] packages and [dict size $programs] programs named in the sources"

test ci-packages {.ci/run checks every Tcl package that the sources require} -body {
    set unchecked {}
    dict for {name path} $packages {
        if {$name in {ital Tcl tcltest}} {
            continue
        }
        if {[string first "package require $name" $ci] < 0} {
            lappend unchecked "$name ([file tail $path])"
        }
    }
    set unchecked
} -result {}

test ci-tcltest {.ci/run checks the test harness's package} -body {
    regexp {package require tcltest} $ci
} -result 1

test ci-programs {.ci/run installs or requires every program that the sources run} -body {
    set unchecked {}
    dict for {name path} $programs {
        if {[string first "\[$name\]=" $ci] < 0 && [string first "command -v $name " $ci] < 0} {
            lappend unchecked "$name ([file tail $path])"
        }
    }
    set unchecked
} -result {}

test ci-unused {.ci/run checks no Tcl package that nothing requires} -body {
    set unused {}
    foreach {- name} [regexp -all -inline {package require ([a-z0-9:]+)} $ci] {
        if {![dict exists $packages $name]} {
            lappend unused $name
        }
    }
    set unused
} -result {}

puts "ci: procedure lengths"

# List the procedures of TEXT longer than LIMIT lines, from the proc line to
# the closing brace in the first column, as name and length
proc long_procedures {text limit} {
    set long {}
    set name ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^proc (\S+)} $line -> found]} {
            if {$name ne ""} {
                error "procedure $name of line $start has no closing brace before line $number"
            }
            set name $found
            set start $number
        } elseif {$name ne "" && $line eq "\}"} {
            set length [expr {$number - $start + 1}]
            if {$length > $limit} {
                lappend long [list $name $length]
            }
            set name ""
        }
    }
    if {$name ne ""} {
        error "procedure $name of line $start has no closing brace"
    }
    return $long
}

# Write a procedure of LENGTH lines
proc procedure_of {name length} {
    return "proc $name \{\} \{\n[string repeat "    set x 1\n" [expr {$length - 2}]]\}\n"
}

test length-at-limit {a procedure of 150 lines passes, and one of 151 is listed} -body {
    long_procedures "[procedure_of fits 150][procedure_of over 151]" 150
} -result {{over 151}}

test length-unclosed {a procedure without its closing brace fails} -body {
    long_procedures "[procedure_of fits 10]proc open \{\} \{\n    set x 1\n" 150
} -returnCodes error -result {procedure open of line 11 has no closing brace}

test length-product {no procedure of the package is over 150 lines} -body {
    set long {}
    foreach path [lsort [glob [file join $::test_root tcl *.tcl] [file join $::test_root tcl * *.tcl]]] {
        foreach entry [long_procedures [ital::read_file $path] 150] {
            lappend long "[lindex $entry 0] ([lindex $entry 1] lines)"
        }
    }
    set long
} -result {}

cleanupTests
