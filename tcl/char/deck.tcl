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

    # Integration, tolerances and the crossing measurement, chosen by the
    # settings study of make bench, which reports its run in the Deck benchmark
    variable method trap
    variable trtol 0.12
    variable reltol 3e-5
    variable crossing cubic

    # Print step, as a share of the input ramp or of the load's time constant
    # through the reference resistance, whichever is longer
    variable step_share 0.1
    variable step_resistance 1000.0

    # Largest time step as a share of the same time, or empty to leave the
    # step to the error control. ngspice then caps it at a fiftieth of the
    # transient, as nostepsizelimit is set, which ties the step to the window.
    variable cap_share 3.0

    # Most points in a deck of a pass. The Deck size section of the Deck
    # benchmark runs the same points as decks of 120, 250 and 500, and a
    # point costs the same within a few percent in each, as the model load
    # is a few percent of any of them, while the smaller decks keep more
    # processors busy on a cell's large pass. The count of decks depends on
    # the points alone and not on make's jobs, so that a library comes out
    # the same on any machine.
    variable deck_points 250

    # Templates of an arc deck. The header's enters the cell's key.
    variable templates {arc_point.sp arc_edge.sp arc_cross.sp arc_window.sp arc_estimate.sp arc_record.sp age.sp age_echo.sp}

    # Caches of this process
    variable fresh_ages {}
    variable rendered {}
    variable texts {}
    variable digests {}
}

# Read and cache a template
proc ital::deck::template {name} {
    variable texts
    set path [file join $ital::root decks $name]
    if {![file exists $path]} {
        ital::fail "template $path is missing"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {![dict exists $texts $path] || [lindex [dict get $texts $path] 0] ne $stamp} {
        dict set texts $path [list $stamp [ital::read_file $path]]
    }
    return [lindex [dict get $texts $path] 1]
}

# Digest a template once
proc ital::deck::digest {text} {
    variable digests
    if {![dict exists $digests $text]} {
        dict set digests $text [ital::sha256_text $text]
    }
    return [dict get $digests $text]
}

# List a .lib section's files
proc ital::deck::model_files {path section} {
    set files [list [file normalize $path]]
    set text [ital::read_file $path]
    set inside [expr {$section eq ""}]

    # Read only the directive lines, as the model cards are most of the text
    foreach line [regexp -all -inline -line -nocase {^[ \t]*\.(?:lib|endl|include)\M.*$} $text] {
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

# Write out a .lib section's lines, their paths made absolute
# A deck takes these lines in place of '.lib FILE SECTION', which loads the
# same files but made ngspice spend about 8 s a deck on the kit's file
# against under 1 s for its tt section written out.
proc ital::deck::model_section {path section} {
    variable sections
    set path [file normalize $path]
    if {[info exists sections] && [dict exists $sections $path $section]} {
        return [dict get $sections $path $section]
    }
    set lines {}
    set inside 0
    set found 0
    foreach line [split [ital::read_file $path] \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $trimmed -> name]} {
            set inside [string equal -nocase $name $section]
            set found [expr {$found || $inside}]
            continue
        }
        if {[regexp -nocase {^\.endl\M} $trimmed]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $trimmed -> included]} {
            set line ".include \"[file normalize [file join [file dirname $path] $included]]\""
        } elseif {[regexp -nocase {^\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$} $trimmed -> included part]} {
            set line ".lib \"[file normalize [file join [file dirname $path] $included]]\" $part"
        } elseif {[regexp -nocase {^\.(include|lib)\M} $trimmed]} {
            ital::fail "model file $path section $section has a line ITAL cannot write out: $trimmed"
        }
        lappend lines $line
    }
    if {!$found} {
        ital::fail "model file $path has no section $section"
    }
    set text [join $lines \n]
    dict set sections $path $section $text
    return $text
}

# Name files by folder, name and content digest, one line each
proc ital::deck::file_lines {files} {
    set digests [ital::sha256_files $files]
    return [lmap path $files {string cat [file tail [file dirname $path]]/[file tail $path] " " [dict get $digests $path]}]
}

# Convert percent to volts
proc ital::deck::volts {numbers name vdd} {
    return [expr {[dict get $numbers $name] / 100.0 * $vdd}]
}

