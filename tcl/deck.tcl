# ITAL decks: arc points, their cache keys, deck chunks and the make job list

namespace eval ital::deck {
    # Output within this share of the swing counts as settled
    variable settle_fraction 0.001

    # Shortest window after an edge, seconds
    variable floor 200e-12

    # Window doublings after the first try
    variable retries 3

    # First edge start, seconds
    variable start 10e-12

    # Largest time step as a share of the input ramp
    variable step_share 0.1

    # Transients in one deck
    variable chunk_points 400
}

proc ital::deck::template {name} {
    return [ital::read_file [file join $ital::root decks $name]]
}

# List the model files that one .lib section loads
proc ital::deck::model_files {path section} {
    set files [list [file normalize $path]]
    set text [ital::read_file $path]
    set inside [expr {$section eq ""}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$section ne "" && [regexp -nocase {^\.lib\s+(\S+)\s*$} $line -> name]} {
            set inside [expr {[string equal -nocase $name $section]}]
            continue
        }
        if {$section ne "" && [regexp -nocase {^\.endl} $line]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> included]} {
            set included [file join [file dirname $path] $included]
            if {![file exists $included]} {
                ital::fail "model file $included, included from $path, is missing"
            }
            lappend files {*}[model_files $included ""]
        } elseif {[regexp -nocase {^\.lib\s+"?([^"\s]+)"?\s+(\S+)} $line -> included part]} {
            set included [file join [file dirname $path] $included]
            if {![file exists $included]} {
                ital::fail "model file $included, named in $path, is missing"
            }
            lappend files {*}[model_files $included $part]
        }
    }
    return [lsort -unique $files]
}

# Convert a Liberty threshold in percent to volts
proc ital::deck::volts {numbers name vdd} {
    return [expr {[dict get $numbers $name] / 100.0 * $vdd}]
}

# Build everything a cell's decks share at one corner
proc ital::deck::context {corner cell header netlist args} {
    set options [dict merge {-kit ""} $args]
    set settings [ital::corner $corner]
    set numbers [dict get $header numbers]
    set vdd [dict get $numbers voltage]
    if {![dict exists $header cells $cell]} {
        ital::fail "cell $cell is not in the header of $corner"
    }
    set interface [dict get $header cells $cell]
    if {![file exists $netlist]} {
        ital::fail "netlist $netlist is missing; run the extraction first"
    }

    # Read the port order from the netlist
    set ports {}
    foreach line [split [ital::read_file $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            if {$name ne $cell} {
                ital::fail "netlist $netlist defines $name, not $cell"
            }
            set ports [regexp -all -inline {\S+} $rest]
            break
        }
    }
    if {[llength $ports] == 0} {
        ital::fail "netlist $netlist has no .subckt line"
    }

    # Sort ports into supplies, inputs and outputs
    set supplies {}
    foreach pg [dict get $interface pg_pins] {
        set name [ital::liberty::name $pg]
        set kind [ital::liberty::attribute $pg pg_type]
        switch -- $kind {
            primary_power - nwell { dict set supplies $name $vdd }
            primary_ground - pwell { dict set supplies $name 0 }
            default { ital::fail "$cell pg_pin $name has pg_type $kind, which ITAL does not drive" }
        }
    }
    set inputs {}
    set outputs {}
    dict for {pin data} [dict get $interface pins] {
        switch -- [dict get $data direction] {
            input { lappend inputs $pin }
            output { lappend outputs $pin }
            default { ital::fail "$cell pin $pin has direction [dict get $data direction], which ITAL does not characterise" }
        }
    }
    foreach port $ports {
        if {![dict exists $supplies $port] && $port ni $inputs && $port ni $outputs} {
            ital::fail "netlist port $port of $cell is not a pin of the kit's Liberty"
        }
    }

    # Render the deck header with the paths left as placeholders
    set lines {}
    dict for {name value} $supplies {
        lappend lines "vsupply_$name $name 0 $value"
    }
    set supply_text [join $lines \n]
    set lines {}
    foreach pin $inputs {
        lappend lines "v$pin $pin 0 pwl(0 0 1 0)"
    }
    set input_text [join $lines \n]
    set lines {}
    foreach pin $outputs {
        lappend lines "cload_$pin $pin 0 0"
    }
    set load_text [join $lines \n]
    set header_text [string map [list \
        @CELL@ $cell @CORNER@ $corner \
        @PROCESS@ [dict get $settings process] @TEMP@ [dict get $settings temp] \
        @SUPPLIES@ $supply_text @INPUTS@ $input_text @LOADS@ $load_text \
        @PORTS@ $ports \
        @SETTLE@ [format %.6g [expr {$ital::deck::settle_fraction * $vdd}]] \
        @FLOOR@ [format %.6g $ital::deck::floor]] [template arc.sp]]

    # Key the content that the paths stand for
    set models [ital::kit_path models -kit [dict get $options -kit]]
    set files [model_files $models [dict get $settings process]]
    set digests [ital::sha256_files [list $netlist {*}$files]]
    set key "netlist [dict get $digests $netlist]\n"
    foreach path $files {
        append key "model [file tail [file dirname $path]]/[file tail $path] [dict get $digests $path]\n"
    }
    append key "header\n" [regsub {^[^\n]*\n} $header_text ""]

    return [dict create cell $cell corner $corner vdd $vdd numbers $numbers \
        inputs $inputs outputs $outputs interface $interface \
        netlist [file normalize $netlist] models $models \
        header $header_text key [ital::sha256_text $key]]
}

