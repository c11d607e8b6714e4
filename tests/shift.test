# Threshold shift: secant search, bench limits, tables and the delvto echo guard

source [file join [file dirname [info script]] common.tcl]

# Measure that returns scripted shifts in order, whatever the offset
proc scripted {name args} {
    set ::script($name) $args
    set ::offsets($name) {}
    return [list scripted_next $name]
}

proc scripted_next {name offset} {
    lappend ::offsets($name) $offset
    set value [lindex $::script($name) 0]
    set ::script($name) [lrange $::script($name) 1 end]
    return $value
}

# Shift of a device whose threshold moves 0.92 times the offset
proc linear_device {offset} {
    return [expr {0.92 * $offset}]
}

# Shift with a cube-root root at 55 mV, on which a secant search diverges
proc cube_root_device {offset} {
    set x [expr {($offset - 0.055) / 0.05}]
    set root [expr {$x < 0 ? -pow(-$x, 1.0 / 3) : pow($x, 1.0 / 3)}]
    return [expr {0.05 + 0.02 * $root}]
}

puts "secant search"

test search-linear {a linear device converges on its exact offset} {
    set found [ital::shift::search linear_device 0.06 "test geometry"]
    list [format %.6f [expr {[dict get $found offset] * 1e3}]] [expr {[dict get $found steps] <= 3}]
} {65.217391 1}

test search-first-step {a first step within 0.1 mV stops the search at once} {
    dict get [ital::shift::search [scripted first 0.0600999] 0.06 "test geometry"] steps
} 1

test search-tolerance-past {a first step 0.1001 mV off goes on searching} {
    dict get [ital::shift::search [scripted past 0.0601001 0.0600500] 0.06 "test geometry"] steps
} 2

test search-tolerance-below {a miss 0.1001 mV below the target goes on searching} {
    dict get [ital::shift::search [scripted below 0.0598999 0.0599500] 0.06 "test geometry"] steps
} 2

test search-eight-steps {a search that arrives on its eighth step passes} {
    dict get [ital::shift::search [scripted eight 0.030 0.040 0.045 0.050 0.055 0.057 0.058 0.06005] 0.06 "test geometry"] steps
} 8

test search-nine-steps {a search that would arrive on its ninth step fails with the geometry and shift} -body {
    ital::shift::search [scripted nine 0.030 0.040 0.045 0.050 0.055 0.057 0.058 0.0592 0.06] 0.06 "pfet_01v8_hvt W=0.42 L=0.15 at tt_025C_1v80, 60 mV"
} -returnCodes error -match glob -result {pfet_01v8_hvt W=0.42 L=0.15 at tt_025C_1v80, 60 mV: the secant search did not bring the shift within 0.1 mV of 60 mV in 8 steps*}

test search-diverges {a device on which the secant diverges fails after 8 steps} -body {
    ital::shift::search cube_root_device 0.05 "pfet_01v8_hvt W=1 L=0.15 at tt_025C_1v80, 50 mV"
} -returnCodes error -match glob -result {*W=1 L=0.15*50 mV*in 8 steps*}

test search-flat {a threshold that does not move fails} -body {
    ital::shift::search [scripted flat 0.01 0.01] 0.05 "test geometry"
} -returnCodes error -match glob -result {*did not move*}

test search-not-a-number {a shift that is not a number fails} -body {
    ital::shift::search [scripted nan nan] 0.05 "test geometry"
} -returnCodes error -match glob -result {*not a number*}

test search-second-guess {the second step assumes a unit slope, the third is a secant} {
    ital::shift::search [scripted guesses 0.046 0.0552 0.05005] 0.05 "test geometry"
    lmap offset $::offsets(guesses) {format %.4f [expr {$offset * 1e3}]}
} {50.0000 54.0000 51.7391}

puts "bench limits"

proc bench_row {error series} {
    dict create model sky130_fd_pr__pfet_01v8_hvt w 1 l 0.15 temp 25 shift_mv 60 offset_mv 65.19 \
        error_mv $error series_difference_mv $series
}

test judge-inside {a shift 0.999 mV off passes} {
    ital::shift::judge [list [bench_row 0.999 0] [bench_row -0.999 0]]
} {}

test judge-past {a shift 1.001 mV off fails, above and below} {
    llength [ital::shift::judge [list [bench_row 1.001 0] [bench_row -1.001 0]]]
} 2

test judge-series-inside {a series-gate difference of 0.999 mV passes} {
    ital::shift::judge [list [bench_row 0 0.999] [bench_row 0 -0.999]]
} {}

