# Liberty tools on the kit's SRAM macro, IO and CCS noise libraries, and on the mux cells of sky130_fd_sc_hdll
#
# Each library is read from the machine at test time, written by ITAL, compared
# with the source's tree, and read back through OpenSTA against the source's
# file. A file that is missing fails its tests.

source [file join [file dirname [info script]] common.tcl]

proc ital_error {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "ITAL"} {
        return "not an ITAL error: $message"
    }
    return $message
}

# Find a kit library, failing when it is missing
proc kit_library {library file} {
    set path [file join [ital::kit_root] libs.ref $library lib $file]
    if {![file isfile $path]} {
        ital::fail "kit file missing: $path"
    }
    return $path
}

# Write a library, compare the trees and read both files back through OpenSTA
# Returns the tree compare, the plan and the readback compare.
proc kit_trip {name path tree} {
    set folder [scratch kit_$name]
    set written [file join $folder written.lib]
    puts "kit: write $name"
    ital::liberty::write $tree $written -numbers shortest -layout compact

    puts "kit: compare the trees of $name"
    set compared [ital::liberty::compare $tree [ital::liberty::read $written]]

    puts "kit: read $name back through OpenSTA"
    set readback [file join $folder readback]
    set plan [ital::readback::plan $tree $readback]
    set before [ital::readback::run $path $readback [file join $readback kit.txt]]
    set after [ital::readback::run $written $readback [file join $readback written.txt]]
    return [dict create tree $compared plan $plan readback [ital::readback::compare $before $after]]
}

# Keep the figures a test checks
proc tree_counts {trip} {
    return [dict remove [dict get $trip tree] first]
}

proc readback_counts {trip} {
    set readback [dict get $trip readback]
    return [list lines [expr {[dict get $readback lines] > 0}] differing [dict get $readback differing] \
        first [lindex [dict get $readback differences] 0]]
}

proc plan_counts {trip} {
    return [dict filter [dict get $trip plan] key instances ports probes left_out off_grid accepted]
}

set ccsn_note {CCS noise models, which OpenSTA does not read}
set fanout_warning {{1171 {default_fanout_load is 0.0.}}}

puts "kit: an SRAM macro library"

test kit-sram-tree {the SRAM macro library with its bus pins makes the round trip with no difference} -body {
    set path [kit_library sky130_sram_macros sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib]
    puts "kit: read $path"
    set sram [kit_trip sram $path [ital::liberty::read $path]]
    tree_counts $sram
} -result {cells 1 groups 114 attributes 214 values 596 differences 0}

test kit-sram-plan {every bit of the SRAM's buses is a port, and the memory groups are named as left out} -body {
    plan_counts $sram
} -result {instances 1 ports 121 probes 1074 left_out {{memory_write groups in bus groups, which hold no table the readback reads} 1 {memory_read groups in bus groups, which hold no table the readback reads} 2} off_grid 0 accepted {}}

test kit-sram-readback {OpenSTA reads the kit's SRAM file and ITAL's copy back the same} -body {
    readback_counts $sram
} -result {lines 1 differing 0 first {}}

puts "kit: an IO library with a missing semicolon"

test kit-io-notes {the analog pad library's missing semicolon is noted at its line} -body {
    set path [kit_library sky130_fd_io sky130_fd_io__top_analog_pad_ff_100C_1v60_5v50.lib]
    puts "kit: read $path"
    set tree [ital::liberty::read $path]
    ital::liberty::notes
} -result {missing_semicolons 1 first_line 81}

test kit-io-tree {the analog pad library makes the round trip with no difference} -body {
    set analog [kit_trip analog_pad $path $tree]
    tree_counts $analog
} -result {cells 1 groups 28 attributes 126 values 163 differences 0}

test kit-io-plan {the pad's inout pins are ports, its CCS noise stages are named and OpenSTA's fanout warning is accepted} -body {
    plan_counts $analog
} -result [list instances 1 ports 4 probes 0 left_out [list "ccsn_first_stage groups in pin groups, $ccsn_note" 4 \
    "ccsn_last_stage groups in pin groups, $ccsn_note" 4] off_grid 0 accepted $fanout_warning]

test kit-io-readback {OpenSTA reads the kit's analog pad file and ITAL's copy back the same} -body {
    readback_counts $analog
} -result {lines 1 differing 0 first {}}

puts "kit: an ordinary IO library"

test kit-gpio-tree {the GPIO pad library with its bus, inout pad and three-state function makes the round trip with no difference} -body {
    set path [kit_library sky130_fd_io sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib]
    puts "kit: read $path"
    set gpio [kit_trip gpio $path [ital::liberty::read $path]]
    tree_counts $gpio
} -result {cells 1 groups 580 attributes 1847 values 19654 differences 0}

