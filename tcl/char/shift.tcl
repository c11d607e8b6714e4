# ITAL threshold shift: delvto offset calibration and the single-device bench

namespace eval ital::shift {
    # Constant-current threshold: |V_GS| at |I_D| = 100 nA x W/L, |V_DS| = 50 mV
    variable unit_current 100e-9
    variable drain_volts 0.05

    # Gate sweep step, volts
    variable sweep_step 0.5e-3

    # Secant search on the offset: stop within 0.1 mV, fail after 8 steps
    variable tolerance 0.1e-3
    variable max_steps 8

    # Bench: each shift, and the series-gate threshold, within 1 mV
    variable bench_limit 1e-3

    # Shift tables read so far
    variable tables {}

    # Open calibration session
    variable session {}

    # Watchdog seconds of a session or bench, and for each sweep it runs.
    # A sweep takes well under a second.
    variable watchdog_seconds 120
    variable watchdog_seconds_per_sweep 10

    # Shift and bench table columns
    variable table_columns {model w l temp shift_mv offset_mv threshold_fresh_mv threshold_aged_mv steps}
    variable bench_columns {model w l temp shift_mv offset_mv threshold_fresh_mv threshold_aged_mv
        threshold_series_mv measured_shift_mv error_mv series_difference_mv}
}

# List requested shifts, mV
# They are every shift the training may run and the shift of every aged
# library of the corner, a mission's to six digits, as the offsets are looked up.
proc ital::shift::requested {corner} {
    set shifts [ital::train::requested]
    foreach shift [dict values [ital::scale::libraries $corner]] {
        lappend shifts [ital::number $shift]
    }
    return [lsort -real -unique $shifts]
}

# List the netlists' PMOS geometries
# Each is {MODEL W L}, W and L in um
proc ital::shift::geometries {netlists} {
    set found {}
    foreach netlist $netlists {
        if {![file exists $netlist]} {
            ital::fail "netlist $netlist is missing; run the extraction first"
        }
        foreach device [ital::deck::devices $netlist] {
            set model [dict get $device model]
            if {![string match sky130_fd_pr__pfet_* $model]} {
                continue
            }
            foreach key {w l} {
                if {![ital::finite [dict get $device $key]]} {
                    ital::fail "$netlist: [dict get $device instance] has no numeric $key"
                }
            }
            lappend found [list $model [ital::number [dict get $device w]] [ital::number [dict get $device l]]]
        }
    }
    return [sort_geometries $found]
}

# Sort by model, W, L
proc ital::shift::sort_geometries {geometries} {
    set geometries [lsort -unique $geometries]
    return [lsort -index 0 [lsort -real -index 2 [lsort -real -index 1 $geometries]]]
}

proc ital::shift::label {geometry} {
    lassign $geometry model w l
    return "[string map {sky130_fd_pr__ {}} $model] W=$w L=$l"
}

# Render the bench deck
proc ital::shift::deck_text {corner geometries steps {kit ""}} {
    variable drain_volts
    set settings [ital::corner $corner]
    set lines {}
    set bases {}
    set index 0
    foreach geometry $geometries {
        incr index
        lassign $geometry model w l
        lappend lines \
            "vdrain$index drain$index 0 [ital::number [expr {-$drain_volts}]]" \
            "xdevice$index drain$index gate 0 0 $model w=$w l=$l" \
            "vseriesdrain$index seriesdrain$index 0 [ital::number [expr {-$drain_volts}]]" \
            "vseries$index seriesgate$index gate 0" \
            "xseries$index seriesdrain$index seriesgate$index 0 0 $model w=$w l=$l"
        lappend bases "let base_device$index = @[dict get [device $index $model 0] path]\[delvto\]"
    }
    return [string map [list \
        @CORNER@ $corner @MODELS@ [ital::deck::model_section [ital::kit_path models -kit $kit] [dict get $settings process]] \
        @TEMP@ [dict get $settings temp] @DEVICES@ [join $lines \n] @BASES@ [join $bases \n] \
        @STEPS@ $steps] [ital::deck::template vth_bench.sp]]
}

# Describe a device for age_lines
proc ital::shift::device {index model offset} {
    return [dict create instance xdevice$index model $model \
        path m.xdevice$index.m$model base base_device$index offset $offset]
}

# Render threshold measure lines
proc ital::shift::measure_lines {corner geometry drain label} {
    variable unit_current
    variable sweep_step
    lassign $geometry model w l
    set vdd [dict get [ital::corner $corner] vdd]
    set current [expr {$unit_current * double($w) / double($l)}]
    return [string map [list @LABEL@ $label @DRAIN@ $drain \
        @SWEEP_END@ [ital::number [expr {-$vdd}]] @SWEEP_STEP@ [ital::number [expr {-$sweep_step}]] \
        @LOG_TARGET@ [format %.9g [expr {log10($current)}]]] [ital::deck::template vth_measure.sp]]
}

