# Single-device bench: each calibrated offset moves the constant-current threshold by its shift

source [file join [file dirname [info script]] common.tcl]

set ::env(ITAL_BUILD) [scratch vth_bench]
set corner tt_025C_1v80
set names [ital::setting cells]

puts "extract the eight cells"
ital::header::build $corner $names
ital::extract::corner $corner $names

puts "calibrate every PMOS geometry and run the bench"
set outcome [catch {ital::shift::run $corner $names} result]
if {$outcome} {
    puts "the calibration or the bench failed:\n$result"
    set result {rows {} bench {}}
}
set rows [dict get $result rows]
set bench [dict get $result bench]

test bench-ran {calibration and bench ran to their end} {
    set outcome
} 0

# Fourteen shifts: those the training may run, the two aged corners' and the two missions'
set shifts [ital::shift::requested $corner]

test bench-geometries {the four PMOS widths of the eight cells are calibrated at every requested shift} {
    list [llength $shifts] [lsort -unique [lmap row $rows {list [dict get $row w] [dict get $row l] [dict get $row shift_mv]}]]
} [list 14 [lsort [concat {*}[lmap w {0.42 0.64 0.84 1} {lmap shift [ital::shift::requested tt_025C_1v80] {list $w 0.15 $shift}}]]]]

test bench-calibration {every secant search stopped within 0.1 mV in at most 8 steps} {
    set worst 0
    set steps 0
    foreach row $rows {
        set miss [expr {abs([dict get $row threshold_aged_mv] - [dict get $row threshold_fresh_mv] - [dict get $row shift_mv])}]
        set worst [expr {max($worst, $miss)}]
        set steps [expr {max($steps, [dict get $row steps])}]
    }
    puts "  largest calibration miss [format %.4f $worst] mV, most steps $steps"
    list [expr {[llength $rows] > 0 && $worst <= 0.1}] [expr {$steps <= 8}]
} {1 1}

test bench-shifts {every offset moves the threshold by its shift within 1 mV} {
    set worst 0
    foreach row $bench {
        set worst [expr {max($worst, abs([dict get $row error_mv]))}]
    }
    puts "  largest shift error [format %.4f $worst] mV over [llength $bench] shifts"
    list [llength $bench] [expr {$worst <= 1}]
} {56 1}

test bench-series-gate {a series gate source of each shift gives the same threshold within 1 mV} {
    set worst 0
    foreach row $bench {
        set worst [expr {max($worst, abs([dict get $row series_difference_mv]))}]
    }
    puts "  largest difference from the series-gate device [format %.4f $worst] mV"
    list [llength $bench] [expr {$worst <= 1}]
} {56 1}

test bench-judge {the bench's own judgement finds no miss} {
    ital::shift::judge $bench
} {}

# The planning figures: 50 mV of delvto moved the threshold of W = 1 um by 45.9 mV
test bench-offset-size {offsets exceed their shift by the ratio the planning measured, and have its sign} {
    set found {}
    foreach row $rows {
        if {[dict get $row w] == 1 && [dict get $row shift_mv] == 50} {
            set found [dict get $row offset_mv]
        }
    }
    puts "  W = 1 um, 50 mV: offset $found mV; the planning ratio gives [format %.2f [expr {50 * 50 / 45.9}]] mV"
    expr {$found ne "" && abs($found - 50 * 50 / 45.9) < 0.5}
} 1

puts "second simulation: the drain current at the measured threshold"

# Operating points at each fresh threshold, in a deck of their own
proc drain_currents {} {
    set geometries {}
    set steps {}
    set index 0
    foreach row $::rows {
        set geometry [list [dict get $row model] [dict get $row w] [dict get $row l]]
        if {$geometry in $geometries} {
            continue
        }
        lappend geometries $geometry
        incr index
        lappend steps "alter vgate dc = [format %.9g [expr {-[dict get $row threshold_fresh_mv] / 1e3}]]" "op" \
            "let drain_current = abs(i(vdrain$index))" \
            "let drain_volts = v(drain$index)" \
            "echo \"ital: operating point $index \$&drain_current \$&drain_volts\"" "destroy all"
    }
    set deck [file join [scratch vth_operating] operating.sp]
    ital::write_file $deck [ital::shift::deck_text $::corner $geometries [join $steps \n]]
    set log [exec ngspice -b $deck 2>@1]
    set result {}
    foreach {- index current volts} [regexp -all -inline -line {^ital: operating point (\d+) (\S+) (\S+)$} $log] {
        lassign [lindex $geometries $index-1] model w l
        dict set result $w [list $current $volts [expr {100e-9 * $w / $l}]]
    }
    return $result
}
set currents [drain_currents]

test threshold-current {at each fresh threshold the drain draws 100 nA x W/L within 0.5%, at a drain of -50 mV} {
    set misses {}
    foreach w {0.42 0.64 0.84 1} {
        if {![dict exists $currents $w]} {
            lappend misses "W=$w: no operating point"
            continue
        }
        lassign [dict get $currents $w] current volts target
        puts "  W=$w: [format %.5g $current] A against [format %.5g $target] A, drain at $volts V"
        if {abs($current / $target - 1) > 0.005 || abs($volts + 0.05) > 1e-9} {
            lappend misses "W=$w: $current A at $volts V"
        }
    }
    set misses
} {}

puts "report"

test bench-report {the report names its run and lists every geometry and shift} {
    set path [file join [scratch vth_report] vth_bench.md]
    ital::report::vth_bench $corner $path "ital shift -corner $corner"
    set text [ital::read_file $path]
    list [regexp {from `ital shift -corner tt_025C_1v80` at commit [0-9a-f]+} $text] \
        [llength [regexp -all -line -inline {^\| pfet_01v8_hvt \| } $text]]
} {1 56}

cleanupTests