# Render one point and key it by its text and the cell's content key
proc ital::deck::point {context point} {
    set numbers [dict get $context numbers]
    set vdd [dict get $context vdd]
    set time_unit [dict get $numbers time_unit_s]
    set cap_unit [dict get $numbers capacitance_unit_f]
    set input [dict get $point input]
    set output [dict get $point output]
    set sense [dict get $point sense]
    set state [dict get $point state]
    set rest [dict get $point rest]

    # Time the ramp from the library's driver waveform
    set swing [expr {([dict get $numbers slew_upper_threshold_pct_rise] - [dict get $numbers slew_lower_threshold_pct_rise]) / 100.0}]
    set ramp [expr {[dict get $point slew] * $time_unit * [dict get $numbers slew_derate_from_library] / $swing}]
    set step [expr {$ital::deck::step_share * $ramp}]

    # Hold the side inputs
    set lines {}
    foreach pin [dict get $context inputs] {
        if {$pin eq $input} {
            continue
        }
        if {![dict exists $state $pin]} {
            ital::fail "point for $input to $output gives no level for side input $pin"
        }
        set level [expr {[dict get $state $pin] ? $vdd : 0}]
        lappend lines "  alter @v$pin\[pwl\] = \[ 0 $level 1 $level \]"
    }
    set level_text [join $lines \n]

    # Load every output
    set lines {}
    foreach pin [dict get $context outputs] {
        set load [expr {$pin eq $output ? [dict get $point load] : [dict get $point other_load]}]
        lappend lines "  alter cload_$pin = [format %.6g [expr {$load * $cap_unit}]]"
    }
    set load_text [join $lines \n]

    # Name the edges by the arc's sense
    if {$sense eq "positive_unate"} {
        lassign {rise fall} edge_1 edge_2
        lassign {cell_rise rise_transition cell_fall fall_transition} name_d1 name_s1 name_d2 name_s2
    } else {
        lassign {fall rise} edge_1 edge_2
        lassign {cell_fall fall_transition cell_rise rise_transition} name_d1 name_s1 name_d2 name_s2
    }
    set lower_rise [volts $numbers slew_lower_threshold_pct_rise $vdd]
    set upper_rise [volts $numbers slew_upper_threshold_pct_rise $vdd]
    set lower_fall [volts $numbers slew_lower_threshold_pct_fall $vdd]
    set upper_fall [volts $numbers slew_upper_threshold_pct_fall $vdd]
    foreach index {1 2} edge [list $edge_1 $edge_2] {
        set threshold($index) [volts $numbers output_threshold_pct_$edge $vdd]
        if {$edge eq "rise"} {
            set from($index) $lower_rise
            set to($index) $upper_rise
        } else {
            set from($index) $upper_fall
            set to($index) $lower_fall
        }
    }
    set rest_volts [expr {$rest ? $vdd : 0}]
    set switched_volts [expr {$rest ? 0 : $vdd}]
    if {($sense eq "positive_unate") != ($rest == 0)} {
        ital::fail "point for $input to $output: a $sense arc cannot rest at $rest with the input low"
    }

    set body [string map [list \
        @LEVELS@ $level_text @LOADS@ $load_text \
        @RAMP@ [format %.6g $ramp] @START@ [format %.6g $ital::deck::start] \
        @STEP@ [format %.6g $step] @RETRIES@ $ital::deck::retries \
        @SOURCE@ v$input @INPUT@ $input @OUTPUT@ $output @VDD@ $vdd \
        @REST@ $rest_volts @SWITCHED@ $switched_volts \
        @INPUT_RISE@ [format %.6g [volts $numbers input_threshold_pct_rise $vdd]] \
        @INPUT_FALL@ [format %.6g [volts $numbers input_threshold_pct_fall $vdd]] \
        @OUTPUT_1@ [format %.6g $threshold(1)] @OUTPUT_2@ [format %.6g $threshold(2)] \
        @EDGE_1@ $edge_1 @EDGE_2@ $edge_2 \
        @SLEW_1_FROM@ [format %.6g $from(1)] @SLEW_1_TO@ [format %.6g $to(1)] \
        @SLEW_2_FROM@ [format %.6g $from(2)] @SLEW_2_TO@ [format %.6g $to(2)] \
        @NAME_D1@ $name_d1 @NAME_S1@ $name_s1 @NAME_D2@ $name_d2 @NAME_S2@ $name_s2 \
        ] [template arc_point.sp]]

    # Key the rendered text, with the hash left out of it
    set hash [ital::sha256_text "[dict get $context key]\n$body"]
    return [list $hash [string map [list @HASH@ $hash] $body]]
}