# Read a log's thresholds, volts
proc ital::shift::thresholds {log} {
    set result {}
    set problems {}
    set pending ""
    foreach line [split $log \n] {
        if {[regexp {^ital: threshold (\S+)$} $line -> label]} {
            if {$pending ne ""} {
                lappend problems "threshold $pending was not printed"
            }
            set pending $label
        } elseif {[string match "threshold = *" $line]} {
            if {$pending eq ""} {
                lappend problems "a threshold printed without its label: $line"
            } elseif {![regexp {^threshold = (\S+)$} $line -> value] || ![ital::finite $value]} {
                lappend problems "unreadable threshold for $pending: $line"
            } else {
                dict set result $pending [expr {abs($value)}]
            }
            set pending ""
        }
    }
    if {$pending ne ""} {
        lappend problems "threshold $pending was not printed"
    }
    if {[llength $problems]} {
        ital::fail [join $problems \n]
    }
    return $result
}

# Check a log
proc ital::shift::check_log {log ages} {
    set problems [ital::run::check_ages $log $ages]
    foreach line [split $log \n] {
        if {[regexp -nocase $ital::run::error_pattern $line]} {
            lappend problems [string trim $line]
        }
    }
    if {[llength $problems]} {
        ital::fail [join [lsort -unique $problems] \n]
    }
}

# Search the offset by secant, in volts
# MEASURE is a command prefix from an offset to its threshold shift
proc ital::shift::search {measure requested label} {
    variable tolerance
    variable max_steps
    set offset $requested
    set previous {}
    for {set step 1} {1} {incr step} {
        set shift [{*}$measure $offset]
        if {![ital::finite $shift]} {
            ital::fail "$label: the threshold shift at offset $offset V is not a number: $shift"
        }
        set miss [expr {$shift - $requested}]
        if {abs($miss) <= $tolerance} {
            return [dict create offset $offset shift $shift steps $step]
        }
        if {$step >= $max_steps} {
            ital::fail [format "%s: the secant search did not bring the shift within %.3g mV of %.6g mV in %d steps; last offset %.6g mV missed by %+.4f mV" \
                $label [expr {$tolerance * 1e3}] [expr {$requested * 1e3}] $max_steps [expr {$offset * 1e3}] [expr {$miss * 1e3}]]
        }
        if {$previous eq ""} {
            set next [expr {$offset - $miss}]
        } else {
            lassign $previous last_offset last_miss
            if {$miss == $last_miss} {
                ital::fail "$label: the threshold did not move between offsets $last_offset and $offset V"
            }
            set next [expr {$offset - $miss * ($offset - $last_offset) / ($miss - $last_miss)}]
        }
        set previous [list $offset $miss]
        set offset $next
    }
}

