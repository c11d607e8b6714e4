# Threshold shift caches: calibration rows by geometry and the bench thresholds

source [file join [file dirname [info script]] common.tcl]

set corner tt_025C_1v80
set narrow {sky130_fd_pr__pfet_01v8_hvt 0.42 0.15}
set wide {sky130_fd_pr__pfet_01v8_hvt 1 0.15}
set long {sky130_fd_pr__pfet_01v8 0.42 1}

# A kit nokit with a tt and an ss section, so that no test reads the real models
proc small_kit {root} {
    set combined [file join $root nokit libs.tech combined]
    file mkdir [file join $combined continuous]
    ital::write_file [file join $combined sky130.lib.spice] \
        "* kit\n.lib tt\n.include continuous/models.spice\n.endl tt\n.lib ss\n.include continuous/slow.spice\n.endl ss\n"
    ital::write_file [file join $combined continuous models.spice] "* models\n.include nested.spice\n"
    ital::write_file [file join $combined continuous nested.spice] "* nested, first version\n"
    ital::write_file [file join $combined continuous slow.spice] "* slow\n"
    return $combined
}

# Fresh build folder with the kit nokit under it as PDK_ROOT
proc fresh {name} {
    set ::env(ITAL_BUILD) [scratch shift-cache-$name]
    set ::env(PDK_ROOT) [ital::build pdk]
    return [small_kit $::env(PDK_ROOT)]
}
set saved_pdk_root $::env(PDK_ROOT)

# Calibrate by a rule instead of ngspice, and count the calls
rename ital::shift::calibrate ::real_calibrate
set calibrated {}
proc ital::shift::calibrate {corner geometries shifts {kit ""}} {
    lappend ::calibrated $geometries
    set rows {}
    foreach geometry $geometries {
        lassign $geometry model w l
        foreach shift $shifts {
            lappend rows [dict create model $model w $w l $l temp 25 shift_mv $shift \
                offset_mv [ital::number [expr {$shift * 1.1 + $w}]] threshold_fresh_mv 870.5 \
                threshold_aged_mv [ital::number [expr {870.5 + $shift}]] steps 3]
        }
    }
    return $rows
}

# Rows that the rule gives, for comparison
proc rule_rows {geometries shifts} {
    set saved $::calibrated
    set rows [ital::shift::calibrate $::corner $geometries $shifts]
    set ::calibrated $saved
    return $rows
}

proc calibrate_cached {geometries shifts} {
    ital::shift::calibrate_cached $::corner $geometries $shifts nokit
}

puts "calibration kept by geometry"

test calibration-twice {a second calibration of the same geometries calibrates none, and gives the same rows} {
    fresh twice
    set ::calibrated {}
    set first [calibrate_cached [list $narrow $wide] {25 60}]
    set second [calibrate_cached [list $narrow $wide] {25 60}]
    list $::calibrated [expr {$first eq [rule_rows [list $narrow $wide] {25 60}]}] [expr {$second eq $first}]
} [list [list [list $narrow $wide]] 1 1]

test calibration-new-geometry {a new geometry is calibrated alone, and the rows keep the order asked} {
    fresh new
    set ::calibrated {}
    calibrate_cached [list $narrow $wide] {25 60}
    set rows [calibrate_cached [list $narrow $long $wide] {25 60}]
    list $::calibrated [expr {$rows eq [rule_rows [list $narrow $long $wide] {25 60}]}]
} [list [list [list $narrow $wide] [list $long]] 1]

test calibration-shifts {another shift list calibrates every geometry again} {
    fresh shifts
    set ::calibrated {}
    calibrate_cached [list $narrow $wide] {25 60}
    set rows [calibrate_cached [list $narrow $wide] {25 60 150}]
    list $::calibrated [expr {$rows eq [rule_rows [list $narrow $wide] {25 60 150}]}]
} [list [list [list $narrow $wide] [list $narrow $wide]] 1]

test calibration-model-content {a changed model file of the section calibrates every geometry again} {
    set combined [fresh models]
    set ::calibrated {}
    calibrate_cached [list $narrow $wide] {25 60}
    ital::write_file [file join $combined continuous nested.spice] "* nested, second version\n"
    calibrate_cached [list $narrow $wide] {25 60}
    set ::calibrated
} [list [list $narrow $wide] [list $narrow $wide]]

