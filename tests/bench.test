# Deck benchmark figures from given run totals

source [file join [file dirname [info script]] common.tcl]

puts "bench: figures of three runs"

# ITAL's deck: 20 s for 100 points, 5 s of it the model load
set runs [dict create \
    ital {seconds 20.0 load_seconds 5.0 transient_seconds 14.0} \
    kept {seconds 50.0 load_seconds 5.0 transient_seconds 44.0} \
    single {seconds 600.0 load_seconds 500.0 transient_seconds 90.0}]
set figures [ital::bench::figures $runs 100]

test bench-point {seconds a point are each run's seconds over the points} {
    lmap name {ital kept single} {dict get $figures $name point}
} {0.2 0.5 6.0}

test bench-share {the model load share is load over load and transients} {
    format %.6f [dict get $figures ital share]
} [format %.6f [expr {5.0 / 19.0}]]

test bench-ratios {ratios are against ITAL's deck, not the other way round} {
    list [dict get $figures single_ratio] [dict get $figures kept_ratio]
} {30.0 2.5}

puts "bench: the largest difference between two runs"

set low {cell_rise 1.0e-10 cell_fall 2.0e-10 rise_transition 3.0e-10 fall_transition 4.0e-10}
set high {cell_rise 1.0e-10 cell_fall 2.02e-10 rise_transition 3.0e-10 fall_transition 4.0e-10}

test bench-difference-first {the larger difference is found in the first set's later point} {
    lassign [ital::bench::difference [dict create a $low b $high] [dict create a $low b $low]] worst where
    list [format %.6f $worst] $where
} [list [format %.6f [expr {0.02 / 2.02}]] {cell_fall of point b}]

test bench-difference-second {the same difference is found in either order} {
    lassign [ital::bench::difference [dict create a $low b $low] [dict create a $low b $high]] worst where
    list [format %.6f $worst] $where
} [list [format %.6f [expr {0.02 / 2.02}]] {cell_fall of point b}]

test bench-difference-missing {a point missing from the second run fails} -body {
    ital::bench::difference [dict create a $low b $low] [dict create a $low]
} -returnCodes error -match glob -result {*b*}

puts "bench: the settings study's largest errors"

proc point_at {slew load} {
    dict create input A output Y slew $slew load $load
}
set base {cell_rise 1.0e-10 cell_fall 2.0e-10 rise_transition 3.0e-10 fall_transition 4.0e-10}
set reference [list [list inv A $base] [list inv B $base]]
set early [list [list inv [point_at 0.01 0.0005] [dict replace $base cell_rise 1.03e-10]] [list inv [point_at 1.5 0.18] [dict replace $base cell_rise 1.01e-10]]]
set late [list [list inv [point_at 0.01 0.0005] [dict replace $base cell_rise 1.01e-10]] [list inv [point_at 1.5 0.18] [dict replace $base cell_rise 1.03e-10]]]

test study-worst-first {the larger error in the first point is found, with its place} {
    lassign [dict get [ital::bench::compare_runs $early $reference] cell_rise] worst where
    list [format %.6f $worst] $where
} {0.030000 {inv A to Y, slew 0.01, load 0.0005}}

test study-worst-last {the larger error in the last point is found, with its place} {
    lassign [dict get [ital::bench::compare_runs $late $reference] cell_rise] worst where
    list [format %.6f $worst] $where
} {0.030000 {inv A to Y, slew 1.5, load 0.18}}

test study-untouched {a figure that agrees everywhere has no error and no place} {
    dict get [ital::bench::compare_runs $early $reference] fall_transition
} {0.0 {}}

test study-zero-reference {a zero in the reference run fails} -body {
    ital::bench::compare_runs $early [list [list inv A [dict replace $base cell_rise 0]] [list inv B $base]]
} -returnCodes error -match glob -result {*zero cell_rise*}

test study-missing-figure {a result without its slew fails} -body {
    ital::bench::compare_runs [list [list inv [point_at 0.01 0.0005] [dict remove $base fall_transition]]] [lrange $reference 0 0]
} -returnCodes error -match glob -result {*fall_transition*}

puts "bench: the sweep's centres and table"

test sweep-centres {the centres of an axis are the geometric means of its neighbours} {
    ital::bench::centres {0.01 0.04 0.16 1.0}
} {0.02 0.08 0.4}