test judge-series-past {a series-gate difference of 1.001 mV fails, in both senses} {
    llength [ital::shift::judge [list [bench_row 0 1.001] [bench_row 0 -1.001]]]
} 2

test judge-names {a miss names the geometry, the shift and the column} {
    lindex [ital::shift::judge [list [bench_row 0 0] [bench_row 1.2 0]]] 0
} {pfet_01v8_hvt W=1 L=0.15 at 60 mV: error_mv +1.2000 mV, beyond 1 mV}

test judge-not-a-number {a bench figure that is not a number fails} {
    llength [ital::shift::judge [list [bench_row nan 0]]]
} 1

puts "shifts and geometries"

test requested-shifts {the tt corner calibrates every shift the training may run and the shift of each aged corner and mission} {
    ital::shift::requested tt_025C_1v80
} {12.5 17.3492 25 32.7729 37.5 50 60 62.5 75 87.5 100 112.5 125 150}

test geometries-pmos {geometries are the distinct PMOS sizes, in order of width} {
    set ::env(ITAL_BUILD) [scratch shift-geometries]
    set path [ital::build extracted cell.spice]
    ital::write_file $path [join {
        ".subckt cell A VGND VNB VPB VPWR Y"
        "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 w=1 l=0.15"
        "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
        "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"
        "X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15"
        ".ends"} \n]\n
    ital::shift::geometries [list $path]
} {{sky130_fd_pr__pfet_01v8_hvt 0.42 0.15} {sky130_fd_pr__pfet_01v8_hvt 1 0.15}}

test geometries-no-width {a PMOS without a width fails} -body {
    set ::env(ITAL_BUILD) [scratch shift-no-width]
    set path [ital::build extracted cell.spice]
    ital::write_file $path ".subckt cell A Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15\n.ends\n"
    ital::shift::geometries [list $path]
} -returnCodes error -match glob -result {*x0 has no numeric w*}

test geometries-missing {a missing netlist fails} -body {
    ital::shift::geometries [list /nonexistent/cell.spice]
} -returnCodes error -match glob -result {*missing*}

puts "shift table"

proc shift_table {rows} {
    set lines [list [join $ital::shift::table_columns ,]]
    lappend lines {*}$rows
    ital::write_file [ital::shift::table_path tt_025C_1v80] "[join $lines \n]\n"
}

test offset-lookup {the offset is read in mV and returned in volts, for the aged corner too} {
    set ::env(ITAL_BUILD) [scratch shift-offset]
    shift_table {
        sky130_fd_pr__pfet_01v8_hvt,1,0.15,25,60,65.19,897.045,957.045,3
        sky130_fd_pr__pfet_01v8_hvt,0.42,0.15,25,60,65.9943,869.718,929.718,3
    }
    list [format %.6g [ital::shift::offset tt_025C_1v80 sky130_fd_pr__pfet_01v8_hvt 1.0 0.15 60]] \
        [format %.6g [ital::shift::offset tt_025C_1v80_dvth060 sky130_fd_pr__pfet_01v8_hvt 0.42 0.150 60]]
} {0.06519 0.0659943}

test offset-missing-shift {a shift the table lacks fails with the geometry} -body {
    set ::env(ITAL_BUILD) [scratch shift-offset-missing]
    shift_table {sky130_fd_pr__pfet_01v8_hvt,1,0.15,25,60,65.19,897.045,957.045,3}
    ital::shift::offset tt_025C_1v80 sky130_fd_pr__pfet_01v8_hvt 1 0.15 75
} -returnCodes error -match glob -result {*no offset for sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 at 25 C and 75 mV*}

test offset-no-table {a missing shift table fails} -body {
    set ::env(ITAL_BUILD) [scratch shift-offset-none]
    ital::shift::offset tt_025C_1v80 sky130_fd_pr__pfet_01v8_hvt 1 0.15 60
} -returnCodes error -match glob -result {*no shift table*run ital shift*}

test offset-garbled {a garbled shift table fails} -body {
    set ::env(ITAL_BUILD) [scratch shift-offset-garbled]
    shift_table {sky130_fd_pr__pfet_01v8_hvt,1,0.15,25,60,65.x,897.045,957.045,3}
    ital::shift::offset tt_025C_1v80 sky130_fd_pr__pfet_01v8_hvt 1 0.15 60
} -returnCodes error -match glob -result {*offset_mv is not a number*}