test calibration-other-section {a changed model file of another section keeps the calibration} {
    set combined [fresh other-section]
    set ::calibrated {}
    calibrate_cached [list $narrow $wide] {25 60}
    ital::write_file [file join $combined continuous slow.spice] "* slow, second version\n"
    calibrate_cached [list $narrow $wide] {25 60}
    set ::calibrated
} [list [list $narrow $wide]]

test calibration-code {a change to the code calibrates every geometry again} {
    fresh code
    set ::calibrated {}
    calibrate_cached [list $narrow $wide] {25 60}
    set copy [ital::build root]
    file mkdir $copy
    foreach folder {tcl decks magic} {
        file copy [file join $ital::root $folder] $copy
    }
    ital::write_file [file join $copy tcl char shift.tcl] "[ital::read_file [file join $copy tcl char shift.tcl]]# changed\n"
    set saved $ital::root
    set ital::root $copy
    try {
        calibrate_cached [list $narrow $wide] {25 60}
    } finally {
        set ital::root $saved
    }
    set ::calibrated
} [list [list $narrow $wide] [list $narrow $wide]]

test calibration-garbled {a kept calibration with an offset that is not a number fails naming its file} -body {
    fresh garbled
    calibrate_cached [list $narrow] {25}
    set path [lindex [glob -directory [ital::build calibration] *.csv] 0]
    set lines [split [string trim [ital::read_file $path]] \n]
    set fields [split [lindex $lines 1] ,]
    lset fields 5 [lindex $fields 5]x
    lset lines 1 [join $fields ,]
    ital::write_file $path "[join $lines \n]\n"
    list [catch {calibrate_cached [list $narrow] {25}} message] [string match "$path: offset_mv is not a number*" $message]
} -result {1 1}

test calibration-short {rows for only one of two new geometries fail, and keep nothing for the other} -body {
    fresh short
    rename ital::shift::calibrate ::rule_calibrate
    proc ital::shift::calibrate {corner geometries shifts {kit ""}} {
        lrange [::rule_calibrate $corner $geometries $shifts $kit] 0 0
    }
    try {
        set status [catch {calibrate_cached [list $narrow $wide] {25}} message]
    } finally {
        rename ital::shift::calibrate {}
        rename ::rule_calibrate ital::shift::calibrate
    }
    list $status [llength [glob -nocomplain -directory [ital::build calibration] *.csv]]
} -result {1 1}

puts "models key"

test models-key-same {the models key is the same twice and names each file of the section} {
    fresh models-key
    set first [ital::shift::models_key $corner nokit]
    list [expr {$first eq [ital::shift::models_key $corner nokit]}] [lmap entry $first {lindex $entry 0}]
} {1 {continuous/models.spice continuous/nested.spice combined/sky130.lib.spice}}

test models-key-content {a changed model file changes the key, its name and path the same} {
    set combined [fresh models-key-content]
    set before [ital::shift::models_key $corner nokit]
    ital::write_file [file join $combined continuous nested.spice] "* nested, second version\n"
    expr {$before ne [ital::shift::models_key $corner nokit]}
} 1

test models-key-missing {a missing model file fails naming it} -body {
    set combined [fresh models-key-missing]
    file delete [file join $combined continuous nested.spice]
    ital::shift::models_key $corner nokit
} -returnCodes error -match glob -result {*nested.spice*missing*}

puts "bench thresholds kept by deck text"

# Run the bench by a rule instead of ngspice: each aged threshold is the
# fresh one plus the shift, the series one too, and count the calls
rename ital::shift::run_bench ::real_run_bench
set benched 0
proc ital::shift::run_bench {corner text count ages} {
    incr ::benched
    set thresholds {}
    foreach {- label} [regexp -all -inline -line {^echo "ital: threshold (\S+)"$} $text] {
        lassign [split $label .] device shift
        dict set thresholds $label [expr {$shift eq "fresh" ? 0.8705 : 0.8705 + $shift / 1e3}]
    }
    return $thresholds
}