# Parse a subcircuit instance line
proc ital::deck::instance_line {line} {
    if {![regexp -nocase {^\s*x\S+\s} $line]} {
        return {}
    }
    set words [regexp -all -inline {\S+} $line]
    set position -1
    set parameters {}
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[regexp {^([^=]+)=(.+)$} [lindex $words $index] -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            set position $index
        }
    }
    return [dict create words $words position $position parameters $parameters]
}

# List a netlist's devices
proc ital::deck::devices {netlist} {
    set text [regsub -all {\n\+} [ital::read_file $netlist] " "]
    set devices {}
    foreach line [split $text \n] {
        set parsed [instance_line $line]
        if {$parsed eq ""} {
            continue
        }
        set words [dict get $parsed words]
        set parameters [dict get $parsed parameters]
        set device [dict create instance [string tolower [lindex $words 0]] \
            model [lindex $words [dict get $parsed position]] w "" l ""]
        foreach key {w l} {
            if {[dict exists $parameters $key]} {
                dict set device $key [dict get $parameters $key]
            }
        }
        lappend devices $device
    }
    return $devices
}

# List the PMOS devices to age, SHIFT in mV
# Each gives the transistor's ngspice path, the vector BASE holding its
# netlist delvto and the OFFSET in volts that the alter subtracts from BASE
proc ital::deck::aged_devices {context shift} {
    set devices {}
    foreach device [dict get $context devices] {
        set model [dict get $device model]
        if {![string match sky130_fd_pr__pfet_* $model]} {
            continue
        }
        set instance [dict get $device instance]
        if {$shift == 0} {
            set offset 0.0
        } else {
            set offset [ital::shift::offset [dict get $context corner] $model \
                [dict get $device w] [dict get $device l] $shift]
        }
        lappend devices [dict create instance $instance model $model \
            path m.xdut.$instance.m$model base base_$instance offset $offset]
    }
    if {$shift != 0 && [llength $devices] == 0} {
        ital::fail "[dict get $context cell] has no PMOS to shift by $shift mV"
    }
    return $devices
}

# Render alter and echo lines
# LABEL names the run in each echo, so that the parser can match it with
# the offsets that the deck declares.
proc ital::deck::age_lines {devices label} {
    set alter_template [string trimright [template age.sp] \n]
    set echo_template [string trimright [template age_echo.sp] \n]
    set alters {}
    set echoes {}
    set declared {}
    foreach device $devices {
        set map [list @PATH@ [dict get $device path] @BASE@ [dict get $device base] \
            @OFFSET@ [format %.6g [dict get $device offset]] \
            @INSTANCE@ [dict get $device instance] @LABEL@ $label]
        lappend alters [string map $map $alter_template]
        lappend echoes [string map $map $echo_template]
        lappend declared "* age $label [dict get $device instance] [format %.6g [dict get $device offset]]"
    }
    return [list [join $alters \n] [join $echoes \n] [join $declared \n]]
}

# Build a cell's deck context
proc ital::deck::context {corner cell header netlist args} {
    set options [dict merge {-kit "" -include {}} $args]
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

    # Read ports and devices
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
    set devices [devices $netlist]

    # Sort ports by kind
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

    # Render the header without paths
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

    # Save only the measured vectors
    set saves [lmap pin [concat $inputs $outputs] {string cat v( $pin )}]
    lappend saves {*}[lmap pin $inputs {string cat i(v $pin )}]
    set save_text ".save [join $saves { }]"
    set context [dict create cell $cell corner $corner temp [dict get $settings temp] devices $devices]
    set lines {}
    foreach device [aged_devices $context 0] {
        lappend lines "let [dict get $device base] = @[dict get $device path]\[delvto\]"
    }
    set base_text [join $lines \n]
    set includes [lmap path [dict get $options -include] {file normalize $path}]
    set lines {}
    foreach path $includes {
        if {![file exists $path]} {
            ital::fail "model file $path is missing"
        }
        lappend lines ".include \"$path\""
    }
    set include_text [join $lines \n]
    set header_text [string map [list \
        @CELL@ $cell @CORNER@ $corner @BASES@ $base_text \
        @TEMP@ [dict get $settings temp] \
        @SUPPLIES@ $supply_text @INPUTS@ $input_text @LOADS@ $load_text \
        @PORTS@ $ports @SAVES@ $save_text \
        @SETTLE@ [format %.6g [expr {$ital::deck::settle_fraction * $vdd}]] \
        @FLOOR@ [format %.6g $ital::deck::floor] \
        @METHOD@ $ital::deck::method @TRTOL@ [format %.6g $ital::deck::trtol] \
        @RELTOL@ [format %.6g $ital::deck::reltol] \
        @STEP_LIMIT@ [expr {$ital::deck::cap_share eq "" ? "set nostepsizelimit" : ""}] \
        @CAP@ [expr {$ital::deck::cap_share eq "" ? "none" : "[format %.6g $ital::deck::cap_share] x the longer of the input ramp and the load time through [format %.6g $ital::deck::step_resistance] Ohm"}]] [template arc.sp]]

    # Key file contents, not paths
    set models [ital::kit_path models -kit [dict get $options -kit]]
    set key "netlist [dict get [ital::sha256_files [list $netlist]] $netlist]\n"
    foreach line [file_lines [concat [model_files $models [dict get $settings process]] $includes]] {
        append key "model $line\n"
    }
    append key "header\n" [regsub {^[^\n]*\n} $header_text ""]

    return [dict create cell $cell corner $corner temp [dict get $settings temp] vdd $vdd numbers $numbers \
        inputs $inputs outputs $outputs interface $interface devices $devices \
        netlist [file normalize $netlist] models $models process [dict get $settings process] \
        header [string map [list @INCLUDES@ $include_text] $header_text] key [ital::sha256_text $key]]
}