test offset-short-line {a short line in the shift table fails} -body {
    set ::env(ITAL_BUILD) [scratch shift-offset-short]
    shift_table {sky130_fd_pr__pfet_01v8_hvt,1,0.15,25,60,65.19}
    ital::shift::offset tt_025C_1v80 sky130_fd_pr__pfet_01v8_hvt 1 0.15 60
} -returnCodes error -match glob -result {*6 fields, not 9*}

puts "threshold lines"

test thresholds-read {a label and its printed value give |V_GS| in volts} {
    ital::shift::thresholds "ital: threshold device1.fresh\nngspice 5 -> print threshold\nthreshold = -8.970452123e-01\n"
} {device1.fresh 0.8970452123}

test thresholds-unprinted {a label without its value fails} -body {
    ital::shift::thresholds "ital: threshold device1.fresh\nital: threshold device1.60\nthreshold = -0.9\n"
} -returnCodes error -match glob -result {*device1.fresh was not printed*}

test thresholds-garbled {a value that is not a number fails} -body {
    ital::shift::thresholds "ital: threshold device1.fresh\nthreshold = -8.9x-01\n"
} -returnCodes error -match glob -result {*unreadable threshold*}

puts "delvto echo guard"

set hash [string repeat d 64]
set ages [dict create $hash [dict create x0 0.065191 x1 0.065191]]

test ages-on-target {echoes of BASE - OFFSET for every declared device pass} {
    ital::run::check_ages [join [list \
        "ital: delvto $hash x0 value=-0.079191 base=-0.014 offset=0.065191" \
        "ital: delvto $hash x1 value=-0.079191 base=-0.014 offset=0.065191"] \n] $ages
} {}

test ages-off-target {a PMOS echoed off its target fails} {
    llength [ital::run::check_ages [join [list \
        "ital: delvto $hash x0 value=-0.079191 base=-0.014 offset=0.065191" \
        "ital: delvto $hash x1 value=-0.014 base=-0.014 offset=0.065191"] \n] $ages]
} 1

test ages-just-off {a delvto 1.1 uV off its target fails, 0.9 uV passes} {
    list [llength [ital::run::check_ages [join [list \
        "ital: delvto $hash x0 value=-0.0791921 base=-0.014 offset=0.065191" \
        "ital: delvto $hash x1 value=-0.0791899 base=-0.014 offset=0.065191"] \n] $ages]] \
        [llength [ital::run::check_ages [join [list \
        "ital: delvto $hash x0 value=-0.0791909 base=-0.014 offset=0.065191" \
        "ital: delvto $hash x1 value=-0.0791911 base=-0.014 offset=0.065191"] \n] $ages]]
} {2 0}

test ages-unechoed {a declared device that is never echoed fails} {
    ital::run::check_ages "ital: delvto $hash x0 value=-0.079191 base=-0.014 offset=0.065191" $ages
} [list "$hash x1 was aged but its delvto was never echoed"]

test ages-undeclared {an echo of a device the deck does not age fails} {
    llength [ital::run::check_ages [join [list \
        "ital: delvto $hash x0 value=-0.079191 base=-0.014 offset=0.065191" \
        "ital: delvto $hash x1 value=-0.079191 base=-0.014 offset=0.065191" \
        "ital: delvto $hash x3 value=-0.079191 base=-0.014 offset=0.065191"] \n] $ages]
} 1

test ages-other-offset {an echoed offset unlike the declared one fails} {
    llength [ital::run::check_ages [join [list \
        "ital: delvto $hash x0 value=-0.064 base=-0.014 offset=0.05" \
        "ital: delvto $hash x1 value=-0.079191 base=-0.014 offset=0.065191"] \n] $ages]
} 1

test ages-garbled {a garbled echo fails} {
    string match "*not a finite number*" [ital::run::check_ages "ital: delvto $hash x0 value=-0.07x base=-0.014 offset=0.065191\nital: delvto $hash x1 value=-0.079191 base=-0.014 offset=0.065191" $ages]
} 1

test ages-parse {the run parser fails a point whose PMOS is off its target and returns no result} -body {
    set line "ital: point $hash cell_rise=1e-10 cell_fall=2e-10 rise_transition=3e-11 fall_transition=4e-11 charge_rise=-4e-15 charge_fall=4e-15 window=1e-9 tries=1"
    ital::run::parse [join [list \
        "ital: delvto $hash x0 value=-0.014 base=-0.014 offset=0.065191" \
        "ital: delvto $hash x1 value=-0.079191 base=-0.014 offset=0.065191" \
        $line "ital: deck end"] \n] [list $hash] $ages
} -returnCodes error -match glob -result {*x0 runs with delvto -0.014, off its target -0.079191*}

cleanupTests