# Open an ngspice session
proc ital::shift::open_session {deck log sweeps} {
    variable session
    variable watchdog_seconds
    variable watchdog_seconds_per_sweep
    set limit [expr {$watchdog_seconds + $watchdog_seconds_per_sweep * $sweeps}]
    set channel [open |[list {*}[ital::watchdog $limit] env OMP_NUM_THREADS=1 stdbuf -oL ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel log [open $log w] count 0 limit $limit]
    send "echo ital: loaded"
}

# Fail an ended session
proc ital::shift::session_ended {lines} {
    variable session
    set status [catch {close [dict get $session channel]} - options]
    dict set session channel ""
    if {$status && [ital::watchdog_fired [dict get $options -errorcode]]} {
        ital::fail "the calibration session ran past its watchdog of [dict get $session limit] s and was killed"
    }
    ital::fail "ngspice ended before it answered: [join [lrange $lines end-9 end] \n]"
}

# Send commands and read replies
proc ital::shift::send {commands} {
    variable session
    set channel [dict get $session channel]
    dict incr session count
    set marker "ital: done [dict get $session count]"
    set lines {}
    if {[catch {
        puts $channel $commands
        puts $channel "echo $marker"
        flush $channel
    }]} {
        session_ended $lines
    }
    while {1} {
        if {[gets $channel line] < 0} {
            session_ended $lines
        }
        puts [dict get $session log] $line
        if {$line eq $marker} {
            break
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc ital::shift::close_session {} {
    variable session
    set channel [dict get $session channel]
    if {$channel eq ""} {
        catch {close [dict get $session log]}
        return
    }
    catch {
        puts $channel "quit"
        flush $channel
        read $channel
    }
    catch {close $channel}
    close [dict get $session log]
}

# Measure a threshold, OFFSET in volts
proc ital::shift::session_threshold {corner index geometry offset} {
    set label device$index.[ital::number [expr {$offset * 1e3}]]
    lassign [ital::deck::age_lines [list [device $index [lindex $geometry 0] $offset]] $label] alters echoes
    set log [send [join [list $alters [measure_lines $corner $geometry vdrain$index $label] $echoes] \n]]
    check_log $log [dict create $label [dict create xdevice$index [format %.6g $offset]]]
    set thresholds [thresholds $log]
    if {![dict exists $thresholds $label]} {
        ital::fail "$label: no threshold measured"
    }
    return [dict get $thresholds $label]
}

# Measure the shift at OFFSET
proc ital::shift::session_shift {corner index geometry fresh offset} {
    return [expr {[session_threshold $corner $index $geometry $offset] - $fresh}]
}

# Key the kit's model files by content
proc ital::shift::models_key {corner kit} {
    set models [ital::kit_path models -kit $kit]
    return [ital::deck::file_lines [ital::deck::model_files $models [dict get [ital::corner $corner] process]]]
}

# Calibrate each geometry once
# A geometry's rows are kept under a key of its deck text, the shifts, the
# model files and the code, as a point's result is, so that only new
# geometries and changed inputs run.
proc ital::shift::calibrate_cached {corner geometries shifts {kit ""}} {
    set models [models_key $corner $kit]
    set code [ital::code_digest]
    set rows {}
    set missing {}
    foreach geometry $geometries {
        set key [ital::sha256_text [list calibration [deck_text $corner [list $geometry] "" $kit] \
            $shifts $models $code]]
        set path [ital::build calibration $key.csv]
        dict set paths $geometry $path
        if {![file exists $path]} {
            lappend missing $geometry
        }
    }
    if {[llength $missing]} {
        set made {}
        foreach row [calibrate $corner $missing $shifts $kit] {
            dict lappend made [list [dict get $row model] [dict get $row w] [dict get $row l]] $row
        }
        foreach geometry $missing {
            if {![dict exists $made $geometry]} {
                ital::fail "the calibration at $corner gave no offset for [label $geometry]"
            }
            write_csv [dict get $paths $geometry] $ital::shift::table_columns [dict get $made $geometry]
        }
    }
    set kept [expr {[llength $geometries] - [llength $missing]}]
    if {$kept} {
        ital::say "calibration of $kept of [llength $geometries] geometries at $corner unchanged, kept"
    }
    foreach geometry $geometries {
        lappend rows {*}[read_csv [dict get $paths $geometry] $ital::shift::table_columns]
    }
    return $rows
}

# Calibrate in one session
proc ital::shift::calibrate {corner geometries shifts {kit ""}} {
    set folder [ital::build run shift.$corner]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder calibration.sp]
    ital::write_file $deck [deck_text $corner $geometries "" $kit]
    set temp [dict get [ital::corner $corner] temp]

    ital::say "calibrate [llength $geometries] geometries at $corner, shifts [join $shifts {, }] mV"
    variable max_steps
    open_session $deck [file join $folder calibration.log] \
        [expr {[llength $geometries] * (1 + [llength $shifts] * $max_steps)}]
    set rows {}
    try {
        set index 0
        foreach geometry $geometries {
            incr index
            set fresh [session_threshold $corner $index $geometry 0.0]
            foreach shift $shifts {
                set label "[label $geometry] at $corner, $shift mV"
                set found [search [list ital::shift::session_shift $corner $index $geometry $fresh] \
                    [expr {$shift / 1e3}] $label]
                lassign $geometry model w l
                lappend rows [dict create model $model w $w l $l temp $temp shift_mv $shift \
                    offset_mv [ital::number [expr {[dict get $found offset] * 1e3}]] \
                    threshold_fresh_mv [format %.9g [expr {$fresh * 1e3}]] \
                    threshold_aged_mv [format %.9g [expr {($fresh + [dict get $found shift]) * 1e3}]] \
                    steps [dict get $found steps]]
                ital::say "[label $geometry] $shift mV: offset [ital::number [expr {[dict get $found offset] * 1e3}]] mV in [dict get $found steps] steps"
            }
        }
    } finally {
        close_session
    }
    return $rows
}

# Write rows as CSV
proc ital::shift::write_csv {path columns rows} {
    set lines [list [join $columns ,]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] ,]
    }
    ital::write_file $path "[join $lines \n]\n"
}

# Read a write_csv file
proc ital::shift::read_csv {path columns} {
    set lines [split [string trim [ital::read_file $path]] \n]
    if {[lindex $lines 0] ne [join $columns ,]} {
        ital::fail "$path does not start with the columns [join $columns ,]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [split $line ,]
        if {[llength $values] != [llength $columns]} {
            ital::fail "$path has a line with [llength $values] fields, not [llength $columns]: $line"
        }
        set row {}
        foreach column $columns value $values {
            if {$column ne "model" && ![ital::finite $value]} {
                ital::fail "$path: $column is not a number in the line $line"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    return $rows
}

proc ital::shift::table_path {corner} {
    return [ital::build shift $corner.csv]
}

# Look up a calibrated offset, volts
# SHIFT is the requested shift in mV
proc ital::shift::offset {corner model w l shift} {
    variable tables
    variable table_columns
    set settings [ital::corner $corner]
    set path [table_path [dict get $settings base]]
    if {![file exists $path]} {
        ital::fail "no shift table $path; run ital shift -corner [dict get $settings base] first"
    }
    # Reread a table whose time or size changed; the time is only to the second
    set memo [list $path [file mtime $path] [file size $path]]
    if {![dict exists $tables $memo]} {
        set table {}
        foreach row [read_csv $path $table_columns] {
            dict set table [list [dict get $row model] [ital::number [dict get $row w]] \
                [ital::number [dict get $row l]] [ital::number [dict get $row temp]] \
                [ital::number [dict get $row shift_mv]]] [dict get $row offset_mv]
        }
        dict set tables $memo $table
    }
    set key [list $model [ital::number $w] [ital::number $l] [ital::number [dict get $settings temp]] [ital::number $shift]]
    if {![dict exists $tables $memo $key]} {
        ital::fail "$path has no offset for $model W=$w L=$l at [dict get $settings temp] C and $shift mV; add the shift to the corner or calibrate the geometry"
    }
    return [expr {[dict get $tables $memo $key] / 1e3}]
}

# Prove offsets on the bench
proc ital::shift::bench {corner rows {kit ""}} {
    set geometries [sort_geometries [lmap row $rows {list [dict get $row model] [dict get $row w] [dict get $row l]}]]
    set steps {}
    set ages {}
    set index 0
    foreach geometry $geometries {
        incr index
        set model [lindex $geometry 0]

        # Measure the fresh device
        set label device$index.fresh
        lassign [ital::deck::age_lines [list [device $index $model 0.0]] $label] alters echoes declared
        lappend steps $declared $alters [measure_lines $corner $geometry vdrain$index $label] $echoes
        dict set ages $label xdevice$index 0

        foreach row $rows {
            if {[list [dict get $row model] [dict get $row w] [dict get $row l]] ne $geometry} {
                continue
            }
            set shift [dict get $row shift_mv]

            # Age via arc deck alters
            set offset [expr {[dict get $row offset_mv] / 1e3}]
            set label device$index.$shift
            lassign [ital::deck::age_lines [list [device $index $model $offset]] $label] alters echoes declared
            lappend steps $declared $alters [measure_lines $corner $geometry vdrain$index $label] $echoes
            dict set ages $label xdevice$index [format %.6g $offset]

            # Shift the series gate instead
            set label series$index.$shift
            lappend steps "alter vseries$index dc = [ital::number [expr {$shift / 1e3}]]" \
                [measure_lines $corner $geometry vseriesdrain$index $label]
        }
    }
    lappend steps "echo ital: deck end"

    # Run the bench, or keep the thresholds of the same deck text and models
    set text [deck_text $corner $geometries [join $steps \n] $kit]
    set key [ital::sha256_text [list bench $text [models_key $corner $kit] [ital::code_digest]]]
    set kept [ital::build calibration bench-$key.txt]
    if {[file exists $kept]} {
        ital::say "bench: [llength $rows] shifts on [llength $geometries] geometries unchanged, kept"
        set thresholds [read_thresholds $kept]
    } else {
        set thresholds [run_bench $corner $text [llength $rows] $ages]
        write_thresholds $kept $thresholds
    }

    # Tabulate each shift
    set temp [dict get [ital::corner $corner] temp]
    set result {}
    set index 0
    foreach geometry $geometries {
        incr index
        foreach row $rows {
            if {[list [dict get $row model] [dict get $row w] [dict get $row l]] ne $geometry} {
                continue
            }
            set shift [dict get $row shift_mv]
            foreach label [list device$index.fresh device$index.$shift series$index.$shift] {
                if {![dict exists $thresholds $label]} {
                    ital::fail "the bench at $corner measured no threshold for $label"
                }
            }
            set fresh [expr {[dict get $thresholds device$index.fresh] * 1e3}]
            set aged [expr {[dict get $thresholds device$index.$shift] * 1e3}]
            set series [expr {[dict get $thresholds series$index.$shift] * 1e3}]
            lassign $geometry model w l
            lappend result [dict create model $model w $w l $l temp $temp shift_mv $shift \
                offset_mv [dict get $row offset_mv] \
                threshold_fresh_mv [format %.9g $fresh] threshold_aged_mv [format %.9g $aged] \
                threshold_series_mv [format %.9g $series] \
                measured_shift_mv [format %.9g [expr {$aged - $fresh}]] \
                error_mv [format %.6g [expr {$aged - $fresh - $shift}]] \
                series_difference_mv [format %.6g [expr {$aged - $series}]]]
        }
    }
    return $result
}

# Run the bench deck and read its thresholds
proc ital::shift::run_bench {corner text count ages} {
    variable watchdog_seconds
    variable watchdog_seconds_per_sweep
    set folder [ital::build run vth_bench.$corner]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder vth_bench.sp]
    ital::write_file $deck $text
    ital::say "bench: $count shifts"
    set log [file join $folder ngspice.log]
    set limit [expr {$watchdog_seconds + $watchdog_seconds_per_sweep * 2 * $count}]
    set status [catch {exec {*}[ital::watchdog $limit] env OMP_NUM_THREADS=1 ngspice -b $deck > $log 2>@1} message options]
    set text [ital::read_file $log]
    try {
        ital::check_exit ngspice $status $message $options $limit
        if {![regexp -line {^ital: deck end$} $text]} {
            ital::fail "the bench did not reach its end"
        }
        check_log $text $ages
        return [thresholds $text]
    } on error {problem} {
        ital::fail "bench $deck failed:\n$problem\nsee $log"
    }
}

# Keep thresholds as label and value lines
proc ital::shift::write_thresholds {path thresholds} {
    set lines {}
    dict for {label value} $thresholds {
        lappend lines "$label [format %.17g $value]"
    }
    ital::write_file $path "[join $lines \n]\n"
}

proc ital::shift::read_thresholds {path} {
    set thresholds {}
    foreach line [split [string trim [ital::read_file $path]] \n] {
        if {![regexp {^(\S+) (\S+)$} $line -> label value] || ![ital::finite $value]} {
            ital::fail "kept bench thresholds $path have an unreadable line: $line"
        }
        dict set thresholds $label $value
    }
    return $thresholds
}

# List the bench misses
proc ital::shift::judge {rows} {
    variable bench_limit
    set limit_mv [expr {$bench_limit * 1e3}]
    set misses {}
    foreach row $rows {
        set name "[label [list [dict get $row model] [dict get $row w] [dict get $row l]]] at [dict get $row shift_mv] mV"
        foreach column {error_mv series_difference_mv} {
            set value [dict get $row $column]
            if {![ital::finite $value]} {
                lappend misses "$name: $column is not a number: $value"
            } elseif {abs($value) > $limit_mv} {
                lappend misses [format "%s: %s %+.4f mV, beyond %.4g mV" $name $column $value $limit_mv]
            }
        }
    }
    return $misses
}

# Calibrate and prove a corner
proc ital::shift::run {corner names args} {
    variable table_columns
    variable bench_columns
    set kit [dict get [dict merge {-kit ""} $args] -kit]
    if {[dict get [ital::corner $corner] shift] != 0} {
        ital::fail "$corner is an aged corner; calibrate its base corner [dict get [ital::corner $corner] base]"
    }
    set netlists [lmap name $names {ital::build extracted $name.spice}]
    set geometries [geometries $netlists]
    if {[llength $geometries] == 0} {
        ital::fail "the cells [join $names {, }] hold no PMOS to calibrate"
    }

    # Write the shift table only once the bench has proved it
    file delete [table_path $corner]
    set rows [calibrate_cached $corner $geometries [requested $corner] $kit]
    set bench [bench $corner $rows $kit]
    write_csv [ital::build shift $corner.bench.csv] $bench_columns $bench
    set misses [judge $bench]
    if {[llength $misses]} {
        ital::fail "the bench misses at $corner, so no shift table was written:\n[join $misses \n]"
    }
    write_csv [table_path $corner] $table_columns $rows
    ital::say "wrote [table_path $corner]: [llength $rows] offsets, each proved on the bench within [ital::number [expr {$ital::shift::bench_limit * 1e3}]] mV"
    return [dict create rows $rows bench $bench]
}
