# ITAL transistor-level adder: sensitised paths in one ngspice deck

namespace eval ital::adder {
    # Candidate paths that OpenSTA reports for each case, of which the three
    # longest that an input vector sensitises are timed
    variable candidates 5
    variable timed 3

    # Largest error of a path's SDF delay against the deck's, percent: the
    # specification's bound over a whole timed path
    variable path_bound 10.0

    # The input edge starts here, s, after the operating point at time 0
    variable edge_start 50e-12

    # The window after the input ramp is this many times OpenSTA's path delay,
    # and at least the floor, s
    variable window_ratio 4.0
    variable window_floor 1e-9

    # Truth tables of the cells, by cell and output pin
    variable truth_tables {}
}

# List the bits of ports, a bus bit as NAME[INDEX]
proc ital::adder::bits {ports} {
    set bits {}
    foreach port $ports {
        lassign $port name width
        if {$width == 1} {
            lappend bits $name
        } else {
            for {set index 0} {$index < $width} {incr index} {
                lappend bits "$name\[$index\]"
            }
        }
    }
    return $bits
}

# Tabulate each output of a cell from the header's functions
proc ital::adder::truth_table {header cell} {
    variable truth_tables
    if {![dict exists $truth_tables $cell]} {
        set inputs [cell_inputs $header $cell]
        set tables {}
        dict for {pin data} [dict get $header cells $cell pins] {
            if {[dict get $data direction] ne "output"} {
                continue
            }
            if {[dict get $data function] eq ""} {
                ital::fail "$cell output $pin has no function in the header"
            }
            dict set tables $pin [ital::mapping::truth_table [dict get $data function] $inputs $cell]
        }
        dict set truth_tables $cell [dict create inputs $inputs outputs $tables]
    }
    return [dict get $truth_tables $cell]
}

# Evaluate every net of a mapped netlist at the input levels LEVELS
# Returns each net's level, 0 or 1.
proc ital::adder::evaluate {netlist header levels} {
    set values $levels
    set waiting [dict get $netlist instances]
    while {[llength $waiting] > 0} {
        set left {}
        foreach entry $waiting {
            lassign $entry instance cell pins
            set table [truth_table $header $cell]
            set index 0
            set bit 0
            set ready 1
            foreach pin [dict get $table inputs] {
                if {![dict exists $pins $pin]} {
                    ital::fail "instance $instance of $cell leaves its input $pin unconnected"
                }
                set net [dict get $pins $pin]
                if {![dict exists $values $net]} {
                    set ready 0
                    break
                }
                set index [expr {$index | ([dict get $values $net] << $bit)}]
                incr bit
            }
            if {!$ready} {
                lappend left $entry
                continue
            }
            dict for {pin outputs} [dict get $table outputs] {
                if {[dict exists $pins $pin]} {
                    dict set values [dict get $pins $pin] [lindex $outputs $index]
                }
            }
        }
        if {[llength $left] == [llength $waiting]} {
            ital::fail "instances [join [lmap entry $left {lindex $entry 0}] {, }] wait on nets that no input or cell drives"
        }
        set waiting $left
    }
    return $values
}