# Render and key one point
# The key hashes the templates and every value put into them, which fix the
# rendered text, because a digest of every point's whole text is slow.
proc ital::deck::point {context point} {
    variable rendered
    lassign [memo $context $point] memo ages
    if {[dict exists $rendered $memo]} {
        return [dict get $rendered $memo]
    }
    lassign [render $context [dict remove $point estimate] $ages] key body
    set hash [ital::sha256_text $key]
    set result [list $hash [string map [list @HASH@ $hash] $body]]
    dict set rendered $memo $result
    return $result
}

# Render and key many points at once
# tcllib's digest runs in plain Tcl, so one sha256sum call keys them all.
proc ital::deck::prepare {context points} {
    variable rendered
    set waiting {}
    foreach point $points {
        lassign [memo $context $point] memo ages
        if {![dict exists $rendered $memo] && ![dict exists $waiting $memo]} {
            dict set waiting $memo [render $context [dict remove $point estimate] $ages]
        }
    }
    if {[dict size $waiting] == 0} {
        return
    }
    set hashes [ital::sha256_texts [lmap pair [dict values $waiting] {lindex $pair 0}]]
    foreach memo [dict keys $waiting] hash $hashes {
        set body [lindex [dict get $waiting $memo] 1]
        dict set rendered $memo [list $hash [string map [list @HASH@ $hash] $body]]
    }
}

# Memo key of a point and its age lines
proc ital::deck::memo {context point} {
    set point [dict remove $point estimate]
    foreach name {input output sense state rest slew load other_load shift} {
        if {![dict exists $point $name]} {
            ital::fail "a point of [dict get $context cell] has no $name: $point"
        }
    }
    set ages [ages $context [dict get $point shift]]
    set memo [list [dict get $context key] $point [lindex $ages 2] $ital::root \
        $ital::deck::step_share $ital::deck::cap_share $ital::deck::step_resistance \
        $ital::deck::retries $ital::deck::start $ital::deck::crossing]
    return [list $memo $ages]
}

# Render a point's age lines, those of a fresh point once a context
# An aged point reads the shift table each time, which may change between calls.
proc ital::deck::ages {context shift} {
    variable fresh_ages
    if {$shift != 0} {
        return [age_lines [aged_devices $context $shift] @HASH@]
    }
    set memo [list [dict get $context key] [dict get $context devices] $ital::root \
        [template age.sp] [template age_echo.sp]]
    if {![dict exists $fresh_ages $memo]} {
        dict set fresh_ages $memo [age_lines [aged_devices $context 0] @HASH@]
    }
    return [dict get $fresh_ages $memo]
}