proc ital::deck::cached {hash} {
    return [file exists [ital::build points $hash.txt]]
}

# Write decks for the points without a result, in chunks, and the job list
#
# A chunk holds whole arc and state groups in load order, so that each load's
# first window can be scaled from a lighter load of the same deck. A point
# that carries an estimate from a simulated neighbour uses that instead.
proc ital::deck::write {context points pass} {
    set cell [dict get $context cell]
    set corner [dict get $context corner]

    # Keep the uncached points, grouped by arc and state
    set groups {}
    set seen {}
    foreach point $points {
        lassign [point $context $point] hash text
        if {[dict exists $seen $hash] || [cached $hash]} {
            continue
        }
        dict set seen $hash 1
        set estimate [expr {[dict exists $point estimate] ? [dict get $point estimate] : ""}]
        set group [list [dict get $point output] [dict get $point input] [dict get $point sense] [dict get $point state]]
        dict lappend groups $group [list [dict get $point slew] [dict get $point load] $estimate $text]
    }

    # Fill chunks with whole groups
    set chunks {}
    set current {}
    dict for {group members} $groups {
        if {[llength $current] > 0 && [llength $current] + [llength $members] > $ital::deck::chunk_points} {
            lappend chunks $current
            set current {}
        }
        lappend current {*}$members
    }
    if {[llength $current] > 0} {
        lappend chunks $current
    }

    set decks {}
    set count [llength $chunks]
    for {set chunk 0} {$chunk < $count} {incr chunk} {
        set members [lsort -real -index 1 [lsort -real -index 0 [lindex $chunks $chunk]]]

        # Give each load a slot for its window estimate
        set loads [lsort -real -unique [lmap member $members {lindex $member 1}]]
        set ranks [rank $loads]
        set slots {}
        dict for {load slot} $ranks {
            lappend slots "let dload$slot = 0" "let sload$slot = 0"
        }
        set body {}
        foreach member $members {
            lassign $member slew load estimate text
            set slot [dict get $ranks $load]
            if {$estimate ne ""} {
                lassign $estimate delay transition
                lappend body [string map [list @DELAY@ [format %.6g $delay] @SLEW@ [format %.6g $transition]] [template arc_estimate.sp]]
            } else {
                set lighter [expr {max(0, $slot - 1)}]
                set ratio [expr {$slot == 0 ? 1.0 : $load / [lindex $loads $lighter]}]
                lappend body [string map [list @SLOT@ $slot @LIGHTER@ $lighter @RATIO@ [format %.6g $ratio]] [template arc_window.sp]]
            }
            lappend body $text
            lappend body [string map [list @SLOT@ $slot] [template arc_record.sp]]
        }

        set name $cell.$corner.$pass.$chunk
        set text [string map [list \
            @TITLE@ "pass $pass, chunk [expr {$chunk + 1}] of $count, [llength $members] points" \
            @MODELS@ [dict get $context models] \
            @NETLIST@ [dict get $context netlist] \
            @SLOTS@ [join $slots \n] \
            @POINTS@ [join $body \n]] [dict get $context header]]
        set path [ital::build decks $name.sp]
        ital::write_file $path $text
        lappend decks $path
    }
    return $decks
}

# Rank sorted values from zero
proc ital::deck::rank {values} {
    set ranks {}
    set index 0
    foreach value $values {
        dict set ranks $value $index
        incr index
    }
    return $ranks
}

# Write the make file that runs one ngspice per deck
proc ital::deck::jobs {decks path} {
    set targets {}
    set rules {}
    foreach deck $decks {
        set name [file rootname [file tail $deck]]
        set done [ital::build run $name done]
        lappend targets $done
        append rules "$done: $deck\n\t\$(ITAL) run $deck\n\n"
    }
    set text "# ITAL deck jobs, written by ital char\n\nITAL ?= [file join $ital::root bin ital]\n\n"
    append text "all: [join $targets { }]\n\n$rules"
    ital::write_file $path $text
    return $path
}