# Find input levels that sensitise a path reported by OpenSTA
# Each pin of the path must switch with the edge the report gives it when
# the start switches and the other inputs hold, the first such vector taken
# with the other inputs counted up in port order. Returns a dict of start,
# edge and levels, the held inputs' levels, or nothing if no vector does.
proc ital::adder::sensitise {netlist header path} {
    set start [dict get $path start]
    set inputs [bits [dict get $netlist inputs]]
    if {$start ni $inputs} {
        ital::fail "the path starts at $start, which is no input of [dict get $netlist top]"
    }
    set points [dict get $path points]
    if {[llength $points] == 0} {
        ital::fail "the path from $start has no pin"
    }
    set edge [lindex $points 0 1]

    # Find each pin's net
    set nets {}
    foreach entry [dict get $netlist instances] {
        lassign $entry instance cell pins
        dict for {pin net} $pins {
            dict set nets $instance/$pin $net
        }
    }
    set checks {}
    foreach point $points {
        lassign $point pin point_edge
        if {![dict exists $nets $pin]} {
            ital::fail "the path names $pin, which is no pin of [dict get $netlist top]"
        }
        lappend checks [dict get $nets $pin] [expr {$point_edge eq "rise" ? 0 : 1}]
    }

    # Count the held inputs up
    set held [lsearch -all -inline -not -exact $inputs $start]
    set from [expr {$edge eq "rise" ? 0 : 1}]
    for {set vector 0} {$vector < (1 << [llength $held])} {incr vector} {
        set levels {}
        set bit 0
        foreach input $held {
            dict set levels $input [expr {($vector >> $bit) & 1}]
            incr bit
        }
        set before [evaluate $netlist $header [dict merge $levels [dict create $start $from]]]
        set after [evaluate $netlist $header [dict merge $levels [dict create $start [expr {1 - $from}]]]]
        set switched 1
        foreach {net level} $checks {
            if {[dict get $before $net] != $level || [dict get $after $net] != 1 - $level} {
                set switched 0
                break
            }
        }
        if {$switched} {
            return [dict create start $start edge $edge levels $levels]
        }
    }
    return ""
}

# Take a larger error of two, by size, keeping its sign
proc ital::adder::larger_error {first second} {
    return [expr {abs($second) > abs($first) ? $second : $first}]
}

# Judge a path's two edges against the bound
# Returns the larger error in percent of the SDF delay over the deck's.
proc ital::adder::path_error {sdf_rise deck_rise sdf_fall deck_fall} {
    foreach value [list $sdf_rise $deck_rise $sdf_fall $deck_fall] {
        if {![ital::finite $value] || $value <= 0} {
            ital::fail "a path delay of '$value', not a positive number"
        }
    }
    return [larger_error [expr {100.0 * ($sdf_rise - $deck_rise) / $deck_rise}] \
        [expr {100.0 * ($sdf_fall - $deck_fall) / $deck_fall}]]
}

# Name a Verilog net as a SPICE node
proc ital::adder::node {net} {
    return [string tolower [regsub -all {[^A-Za-z0-9_]} $net _]]
}