test sweep-table {seconds a point, points a deck and the load share as quotients of the given totals} {
    set lines [ital::bench::sweep_lines [dict create \
        120 {decks 9 points 1000 seconds 250.0 load_seconds 90.0 transient_seconds 150.0} \
        500 {decks 2 points 1000 seconds 130.0 load_seconds 20.0 transient_seconds 100.0}]]
    lrange [split [lindex $lines 4] \n] 2 end
} [list "| 120 | 9 | 111 | 250.0 | 0.2500 | 37.5% |" "| 500 | 2 | 500 | 130.0 | 0.1300 | 16.7% |"]

puts "bench: the settings table"

# Former settings at 3000 iterations a point, every other run at 1500, and
# the chosen run 0.05% off on its cell_fall
set flat {cell_rise {0.0 {}} cell_fall {0.0 {}} rise_transition {0.0 {}} fall_transition {0.0 {}}}
proc study_runs {worsts {iterations {}}} {
    set runs {}
    set variants [dict merge $ital::bench::candidates $ital::bench::converged]
    foreach name [dict keys $variants] {
        set count [expr {[dict exists $iterations $name] ? [dict get $iterations $name] : ($name eq "former" ? 135000 : 67500)}]
        set worst $::flat
        if {[dict exists $worsts $name]} {
            dict set worst cell_fall [list [dict get $worsts $name] here]
        }
        dict set runs $name [dict create variant [dict get $variants $name] \
            totals [dict create points 45 iterations $count transient_seconds 4.5] worst $worst]
    }
    return $runs
}

test settings-row {the chosen row gives its settings, iterations a point, the ratio to the former settings and its errors} {
    set lines [ital::bench::study_lines [study_runs {chosen 0.0005}] 8]
    set row [lsearch -inline [split [lindex $lines 4] \n] "| chosen |*"]
    lrange [split $row |] 2 end
} [list " trap " " 0.12 " " 3e-5 " " 3.0 " " cubic " " 1500 " " 0.50 " " 0.1000 " " 0.000% " " 0.050% " " 0.000% " " 0.000% " ""]

# Every candidate at 1500 iterations a point unless given, the run
# converged_finer 0.01% from the converged one, so that a candidate meets
# the bound of 0.1% at 0.09% and not at 0.0901%
test cheapest-fewer {the candidate with fewer iterations wins when it meets the bound, and not when it misses} {
    list [ital::bench::cheapest [study_runs {former 0.004 converged_finer 0.0001} {earlier 900 chosen 1000}]] \
        [ital::bench::cheapest [study_runs {former 0.004 earlier 0.0035 converged_finer 0.0001} {earlier 900 chosen 1000}]]
} {earlier chosen}

test cheapest-order {the cheaper candidate wins in either order of iterations} {
    list [ital::bench::cheapest [study_runs {converged_finer 0.0001} {chosen 1200 trap_0.07_1e-4 1100}]] \
        [ital::bench::cheapest [study_runs {converged_finer 0.0001} {chosen 1100 trap_0.07_1e-4 1200}]]
} {trap_0.07_1e-4 chosen}

test cheapest-spread {a candidate just past the bound once the spread is added does not count} {
    set worsts {converged_finer 0.0001}
    foreach name [dict keys $ital::bench::candidates] {
        if {$name ne "chosen"} {
            dict set worsts $name 0.01
        }
    }
    list [ital::bench::cheapest [study_runs [dict merge $worsts {chosen 0.0009}]]] \
        [ital::bench::cheapest [study_runs [dict merge $worsts {chosen 0.000901}]]]
} {chosen {}}

test cheapest-second-sample {a cheaper candidate that misses on the second sample is not chosen, and one that meets both is} {
    set first [study_runs {converged_finer 0.0001} {earlier 900 chosen 1000}]
    set missed [study_runs {converged_finer 0.0001 earlier 0.00091}]
    set met [study_runs {converged_finer 0.0001 earlier 0.0009}]
    list [ital::bench::cheapest $first [list $missed]] [ital::bench::cheapest $first [list $met]] \
        [ital::bench::cheapest $first [list $met $missed]]
} {chosen earlier chosen}

# A cell of one arc from A with two side states on a grid of three slews and
# three loads, whose sample takes the four corners, the centre and one
# further point of study_extra
test sample-extra {the sample holds the grid positions and each further point of its cell and input} {
    set arc [dict create input A output Y sense negative_unate states {s0 s1} initial {r0 r1}]
    set cell [dict create name sky130_fd_sc_hd__inv_1 arcs [list $arc] \
        grid [dict create Y [dict create index_1 {0.01 0.5 1.5} index_2 {0.0005 0.01 0.1}]]]
    set saved_positions $ital::bench::study_positions
    set ital::bench::study_positions {0 0 0 end end 0 end end 1 1}
    try {
        set points [ital::bench::study_points $cell A]
    } finally {
        set ital::bench::study_positions $saved_positions
    }
    list [llength $points] [lmap point [lrange $points 0 5] {list [dict get $point slew] [dict get $point load] [dict get $point state]}]
} {12 {{0.01 0.0005 s0} {0.01 0.1 s0} {1.5 0.0005 s0} {1.5 0.1 s0} {0.5 0.01 s0} {1.07537 0.0005 s0}}}