# Render a point's key text and its body, with the hash left as @HASH@
proc ital::deck::render {context point ages} {
    lassign $ages alters echoes declared
    set shift [dict get $point shift]
    set numbers [dict get $context numbers]
    set vdd [dict get $context vdd]
    set time_unit [dict get $numbers time_unit_s]
    set cap_unit [dict get $numbers capacitance_unit_f]
    set input [dict get $point input]
    set output [dict get $point output]
    set sense [dict get $point sense]
    set state [dict get $point state]
    set rest [dict get $point rest]

    # Time each input ramp
    foreach direction {rise fall} {
        set swing [expr {([dict get $numbers slew_upper_threshold_pct_$direction] - [dict get $numbers slew_lower_threshold_pct_$direction]) / 100.0}]
        set ramp($direction) [expr {[dict get $point slew] * $time_unit * [dict get $numbers slew_derate_from_library] / $swing}]
        set settle_time [expr {[dict get $point load] * $cap_unit * $ital::deck::step_resistance}]
        set step($direction) [expr {$ital::deck::step_share * max($ramp($direction), $settle_time)}]
        if {$ital::deck::cap_share eq ""} {
            set limit($direction) ""
        } else {
            set limit($direction) " 0 [format %.6g [expr {$ital::deck::cap_share * max($ramp($direction), $settle_time)}]]"
        }
    }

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

    # Name edges by sense
    if {$sense eq "positive_unate"} {
        lassign {rise fall} edge(1) edge(2)
    } else {
        lassign {fall rise} edge(1) edge(2)
    }
    set wanted [expr {[dict exists $point edges] ? [dict get $point edges] : {rise fall}}]
    if {[lsearch -exact {{rise fall} rise fall} $wanted] < 0} {
        ital::fail "point for $input to $output asks for output edges '$wanted', not rise, fall or both"
    }
    set rest_volts [expr {$rest ? $vdd : 0}]
    set switched_volts [expr {$rest ? 0 : $vdd}]
    if {($sense eq "positive_unate") != ($rest == 0)} {
        ital::fail "point for $input to $output: a $sense arc cannot rest at $rest with the input low"
    }

    # Render both input edges
    foreach index {1 2} direction {rise fall} from [list 0 $vdd] to [list $vdd 0] \
        output_from [list $rest_volts $switched_volts] output_to [list $switched_volts $rest_volts] {
        set out $edge($index)
        if {$out eq "rise"} {
            set slew_from [volts $numbers slew_lower_threshold_pct_rise $vdd]
            set slew_to [volts $numbers slew_upper_threshold_pct_rise $vdd]
        } else {
            set slew_from [volts $numbers slew_upper_threshold_pct_fall $vdd]
            set slew_to [volts $numbers slew_lower_threshold_pct_fall $vdd]
        }
        set names($index) [list cell_$out ${out}_transition]
        set crossings {}
        if {$ital::deck::crossing eq "cubic"} {
            foreach name {tout tfrom tto} threshold [list [volts $numbers output_threshold_pct_$out $vdd] $slew_from $slew_to] {
                lappend crossings [string map [list @CROSSING@ $name @THRESHOLD@ [format %.6g $threshold] \
                    @OUTPUT@ $output] [string trimright [template arc_cross.sp] \n]]
            }
        } elseif {$ital::deck::crossing ne "linear"} {
            ital::fail "unknown crossing measurement '$ital::deck::crossing'; it is linear or cubic"
        }
        set map($index) [list @CROSSINGS@ [join $crossings \n] \
            @LEVELS@ $level_text @LOADS@ $load_text @AGES@ $alters @ECHOES@ $echoes \
            @N@ $index @DIRECTION@ $direction \
            @RAMP@ [format %.6g $ramp($direction)] \
            @START@ [format %.6g $ital::deck::start] @STEP@ [format %.6g $step($direction)] \
            @LIMIT@ $limit($direction) \
            @RETRIES@ $ital::deck::retries @SOURCE@ v$input @INPUT@ $input @OUTPUT@ $output \
            @FROM@ $from @TO@ $to @OUTPUT_FROM@ $output_from @OUTPUT_TO@ $output_to \
            @INPUT_THRESHOLD@ [format %.6g [volts $numbers input_threshold_pct_$direction $vdd]] \
            @INPUT_EDGE@ $direction @OUTPUT_EDGE@ $out \
            @OUTPUT_THRESHOLD@ [format %.6g [volts $numbers output_threshold_pct_$out $vdd]] \
            @SLEW_FROM@ [format %.6g $slew_from] @SLEW_TO@ [format %.6g $slew_to]]
        set edges($index) [string map $map($index) [template arc_edge.sp]]
    }

    # Run and report the wanted edges only
    set figures {}
    set charges {}
    set maps {}
    foreach index {1 2} direction {rise fall} {
        if {$edge($index) ni $wanted} {
            set edges($index) ""
            continue
        }
        lappend figures "[lindex $names($index) 0]=\$&d$index" "[lindex $names($index) 1]=\$&s$index"
        lappend charges "charge_$direction=\$&q$index"
        lappend maps $map($index)
    }
    set point_map [list \
        @SHIFT@ $shift @AGE_LIST@ $declared \
        @RAMP@ [format %.6g $ramp(rise)] \
        @FIGURES@ [join [concat $figures $charges] " "]]
    set point_template [template arc_point.sp]
    set body [string map [list @EDGE_RISE@ $edges(1) @EDGE_FALL@ $edges(2) {*}$point_map] $point_template]

    # Key the templates and values
    # A fresh point sets every aged device back to its own base, which leaves
    # its figures alone whichever devices those are, so its key leaves the
    # device list out. A change to that list then reruns the aged points only.
    if {$shift == 0} {
        set point_map [dict replace $point_map @AGE_LIST@ fresh]
        set maps [lmap edge_map $maps {dict replace $edge_map @AGES@ fresh @ECHOES@ fresh}]
    }
    set digests [lmap name $ital::deck::templates {digest [template $name]}]
    return [list [join [list [dict get $context key] {*}$digests $point_map {*}$maps] \n] $body]
}