# Sum a path's arc delays from a library's tables at OpenSTA's slews and loads
# Each stage runs from an input pin to the output pin that follows it, its
# table chosen by the output edge and the timing group by the two edges. This
# is the second computation of the path delay that OpenSTA reports, design
# review R13. Returns the sum in the library's time unit.
proc ital::adder::stage_sum {library path} {
    set points [dict get $path points]
    set sum 0.0
    for {set index 0} {$index + 1 < [llength $points]} {incr index 2} {
        lassign [lindex $points $index] input_pin input_edge slew - - cell
        lassign [lindex $points $index+1] output_pin output_edge - - - output_cell load
        lassign [split $input_pin /] instance input
        lassign [split $output_pin /] output_instance output
        if {$output_instance ne $instance || $output_cell ne $cell} {
            ital::fail "the path's stage from $input_pin ends at $output_pin, another instance"
        }
        if {$load eq ""} {
            ital::fail "the path report gives no load at $output_pin"
        }
        set sense [expr {$input_edge eq $output_edge ? "positive_unate" : "negative_unate"}]
        set timing ""
        foreach group [ital::liberty::groups [ital::liberty::child [ital::liberty::cell $library $cell] pin $output] timing] {
            if {[string trim [ital::liberty::attribute $group related_pin] \"] eq $input
                    && [ital::liberty::attribute $group timing_sense] eq $sense} {
                set timing $group
            }
        }
        if {$timing eq ""} {
            ital::fail "$cell has no $sense timing group from $input to $output"
        }
        set table [ital::liberty::child $timing cell_$output_edge]
        set axes [lmap name {index_1 index_2} {
            split [string trim [lindex [ital::liberty::complex_args $table $name] 0] \"] ,
        }]
        set rows [lmap row [ital::liberty::complex_args $table values] {split [string trim $row \"] ,}]
        set sum [expr {$sum + [ital::table::interpolate {*}$axes $rows $slew $load]}]
    }
    if {[llength $points] % 2 != 0} {
        ital::fail "the path from [dict get $path start] ends on an input pin"
    }
    return $sum
}

# Calibrate the offset of every PMOS geometry of CELLS at each shift, mV
# Returns {MODEL W L} to SHIFT to the offset in volts. No shift needs none.
proc ital::adder::offsets {corner cells shifts} {
    set geometries [ital::shift::geometries [lmap cell $cells {ital::build extracted $cell.spice}]]
    set requested [lsort -real -unique [lmap shift $shifts {expr {$shift == 0 ? [continue] : [ital::number $shift]}}]]
    set table {}
    foreach geometry $geometries {
        dict set table $geometry 0 0.0
    }
    if {[llength $requested] > 0} {
        foreach row [ital::shift::calibrate_cached $corner $geometries $requested] {
            dict set table [list [dict get $row model] [ital::number [dict get $row w]] [ital::number [dict get $row l]]] \
                [ital::number [dict get $row shift_mv]] [expr {[dict get $row offset_mv] / 1e3}]
        }
    }
    return $table
}

# Look up one offset
proc ital::adder::offset {offsets model w l shift} {
    set key [list $model [ital::number $w] [ital::number $l]]
    set shift [expr {$shift == 0 ? 0 : [ital::number $shift]}]
    if {![dict exists $offsets $key $shift]} {
        ital::fail "no calibrated offset for [ital::shift::label $key] at $shift mV"
    }
    return [dict get $offsets $key $shift]
}

# Write the deck of the whole netlist, every case and run in one session
# CASES is a list of dicts of name, shifts, INSTANCE to DEVICE to mV, and
# runs, each a dict of label, start, edge, end, end_edge, levels and
# expected, OpenSTA's delay in ns.
proc ital::adder::deck_text {corner header netlist cases offsets} {
    variable edge_start
    variable window_ratio
    variable window_floor
    set settings [ital::corner $corner]
    set numbers [dict get $header numbers]
    set vdd [dict get $numbers voltage]
    set time_unit [dict get $numbers time_unit_s]

    # Name every net once as a node
    set nodes {}
    foreach net [concat [bits [dict get $netlist inputs]] [bits [dict get $netlist outputs]] \
            [concat {*}[lmap entry [dict get $netlist instances] {dict values [lindex $entry 2]}]]] {
        set node [node $net]
        if {[dict exists $nodes $node] && [dict get $nodes $node] ne $net} {
            ital::fail "nets [dict get $nodes $node] and $net both become node $node"
        }
        dict set nodes $node $net
    }

    # Write the supplies and the cells
    set supplies {}
    set includes {}
    set instances {}
    set bases {}
    set devices {}
    set ports {}
    foreach entry [dict get $netlist instances] {
        lassign $entry instance cell pins
        set path [ital::build extracted $cell.spice]
        if {![dict exists $ports $cell]} {
            if {![file exists $path]} {
                ital::fail "no extracted netlist of $cell at $path; run ital extract first"
            }
            if {![regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" [ital::read_file $path] -> line]} {
                ital::fail "$path has no .subckt $cell line"
            }
            dict set ports $cell [regexp -all -inline {\S+} $line]
            lappend includes ".include \"$path\""
            dict set devices $cell [pmos $path]
            foreach pg [dict get $header cells $cell pg_pins] {
                set name [ital::liberty::name $pg]
                set level [expr {[ital::liberty::attribute $pg pg_type] in {primary_power nwell} ? $vdd : 0}]
                dict set supplies $name "vsupply_$name $name 0 $level"
            }
        }
        set words {}
        foreach port [dict get $ports $cell] {
            if {[dict exists $pins $port]} {
                lappend words [node [dict get $pins $port]]
            } elseif {[dict exists $supplies $port]} {
                lappend words $port
            } else {
                ital::fail "instance $instance leaves the port $port of $cell unconnected"
            }
        }
        lappend instances "x[node $instance] [join $words { }] $cell"
        foreach device [dict get $devices $cell] {
            set name [node $instance].[dict get $device instance]
            lappend bases "let base_[node $instance]_[dict get $device instance] = @m.x$name.m[dict get $device model]\[delvto\]"
        }
    }
    set sources [lmap bit [bits [dict get $netlist inputs]] {string cat "v[node $bit] [node $bit] 0 pwl(0 0 1 0)"}]
    set saves ".save [join [lmap bit [concat [bits [dict get $netlist inputs]] [bits [dict get $netlist outputs]]] {string cat v( [node $bit] )}] { }]"

    # Write each case's ages and runs
    set case_texts {}
    set titles {}
    foreach case $cases {
        set name [dict get $case name]
        set aged {}
        foreach entry [dict get $netlist instances] {
            lassign $entry instance cell
            foreach device [dict get $devices $cell] {
                set shift [dict get $case shifts $instance [dict get $device instance]]
                lappend aged [dict create instance [node $instance].[dict get $device instance] \
                    path m.x[node $instance].[dict get $device instance].m[dict get $device model] \
                    base base_[node $instance]_[dict get $device instance] \
                    offset [offset $offsets [dict get $device model] [dict get $device w] [dict get $device l] $shift]]
            }
        }
        lassign [ital::deck::age_lines $aged $name] alters echoes declared

        set runs {}
        foreach run [dict get $case runs] {
            set edge [dict get $run edge]
            set end_edge [dict get $run end_edge]
            set ramp [ital::header::ramp_duration $numbers $edge [expr {[dict get $run slew] * 1e-9 / $time_unit}]]
            set ramp [expr {$ramp * $time_unit}]
            set step [expr {$ital::deck::step_share * $ramp}]
            set window [expr {max($window_floor, $window_ratio * [dict get $run expected] * 1e-9)}]
            set levels {}
            dict for {bit level} [dict get $run levels] {
                set volts [expr {$level ? $vdd : 0}]
                lappend levels "alter @v[node $bit]\[pwl\] = \[ 0 $volts 1 $volts \]"
            }
            set end [node [dict get $run end]]
            set start [node [dict get $run start]]
            set crossings {}
            foreach crossing {tin tout} output [list $start $end] threshold [list \
                    [ital::deck::volts $numbers input_threshold_pct_$edge $vdd] \
                    [ital::deck::volts $numbers output_threshold_pct_$end_edge $vdd]] {
                lappend crossings [string map [list @CROSSING@ $crossing @THRESHOLD@ [format %.6g $threshold] \
                    @OUTPUT@ $output] [string trimright [ital::deck::template arc_cross.sp] \n]]
            }
            lappend runs [string map [list @LABEL@ [dict get $run label] \
                @START@ $start @START_EDGE@ $edge @END@ $end @END_EDGE@ $end_edge \
                @LEVELS@ [join $levels \n] @T1@ [format %.6g $edge_start] @RAMP@ [format %.6g $ramp] \
                @WINDOW@ [format %.6g $window] @STEP@ [format %.6g $step] \
                @LIMIT@ [format %.6g [expr {$ital::deck::cap_share * $ramp}]] \
                @SOURCE@ v$start @FROM@ [expr {$edge eq "rise" ? 0 : $vdd}] @TO@ [expr {$edge eq "rise" ? $vdd : 0}] \
                @END_FROM@ [expr {$end_edge eq "rise" ? 0 : $vdd}] @END_TO@ [expr {$end_edge eq "rise" ? $vdd : 0}] \
                @START_THRESHOLD@ [format %.6g [ital::deck::volts $numbers input_threshold_pct_$edge $vdd]] \
                @START_CROSS@ $edge @END_CROSS@ $end_edge \
                @END_THRESHOLD@ [format %.6g [ital::deck::volts $numbers output_threshold_pct_$end_edge $vdd]] \
                @CROSSINGS@ [join $crossings \n]] [ital::deck::template adder_run.sp]]
        }
        lappend case_texts "$declared\n[string map [list @CASE@ $name @AGES@ $alters @ECHOES@ $echoes \
            @RUNS@ [join $runs \n]] [ital::deck::template adder_case.sp]]"
        lappend titles "$name [llength [dict get $case runs]] runs"
    }

    return [string map [list @TOP@ [dict get $netlist top] @CORNER@ $corner @CASES@ [join $titles {, }] \
        @MODELS@ [ital::deck::model_section [ital::kit_path models] [dict get $settings process]] \
        @INCLUDES@ [join $includes \n] @TEMP@ [dict get $settings temp] \
        @METHOD@ $ital::deck::method @TRTOL@ [format %.6g $ital::deck::trtol] @RELTOL@ [format %.6g $ital::deck::reltol] \
        @SUPPLIES@ [join [dict values $supplies] \n] @SOURCES@ [join $sources \n] \
        @INSTANCES@ [join $instances \n] @SAVES@ $saves \
        @SETTLE@ [format %.6g [expr {$ital::deck::settle_fraction * $vdd}]] \
        @BASES@ [join $bases \n] @CASES_TEXT@ [join $case_texts \n\n]] [ital::deck::template adder.sp]]
}

# Read the delays of a deck's log
# Every run must report its delay, and every aged PMOS must echo its target
# delvto. Returns LABEL to the delay in ns.
proc ital::adder::deck_delays {log ages labels} {
    foreach line [split $log \n] {
        if {[regexp -nocase $ital::run::error_pattern $line]} {
            ital::fail "the adder deck failed: [string trim $line]"
        }
    }
    set problems [ital::run::check_ages $log $ages]
    if {[llength $problems] > 0} {
        ital::fail "the adder deck's PMOS do not run at their offsets:\n[join $problems \n]"
    }
    if {![regexp -line {^ital: deck end} $log]} {
        ital::fail "the adder deck did not reach its end"
    }
    set delays {}
    foreach label $labels {
        if {[regexp -line "^ital: (wrong level|unsettled) [string map {. \\.} $label] (.*)\$" $log -> kind rest]} {
            ital::fail "path $label: $kind, $rest"
        }
        if {![regexp -line "^ital: path [string map {. \\.} $label] delay=(\\S+)\$" $log -> delay]} {
            ital::fail "path $label: the output never crossed its threshold after the input edge"
        }
        if {![ital::finite $delay] || $delay <= 0} {
            ital::fail "path $label: a delay of '$delay' s, not a positive number"
        }
        dict set delays $label [expr {$delay * 1e9}]
    }
    return $delays
}

# Run the adder's decks, JOBS at once
# The cases are dealt out in turn among at most JOBS decks, each one ngspice
# on one thread in a folder of its own. Returns LABEL to the delay in ns.
proc ital::adder::run_decks {corner header netlist cases offsets jobs} {
    variable watchdog_seconds
    if {![string is integer -strict $jobs] || $jobs < 1} {
        ital::fail "the adder's decks need a count of jobs of 1 or more, not '$jobs'"
    }
    set count [expr {min($jobs, [llength $cases])}]
    set groups [lrepeat $count {}]
    set index 0
    foreach case $cases {
        lset groups [expr {$index % $count}] [concat [lindex $groups [expr {$index % $count}]] [list $case]]
        incr index
    }

    # Start every deck, then wait for each
    set work [folder deck]
    file delete -force $work
    file mkdir $work
    set runs {}
    set number 0
    foreach group $groups {
        incr number
        set folder [file join $work $number]
        file mkdir $folder
        set deck [file join $folder adder4.sp]
        ital::write_file $deck [deck_text $corner $header $netlist $group $offsets]
        set log [file join $folder adder4.log]
        set labels [concat {*}[lmap case $group {lmap run [dict get $case runs] {dict get $run label}}]]
        set limit [expr {$watchdog_seconds + 30 * [llength $labels]}]
        set channel [open |[list {*}[ital::watchdog $limit] env OMP_NUM_THREADS=1 ngspice -b $deck > $log 2>@1] w]
        lappend runs [list $deck $log $labels $limit $channel]
    }
    ital::say "run the transistor-level adder: [llength $cases] cases in $count decks, [llength [concat {*}[lmap run $runs {lindex $run 2}]]] transients"
    set delays {}
    set problems {}
    foreach run $runs {
        lassign $run deck log labels limit channel
        set status [catch {close $channel} message options]
        try {
            ital::check_exit ngspice $status $message $options $limit
            set delays [dict merge $delays [deck_delays [ital::read_file $log] [ital::run::deck_ages $deck] $labels]]
        } on error {problem} {
            lappend problems "$problem\nsee $log"
        }
    }
    if {[llength $problems] > 0} {
        ital::fail [join $problems \n]
    }
    return $delays
}
