# The pending list: its form, its coverage of unbuilt cells and corners, and no accuracy gate

source [file join [file dirname [info script]] common.tcl]

# Read pending rows as {key reason} pairs
proc pending_rows {text} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            ital::fail "pending line $number has no reason: $line"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Find rows that break the project's rules
# CONFIGURATIONS gives each sign-off configuration's name its cells and corners.
proc pending_problems {rows configurations} {
    set problems {}
    set keys {}
    set names [join [dict keys $configurations] |]
    foreach row $rows {
        lassign $row key reason
        if {[dict exists $keys $key]} {
            lappend problems "$key is listed twice"
        }
        dict set keys $key 1
        if {[regexp "^($names):(reference|arcs|goals|logic)(:|\$)" $key]} {
            lappend problems "$key is an accuracy gate, which is never pending"
        } elseif {[regexp "^($names):liberty:(\[^/\]+)/(\[^/\]+)/present\$" $key -> name cell corner]} {
            if {$cell ni [dict get $configurations $name cells]} {
                lappend problems "$key names a cell outside the specification of $name"
            } elseif {$corner ni [dict get $configurations $name corners]} {
                lappend problems "$key names a corner outside the configuration $name"
            }
        } elseif {[regexp "^($names):liberty:(\[^/\]+)/present\$" $key -> name corner]} {
            if {$corner ni [dict get $configurations $name corners]} {
                lappend problems "$key names a corner outside the configuration $name"
            }
        } elseif {[regexp {^ital:adder:adder4/([A-Za-z0-9_]+)$} $key -> case]} {
            if {$case ne "dvth150"} {
                lappend problems "$key is a case of the adder's timed paths that gates, an accuracy gate, which is never pending"
            }
        } elseif {[regexp {^miss:([a-z0-9_]+):([A-Za-z0-9_.-]+)$} $key -> file name]} {
            if {$file eq "timestep"} {
                lappend problems "$key is a miss of the time-step check, an accuracy gate, which is never pending"
                continue
            }
            set path [file join $::test_root tests $file.test]
            if {![file exists $path] || ![regexp -line "^test [string map {. \\.} $name] " [ital::read_file $path]]} {
                lappend problems "$key names no test $name in tests/$file.test"
            }
        } elseif {[regexp {^unbuilt:[a-z0-9_-]+:[A-Za-z0-9_.-]+$} $key]} {
            if {[regexp -nocase {median|unseen|timed path} $key]} {
                lappend problems "$key is an accuracy gate, which is never pending"
            }
        } elseif {![string match "tool:*" $reason]} {
            lappend problems "$key is neither a missing cell or corner, an unbuilt part, nor a tool row"
        }
    }
    return $problems
}

# Split a configuration into its blocks of one kind
proc blocks_of {text kind} {
    return [lrange [split [string map [list "\[\[$kind\]\]" \x01] $text] \x01] 1 end]
}

# Read each sign-off configuration: its cells, corners, corners without a
# library and faults
set configurations {}
foreach path [lsort [glob -directory [file join $::test_root signoff] *.toml]] {
    if {[string match *.limits.toml $path]} {
        continue
    }
    set name [file rootname [file tail $path]]
    set text [ital::read_file $path]
    set corners {}
    set empty {}
    foreach block [blocks_of $text corner] {
        regexp {name\s*=\s*"([^"]+)"} $block -> corner
        lappend corners $corner
        if {[regexp {lib\s*=\s*\[\s*\]} $block]} {
            lappend empty $corner
        }
    }
    set faults {}
    foreach block [blocks_of $text fault] {
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $block -> fault]} {
            lappend faults $fault
        }
    }
    dict set configurations $name [dict create cells [ital::limits_cells [file join $::test_root signoff $name.limits.toml]] \
        corners $corners empty $empty faults $faults]
}
puts "the configurations [join [dict keys $configurations] {, }]"
set rows [pending_rows [ital::read_file [file join $::test_root signoff pending]]]
set keys [lmap row $rows {lindex $row 0}]

puts "the committed list"

test pending-rules {every row of signoff/pending keeps the rules} {
    pending_problems $rows $configurations
} {}