test sample-extra-other {a further point of another cell or input is left out} {
    set arc [dict create input B output Y sense negative_unate states {s0} initial {r0}]
    set cell [dict create name sky130_fd_sc_hd__inv_1 arcs [list $arc] \
        grid [dict create Y [dict create index_1 {0.01 0.5 1.5 2.0} index_2 {0.0005 0.01 0.1 0.2}]]]
    llength [ital::bench::study_points $cell B]
} 5

test spread-largest {the spread is the largest distance of the other converged runs, in either order} {
    list [ital::bench::spread [study_runs {converged_finer 0.0001 gear_tightest 0.0002}]] \
        [ital::bench::spread [study_runs {converged_finer 0.0002 gear_tightest 0.0001}]]
} {0.0002 0.0002}

test confirm-row {the second sample's section gives the chosen settings' largest error per figure} {
    set lines [ital::bench::confirm_lines [study_runs {chosen 0.0007}]]
    list [lsearch -inline [split [lindex $lines 4] \n] "| cell_fall |*"] [lindex $lines end]
} {{| cell_fall | 0.070% | here |} {The largest error is 0.070%, within 0.1%.}}

puts "bench: the environment of child processes"

# Read variables as a child process sees them
proc child_sees {names} {
    exec [info nameofexecutable] << [string map [list @NAMES@ $names] {
        puts [lmap name {@NAMES@} {expr {[info exists ::env($name)] ? $::env($name) : "unset"}}]
    }]
}

test environment-child {a child sees a variable set and not one unset, and then the values before} {
    set ::env(ITAL_BENCH_KEPT) before
    set ::env(ITAL_BENCH_GONE) before
    ital::bench::with_environment {ITAL_BENCH_KEPT inside ITAL_BENCH_GONE {}} {
        set inside [child_sees {ITAL_BENCH_KEPT ITAL_BENCH_GONE}]
    }
    set after [child_sees {ITAL_BENCH_KEPT ITAL_BENCH_GONE}]
    unset ::env(ITAL_BENCH_KEPT) ::env(ITAL_BENCH_GONE)
    list $inside $after
} {{inside unset} {before before}}

test environment-absent {a variable absent before is absent after} {
    ital::bench::with_environment {ITAL_BENCH_NEW set} {
        set inside [child_sees ITAL_BENCH_NEW]
    }
    list $inside [child_sees ITAL_BENCH_NEW]
} {set unset}

test environment-error {the variables are restored when the code fails} {
    set ::env(ITAL_BENCH_KEPT) before
    catch {ital::bench::with_environment {ITAL_BENCH_KEPT inside} {error failed}}
    set after [child_sees ITAL_BENCH_KEPT]
    unset ::env(ITAL_BENCH_KEPT)
    set after
} before

puts "bench: the library against the converged run"

# Distances of the four figures, the fall delay just past the bound of 0.1%
set distance {
    cell_rise {0.00099 {inv_1 A to Y, slew 0.01, load 0.0005}}
    cell_fall {0.00101 {inv_1 A to Y, slew 1.5, load 0.0005}}
    rise_transition {0.0001 {nand2_1 B to Y, slew 0.01, load 0.1}}
    fall_transition {0.001 {nand2_1 B to Y, slew 1.5, load 0.1}}
}

test library-failures {a figure just past the bound fails with where it lies, one at the bound passes} {
    ital::bench::library_failures $distance 0.001
} {{the library's cell_fall is 0.101% off the converged run at inv_1 A to Y, slew 1.5, load 0.0005, beyond 0.1%; add a point of that kind to the fixed sample of tests/timestep.test and choose the settings again over all samples}}

test library-distance-table {the report gives each figure's largest distance, where it lies and whether it is within the bound} {
    set move [dict create points 2 cells {inv_1 nand2_1} totals {} worst {} distance $distance]
    set lines [ital::bench::move_lines $move {} 2]
    lmap line [split [lindex $lines 4] \n] {expr {[string match "| cell_*" $line] ? $line : [continue]}}
} {{| cell_rise | 0.099% | inv_1 A to Y, slew 0.01, load 0.0005 | yes |} {| cell_fall | 0.101% | inv_1 A to Y, slew 1.5, load 0.0005 | no |}}

cleanupTests