test kit-gpio-plan {the GPIO pad's bus bits and inout pins are ports, and its points on inout pins are counted} -body {
    plan_counts $gpio
} -result [list instances 1 ports 29 probes 2028 left_out {} off_grid 713 accepted $fanout_warning]

test kit-gpio-readback {OpenSTA reads the kit's GPIO pad file and ITAL's copy back the same} -body {
    readback_counts $gpio
} -result {lines 1 differing 0 first {}}

puts "kit: two cells of a CCS noise corner"

test kit-ccsnoise-tree {a subset of two cells of the ss_n40C_1v60 CCS noise corner makes the round trip with no difference} -body {
    set path [kit_library sky130_fd_sc_hd sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib]
    puts "kit: read $path"
    set corner [ital::liberty::read $path]
    puts "kit: subset two cells"
    set subset [ital::liberty::subset $corner {sky130_fd_sc_hd__a2111o_1 sky130_fd_sc_hd__dfrtp_1}]
    unset corner
    set subset_path [file join [scratch kit_ccsnoise_subset] subset.lib]
    ital::liberty::write $subset $subset_path
    set ccsnoise [kit_trip ccsnoise $subset_path $subset]
    tree_counts $ccsnoise
} -result {cells 2 groups 584 attributes 2181 values 22191 differences 0}

test kit-ccsnoise-plan {the CCS noise stages of pins and timing groups are named as left out, and no table of theirs is probed} -body {
    plan_counts $ccsnoise
} -result [list instances 2 ports 10 probes 767 left_out [list \
    "ccsn_first_stage groups in timing groups, $ccsn_note" 5 "ccsn_last_stage groups in timing groups, $ccsn_note" 5 \
    "ccsn_first_stage groups in pin groups, $ccsn_note" 5 "ccsn_last_stage groups in pin groups, $ccsn_note" 1] \
    off_grid 0 accepted {}]

test kit-ccsnoise-readback {OpenSTA reads the subset and ITAL's copy back the same} -body {
    readback_counts $ccsnoise
} -result {lines 1 differing 0 first {}}

puts "kit: the mux cells of sky130_fd_sc_hdll at tt"

set hdll_cells {sky130_fd_sc_hdll__muxb16to1_1 sky130_fd_sc_hdll__muxb16to1_2 sky130_fd_sc_hdll__muxb16to1_4}

# Find the compressed tt corner where the survey of make bench finds it
proc hdll_library {} {
    set pick [lindex [ital::roundtrip::other_picks [lrange $ital::roundtrip::other_libraries 0 2]] 0]
    if {[dict get $pick path] eq ""} {
        ital::fail "hdll library missing: [dict get $pick note]"
    }
    return [dict get $pick path]
}

test kit-hdll-subset {bin/ital liberty subset takes the muxb16to1 cells out of the compressed corner} -body {
    set hdll_path [file join [scratch kit_hdll_subset] muxb16to1.lib]
    puts "kit: subset [hdll_library]"
    set output [exec [info nameofexecutable] [file join $::test_root bin ital] liberty subset -cells $hdll_cells \
        [hdll_library] $hdll_path 2>@1]
    list $output [ital::liberty::cell_names [ital::liberty::read $hdll_path]]
} -result [list "ital: wrote [file join $::test_build kit_hdll_subset muxb16to1.lib]: 3 cells" $hdll_cells]

test kit-hdll-tree {the three cells make the round trip with no difference} -body {
    set hdll [kit_trip hdll $hdll_path [ital::liberty::read $hdll_path]]
    dict get [tree_counts $hdll] differences
} -result 0

test kit-hdll-plan {each bit of D and S is a port, and every bit is probed} -body {
    plan_counts $hdll
} -result {instances 3 ports 99 probes 7440 left_out {} off_grid 0 accepted {}}

test kit-hdll-arcs {OpenSTA builds 48 arcs in each cell, from D[15] to Z first, and the plan probes every one} -body {
    set lines [split [ital::read_file [file join $::test_build kit_hdll readback kit.txt]] \n]
    set arcs [lsearch -all -inline -glob $lines {arc *}]
    list [llength $arcs] [lindex $arcs 0] [llength [lmap arc $arcs {if {![string match u0/* [lindex $arc 1]]} continue; set arc}]] \
        [llength [lsearch -all -glob $lines {no *}]]
} -result {144 {arc {u0/D[15]} u0/Z combinational} 48 0}

test kit-hdll-readback {OpenSTA reads the subset and ITAL's copy back the same} -body {
    readback_counts $hdll
} -result {lines 1 differing 0 first {}}

test kit-missing {a kit file that is missing fails} -body {
    ital_error {kit_library sky130_fd_io sky130_fd_io__nokit.lib}
} -match glob -result {kit file missing: */libs.ref/sky130_fd_io/lib/sky130_fd_io__nokit.lib}

cleanupTests