test pending-cells {every cell of the specification not built by default has its row} {
    set missing {}
    foreach cell [dict get $configurations ital cells] {
        set row "ital:liberty:$cell/tt_025C_1v80/present"
        if {$cell ni [ital::setting cells] && $row ni $keys} {
            lappend missing $cell
        }
    }
    set missing
} {}

test pending-corners {every corner without a library has its row} {
    set missing {}
    dict for {name configuration} $configurations {
        foreach corner [dict get $configuration empty] {
            if {"$name:liberty:$corner/present" ni $keys} {
                lappend missing $name/$corner
            }
        }
    }
    set missing
} {}

# Name the faults of every configuration
set built {}
dict for {name configuration} $configurations {
    lappend built {*}[dict get $configuration faults]
}

test pending-faults {every fault of the architecture is built or pending, and none both} {
    set wrong {}
    foreach fault {shift_on_nmos log10_model xnor3_rise_from_fall breakdown_source_by_position} {
        set listed [expr {"unbuilt:fault:$fault" in $keys}]
        if {($fault in $built) == $listed} {
            lappend wrong $fault
        }
    }
    set wrong
} {}

puts "the checker itself"

test rule-accuracy-gate {a kit median row is refused} {
    llength [pending_problems {{ital:reference:tt_025C_1v80/extracted {too far}}} $configurations]
} 1

test rule-accuracy-unbuilt {an accuracy gate dressed as an unbuilt part is refused} {
    llength [pending_problems {{unbuilt:goals:kit-median {later}}} $configurations]
} 1

test rule-unknown-cell {a row for a cell outside the specification is refused} {
    llength [pending_problems {{ital:liberty:sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/present {later}}} $configurations]
} 1

test rule-cell-of-other-configuration {a row for a cell that its configuration does not judge is refused} {
    list [llength [pending_problems {{aged:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80_dvth150/present {later}}} $configurations]] \
        [llength [pending_problems {{release:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80_dvth150/present {later}}} $configurations]]
} {1 0}

test rule-corner-of-other-configuration {a row for a corner that its configuration does not hold is refused} {
    list [llength [pending_problems {{ital:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80_dvth150/present {later}}} $configurations]] \
        [llength [pending_problems {{aged:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80_dvth150/present {later}}} $configurations]]
} {1 0}

test rule-accuracy-other-configuration {an accuracy gate of any configuration is refused} {
    list [llength [pending_problems {{aged:arcs:x {too far}}} $configurations]] \
        [llength [pending_problems {{release:reference:tt_025C_1v80/extracted {too far}}} $configurations]]
} {1 1}

test rule-twice {a row listed twice is refused} {
    llength [pending_problems {{unbuilt:nbti:model a} {unbuilt:nbti:model b}} $configurations]
} 1

test rule-tool {a tool row with another key is kept} {
    llength [pending_problems {{ital:liberty:odd {tool: the check misreads this}}} $configurations]
} 0

test rule-miss {a listed miss of a test that exists is kept} {
    llength [pending_problems {{miss:chunk:chunk-alone-agrees {0.3% off}}} $configurations]
} 0

test rule-miss-unknown {a listed miss of a test that does not exist is refused} {
    list [llength [pending_problems {{miss:chunk:chunk-alone-agree {0.3% off}}} $configurations]] \
        [llength [pending_problems {{miss:nofile:chunk-alone-agrees {0.3% off}}} $configurations]]
} {1 1}

test rule-timestep-miss {a listed miss of the time-step check, an accuracy gate, is refused} {
    llength [pending_problems {{miss:timestep:settings-slews {0.3% off}}} $configurations]
} 1

test rule-adder-beyond {a row of the adder's paths at 150 mV, beyond the fitted range, is kept} {
    llength [pending_problems {{ital:adder:adder4/dvth150 {path 1 -12%}}} $configurations]
} 0

test rule-adder-gated {a row of the adder's paths at a gated case is refused} {
    list [llength [pending_problems {{ital:adder:adder4/dvth060 {path 1 -12%}}} $configurations]] \
        [llength [pending_problems {{ital:adder:adder4/server {path 1 -12%}}} $configurations]]
} {1 1}

test rule-no-reason {a row without a reason fails} -body {
    pending_rows "unbuilt:nbti:model\n"
} -returnCodes error -match glob -result {*has no reason*}

cleanupTests