proc ital::deck::cached {hash} {
    return [file exists [ital::build points $hash.txt]]
}

# List uncached points once each
# Each is {HASH GROUP SLEW LOAD ESTIMATE TEXT}, GROUP the arc and side state
proc ital::deck::pending {context points} {
    prepare $context $points
    set members {}
    set seen {}
    foreach point $points {
        lassign [point $context $point] hash text
        if {[dict exists $seen $hash] || [cached $hash]} {
            continue
        }
        dict set seen $hash 1
        set estimate [expr {[dict exists $point estimate] ? [dict get $point estimate] : ""}]
        set group [list [dict get $point output] [dict get $point input] [dict get $point sense] [dict get $point state]]
        lappend members [list $hash $group [dict get $point slew] [dict get $point load] $estimate $text]
    }
    return $members
}

# Split members into as few chunks as hold SIZE points each, by default deck_points
# Keep whole rows, one slew of one arc and state at every load, so that each
# load's first window in a deck can be scaled from a lighter load of that deck.
# A chunk may so exceed SIZE by less than a row.
proc ital::deck::chunks {members {size ""}} {
    variable deck_points
    set rows {}
    foreach member $members {
        lassign $member hash group slew
        dict lappend rows [list $group $slew] $member
    }
    set total [llength $members]
    if {$total == 0} {
        return {}
    }
    if {$size eq ""} {
        set size $deck_points
    }
    set count [expr {($total + $size - 1) / $size}]
    set chunks [lrepeat $count {}]
    set before 0
    dict for {row members} $rows {
        set index [expr {min($count - 1, $before * $count / $total)}]
        lset chunks $index [concat [lindex $chunks $index] $members]
        incr before [llength $members]
    }
    return [lmap chunk $chunks {expr {[llength $chunk] ? $chunk : [continue]}}]
}

# Write one cell's pending decks
proc ital::deck::write {context points pass {size ""}} {
    set cell [dict get $context cell]
    set corner [dict get $context corner]
    set chunks [chunks [pending $context $points] $size]
    set decks {}
    set count [llength $chunks]
    for {set chunk 0} {$chunk < $count} {incr chunk} {
        set members [lsort -real -index 3 [lsort -real -index 2 [lindex $chunks $chunk]]]

        # Slot each load's window estimate
        set loads [lsort -real -unique [lmap member $members {lindex $member 3}]]
        set ranks [rank $loads]
        set slots {}
        dict for {load slot} $ranks {
            lappend slots "let dload$slot = 0" "let sload$slot = 0"
        }
        set body {}
        foreach member $members {
            lassign $member hash group slew load estimate text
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

        # Name the deck by its points, so that run records of earlier builds stay apart
        set digest [string range [ital::sha256_text [join [lmap member $members {lindex $member 0}] \n]] 0 7]
        set name $cell.$corner.$pass.$chunk.$digest
        set text [string map [list \
            @TITLE@ "pass $pass, chunk [expr {$chunk + 1}] of $count, [llength $members] points" \
            @MODELS@ [model_section [dict get $context models] [dict get $context process]] \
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

# Write the make job list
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
