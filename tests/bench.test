# Deck benchmark figures against hand calculations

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

cleanupTests