proc offset_rows {geometry offsets} {
    lassign $geometry model w l
    lmap shift {25 60} offset $offsets {
        dict create model $model w $w l $l temp 25 shift_mv $shift offset_mv $offset \
            threshold_fresh_mv 870.5 threshold_aged_mv [expr {870.5 + $shift}] steps 3
    }
}

test bench-kept {a second bench of the same rows keeps the thresholds and gives the same table} {
    fresh bench
    set ::benched 0
    set rows [offset_rows $narrow {27.5 65.9}]
    set first [ital::shift::bench $corner $rows nokit]
    set second [ital::shift::bench $corner $rows nokit]
    list $::benched [expr {$first eq $second}] [lmap row $first {expr {abs([dict get $row error_mv]) < 1e-6}}]
} {1 1 {1 1}}

test bench-offsets {a changed offset runs the bench again} {
    fresh bench-offsets
    set ::benched 0
    ital::shift::bench $corner [offset_rows $narrow {27.5 65.9}] nokit
    ital::shift::bench $corner [offset_rows $narrow {27.5 66.0}] nokit
    set ::benched
} 2

test bench-models {a changed model file runs the bench again} {
    set combined [fresh bench-models]
    set ::benched 0
    ital::shift::bench $corner [offset_rows $narrow {27.5 65.9}] nokit
    ital::write_file [file join $combined continuous nested.spice] "* nested, second version\n"
    ital::shift::bench $corner [offset_rows $narrow {27.5 65.9}] nokit
    set ::benched
} 2

test bench-garbled {kept thresholds with a garbled line fail naming their file} -body {
    fresh bench-garbled
    ital::shift::bench $corner [offset_rows $narrow {27.5 65.9}] nokit
    set path [lindex [glob -directory [ital::build calibration] bench-*.txt] 0]
    ital::write_file $path [regsub -line {^device1\.fresh .*$} [ital::read_file $path] {& V}]
    list [catch {ital::shift::bench $corner [offset_rows $narrow {27.5 65.9}] nokit} message] \
        [string match "kept bench thresholds $path have an unreadable line: device1.fresh * V" $message]
} -result {1 1}

puts "kept thresholds"

test thresholds-round-trip {written thresholds read back equal to the last bit, in order} {
    set path [file join [scratch shift-cache-round-trip] thresholds.txt]
    set values [dict create device1.fresh 0.8970452123 device1.25 [expr {1.0 / 3}] \
        series1.25 [expr {0.1 + 0.2}] device2.fresh 1e-300 device2.60 -2.5e-07 series2.60 123456789.123456789]
    ital::shift::write_thresholds $path $values
    set read [ital::shift::read_thresholds $path]
    list [expr {[dict keys $read] eq [dict keys $values]}] \
        [lmap label [dict keys $values] {expr {[dict get $read $label] == [dict get $values $label]}}]
} {1 {1 1 1 1 1 1}}

foreach {name line} {
    garbled-one-field {device1.fresh}
    garbled-three-fields {device1.fresh 0.87 0.88}
    garbled-tab {device1.fresh	0.87}
    not-a-number {device1.fresh 0.8x7}
    nan {device1.fresh nan}
    inf {device1.fresh inf}
} {
    test thresholds-$name "a kept line '$line' fails naming the line" -body {
        set path [file join [scratch shift-cache-$name] thresholds.txt]
        ital::write_file $path "device1.60 0.93\n$line\nseries1.60 0.93\n"
        ital::shift::read_thresholds $path
    } -returnCodes error -result "kept bench thresholds [file join $::test_build shift-cache-$name thresholds.txt] have an unreadable line: $line"
}

test thresholds-missing {a missing file of thresholds fails} -body {
    ital::shift::read_thresholds [file join [scratch shift-cache-missing] thresholds.txt]
} -returnCodes error -match glob -result {cannot read *thresholds.txt}

# Put back the real calibration, bench and kit
rename ital::shift::calibrate {}
rename ::real_calibrate ital::shift::calibrate
rename ital::shift::run_bench {}
rename ::real_run_bench ital::shift::run_bench
set ::env(PDK_ROOT) $saved_pdk_root

cleanupTests
