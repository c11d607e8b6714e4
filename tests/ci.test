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

cleanupTests
