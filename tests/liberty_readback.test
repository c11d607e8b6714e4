# Liberty readback of a subset of the kit's tt corner, and the faults it must catch

source [file join [file dirname [info script]] common.tcl]

set kit_path [ital::kit_path liberty -corner tt_025C_1v80]
set kit [ital::liberty::read $kit_path]

puts "round trip: a subset of the kit with planted swaps"

# Cells with a full adder's two outputs, a flip-flop's checks and a three-state output
set cells {sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__inv_1}
set folder [scratch roundtrip_subset]
set subset [ital::liberty::subset $kit $cells]
ital::liberty::write $subset [file join $folder kit.lib]
ital::liberty::split_library $subset [file join $folder ital.split]
ital::write_file [file join $folder ital.lib] [ital::liberty::join_split [file join $folder ital.split]]
ital::readback::plan $subset [file join $folder readback]
set reference [ital::readback::run [file join $folder kit.lib] [file join $folder readback] [file join $folder readback kit.txt]]

# Read a changed copy back and compare it with the kit's subset
proc readback_of {name tree} {
    set path [file join $::folder $name.lib]
    ital::liberty::write $tree $path
    set output [ital::readback::run $path [file join $::folder readback] [file join $::folder readback $name.txt]]
    return [ital::readback::compare $::reference $output]
}

# The sections of the readback where the differences lie
proc sections_of {result} {
    set lines [split [ital::read_file $::reference] \n]
    set found {}
    foreach difference [dict get $result differences] {
        regexp {^line ([0-9]+):} $difference -> line
        for {set index [expr {$line - 1}]} {$index >= 0} {incr index -1} {
            if {[string match "== *" [lindex $lines $index]]} {
                lappend found [string range [lindex $lines $index] 3 end]
                break
            }
        }
    }
    return [lsort -unique $found]
}

# Change the fa_1 group at PATH, a list of {type name} steps, with SCRIPT on variable group
proc changed {path script} {
    set cell_index [lsearch -exact [lmap group [ital::liberty::groups $::subset] {ital::liberty::name $group}] sky130_fd_sc_hd__fa_1]
    set indices [list 3 $cell_index]
    set group [lindex $::subset {*}$indices]
    foreach step $path {
        lassign $step type name which
        set matches {}
        set position 0
        foreach child [ital::liberty::groups $group] {
            if {[ital::liberty::type $child] eq $type && ($name eq "" || [ital::liberty::name $child] eq $name)} {
                lappend matches $position
            }
            incr position
        }
        set position [lindex $matches [expr {$which eq "" ? 0 : $which}]]
        lappend indices 3 $position
        set group [lindex $group 3 $position]
    }
    set tree $::subset
    lset tree {*}$indices [apply [list {group} "$script; return \$group"] $group]
    return $tree
}

test subset-clean {the subset written through ITAL's split reads back equal} -body {
    set result [ital::readback::compare $reference \
        [ital::readback::run [file join $folder ital.lib] [file join $folder readback] [file join $folder readback ital.txt]]]
    list [expr {[dict get $result lines] > 1000}] [dict get $result differences]
} -result {1 {}}

test swap-capacitance {swapped rise and fall capacitance of fa_1 pin A is caught} -body {
    set tree [changed {{pin A}} {
        set rise [ital::liberty::attribute $group rise_capacitance]
        set fall [ital::liberty::attribute $group fall_capacitance]
        set index 0
        foreach statement [lindex $group 2] {
            switch -- [lindex $statement 1] {
                rise_capacitance {lset group 2 $index 2 $fall}
                fall_capacitance {lset group 2 $index 2 $rise}
            }
            incr index
        }
    }]
    set result [readback_of swapped_capacitance $tree]
    list [expr {[llength [dict get $result differences]] > 0}] [expr {"capacitance" in [sections_of $result]}] \
        [expr {[dict get [ital::liberty::compare $subset $tree] differences] > 0}]
} -result {1 1 1}

test swap-power {swapped rise and fall power of fa_1 COUT is caught} -body {
    set tree [changed {{pin COUT} {internal_power {}}} {
        set index 0
        foreach child [lindex $group 3] {
            switch -- [lindex $child 0] {
                rise_power {lset group 3 $index 0 fall_power}
                fall_power {lset group 3 $index 0 rise_power}
            }
            incr index
        }
    }]
    set result [readback_of swapped_power $tree]
    list [expr {[llength [dict get $result differences]] > 0}] [expr {"power" in [sections_of $result]}] \
        [expr {[dict get [ital::liberty::compare $subset $tree] differences] > 0}]
} -result {1 1 1}

test change-table {one changed entry of a delay table is caught in the tables} -body {
    set tree [changed {{pin SUM} {timing {}} {cell_rise {}}} {
        set index [lsearch -exact -index 1 [lindex $group 2] values]
        set rows [lindex $group 2 $index 2]
        set last [split [ital::liberty::unquote [lindex $rows end]] ,]
        lset last end [expr {[lindex $last end] * 1.001}]
        lset group 2 $index 2 end [ital::liberty::quote [join $last ,]]
    }]
    sections_of [readback_of changed_table $tree]
} -result tables

test change-leakage {one changed leakage value is caught in the power} -body {
    set tree [changed {{leakage_power {} 3}} {
        set index [lsearch -exact -index 1 [lindex $group 2] value]
        lset group 2 $index 2 [expr {[lindex $group 2 $index 2] * 1.01}]
    }]
    expr {"power" in [sections_of [readback_of changed_leakage $tree]]}
} -result 1

puts "round trip: the committed sample, read by OpenSTA and Yosys"

test readers-fresh {the fresh library, joined from the committed sample, reads with no warning} -body {
    set joined [file join [scratch roundtrip_fresh] ital_sky130_fd_sc_hd__tt_025C_1v80.lib]
    ital::write_file $joined [ital::liberty::join_split [file join $::test_root samples ital_sky130_fd_sc_hd__tt_025C_1v80.split]]
    ital::readback::reader_messages $joined [scratch roundtrip_readers]
} -result {}

cleanupTests
