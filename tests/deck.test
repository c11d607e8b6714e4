# Deck rendering and cache keys

source [file join [file dirname [info script]] common.tcl]

set header [ital::header::read [case_path deck/ideal_cells.lib] {ideal_buffer ideal_half_adder}]

# Context for one ideal cell in a fresh build folder
proc context_for {cell args} {
    set netlist [ital::build extracted $cell.spice]
    if {![file exists $netlist]} {
        file mkdir [file dirname $netlist]
        file copy [case_path deck/$cell.spice] $netlist
    }
    ital::deck::context tt_025C_1v80 $cell $::header $netlist {*}$args
}

proc adder_point {output args} {
    dict merge [dict create input A output $output sense positive_unate state {B 1} rest 0 \
        slew 0.06 load 0.001 other_load 0.001 shift 0] $args
}

# Context of the ideal buffer's ports around two PMOS, with a shift table
proc pmos_context {} {
    set netlist [ital::build extracted ideal_buffer.spice]
    file mkdir [file dirname $netlist]
    file copy -force [case_path deck/ideal_buffer_pmos.spice] $netlist
    shift_table {
        sky130_fd_pr__pfet_01v8_hvt,0.42,0.15,25,60,65.9943,869.718,929.718,3
        sky130_fd_pr__pfet_01v8_hvt,1,0.15,25,60,65.19,897.045,957.045,3
    }
    ital::deck::context tt_025C_1v80 ideal_buffer $::header $netlist
}

proc shift_table {rows} {
    set lines [list [join $ital::shift::table_columns ,]]
    lappend lines {*}[lmap row $rows {string trim $row}]
    ital::write_file [ital::shift::table_path tt_025C_1v80] "[join [lsearch -all -inline -not $lines {}] \n]\n"
}

proc buffer_point {args} {
    dict merge [dict create input A output X sense positive_unate state {} rest 0 \
        slew 0.06 load 0.001 other_load 0 shift 0] $args
}

puts "model files"

# A small kit with a .lib section and nested includes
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

test model-files-section {a section lists its own includes, nested ones too, and not the other section's} {
    set ::env(ITAL_BUILD) [scratch deck-models]
    set combined [small_kit [ital::build pdk]]
    lmap path [ital::deck::model_files [file join $combined sky130.lib.spice] tt] {file tail $path}
} {models.spice nested.spice sky130.lib.spice}

test model-section-lines {a section is written out line by line, its paths made absolute, and no other section} {
    set ::env(ITAL_BUILD) [scratch deck-section]
    set combined [small_kit [ital::build pdk]]
    ital::write_file [file join $combined sky130.lib.spice] \
        "* kit\n.lib tt\n.param corner_factor=1\n.include continuous/models.spice\n.lib ../other.spice part\n.endl tt\n.lib ss\n.include continuous/slow.spice\n.endl ss\n"
    set text [ital::deck::model_section [file join $combined sky130.lib.spice] tt]
    string map [list [file normalize $combined] KIT [file normalize [file dirname $combined]] TECH] $text
} {.param corner_factor=1
.include "KIT/continuous/models.spice"
.lib "TECH/other.spice" part}

test model-section-missing {a section the file does not hold fails} -body {
    set ::env(ITAL_BUILD) [scratch deck-section-missing]
    set combined [small_kit [ital::build pdk]]
    ital::deck::model_section [file join $combined sky130.lib.spice] ff
} -returnCodes error -match glob -result {model file *sky130.lib.spice has no section ff}

test model-section-garbled {an include without a file fails} -body {
    set ::env(ITAL_BUILD) [scratch deck-section-garbled]
    set combined [small_kit [ital::build pdk]]
    ital::write_file [file join $combined sky130.lib.spice] "* kit\n.lib tt\n.include\n.endl tt\n"
    ital::deck::model_section [file join $combined sky130.lib.spice] tt
} -returnCodes error -match glob -result {*section tt has a line ITAL cannot write out: .include}

test model-files-missing {a missing included file fails} -body {
    set ::env(ITAL_BUILD) [scratch deck-models-missing]
    set combined [small_kit [ital::build pdk]]
    file delete [file join $combined continuous nested.spice]
    ital::deck::model_files [file join $combined sky130.lib.spice] tt
} -returnCodes error -match glob -result {*nested.spice*missing*}

test model-files-directives {indented and upper-case directives are read, a comment naming one is not} {
    set ::env(ITAL_BUILD) [scratch deck-models-directives]
    set combined [file join [ital::build pdk] nokit libs.tech combined]
    file mkdir [file join $combined continuous]
    ital::write_file [file join $combined sky130.lib.spice] [join {
        "* kit, see .include continuous/commented.spice"
        "  .LIB tt"
        "\t.INCLUDE \"continuous/models.spice\""
        ".model nfet_card nmos level=54"
        "+ .include continuous/continued.spice"
        "  .ENDL tt"
        ".include continuous/outside.spice"} \n]\n
    ital::write_file [file join $combined continuous models.spice] "* models\n"
    lmap path [ital::deck::model_files [file join $combined sky130.lib.spice] tt] {file tail $path}
} {models.spice sky130.lib.spice}

# List a section's files from every line of the text, as a second reading of model_files
proc model_files_every_line {path section} {
    set files [list [file normalize $path]]
    set inside [expr {$section eq ""}]
    foreach line [split [ital::read_file $path] \n] {
        set line [string trim $line]
        if {$section ne "" && [regexp -nocase {^\.lib\s+(\S+)\s*$} $line -> name]} {
            set inside [string equal -nocase $name $section]
        } elseif {$section ne "" && [regexp -nocase {^\.endl} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> included]} {
            lappend files {*}[model_files_every_line [file join [file dirname $path] $included] ""]
        } elseif {$inside && [regexp -nocase {^\.lib\s+"?([^"\s]+)"?\s+(\S+)} $line -> included part]} {
            lappend files {*}[model_files_every_line [file join [file dirname $path] $included] $part]
        }
    }
    return [lsort -unique $files]
}

test model-files-kit {the kit's tt section lists the files that a reading of every line finds} {
    set models [ital::kit_path models]
    set files [ital::deck::model_files $models tt]
    list [expr {$files eq [model_files_every_line $models tt]}] [expr {[llength $files] > 1}]
} {1 1}

puts "cache keys"

test key-model-content {changing a model file's content changes every key} {
    set ::env(ITAL_BUILD) [scratch deck-model-content]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [ital::build pdk]
    set combined [small_kit $::env(PDK_ROOT)]
    try {
        set before [lindex [ital::deck::point [context_for ideal_half_adder -kit nokit] [adder_point SUM]] 0]
        ital::write_file [file join $combined continuous nested.spice] "* nested, second version\n"
        set after [lindex [ital::deck::point [context_for ideal_half_adder -kit nokit] [adder_point SUM]] 0]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    expr {$before ne $after}
} 1

test key-netlist-content {changing the netlist changes the key} {
    set ::env(ITAL_BUILD) [scratch deck-netlist]
    set before [lindex [ital::deck::point [context_for ideal_half_adder] [adder_point SUM]] 0]
    set netlist [ital::build extracted ideal_half_adder.spice]
    ital::write_file $netlist [string map {{C1 A VGND 1f} {C1 A VGND 2f}} [ital::read_file $netlist]]
    set after [lindex [ital::deck::point [context_for ideal_half_adder] [adder_point SUM]] 0]
    expr {$before ne $after}
} 1

test key-include-content {changing an included model file's content changes every key} {
    set ::env(ITAL_BUILD) [scratch deck-include]
    set model [ital::build models aged_pfet.spice]
    ital::write_file $model "* aged model, first version\n"
    set before [lindex [ital::deck::point [context_for ideal_half_adder -include [list $model]] [adder_point SUM]] 0]
    ital::write_file $model "* aged model, second version\n"
    set after [lindex [ital::deck::point [context_for ideal_half_adder -include [list $model]] [adder_point SUM]] 0]
    list [expr {$before ne $after}] [regexp -line "^\\.include \"[file normalize $model]\"\$" [dict get [context_for ideal_half_adder -include [list $model]] header]]
} {1 1}

test key-include-missing {a missing included model file fails} -body {
    set ::env(ITAL_BUILD) [scratch deck-include-missing]
    context_for ideal_half_adder -include [list [ital::build models none.spice]]
} -returnCodes error -match glob -result {*none.spice is missing*}

test key-output-pin {the same input, state, slew and load into two outputs gives two keys} {
    set ::env(ITAL_BUILD) [scratch deck-outputs]
    set context [context_for ideal_half_adder]
    expr {[lindex [ital::deck::point $context [adder_point SUM]] 0] ne [lindex [ital::deck::point $context [adder_point COUT]] 0]}
} 1

test key-other-load {the load on the other output is part of the key} {
    set ::env(ITAL_BUILD) [scratch deck-other-load]
    set context [context_for ideal_half_adder]
    expr {[lindex [ital::deck::point $context [adder_point SUM]] 0] ne [lindex [ital::deck::point $context [adder_point SUM other_load 0.002]] 0]}
} 1

test key-step-rule {changing the time-step rule changes the key} {
    set ::env(ITAL_BUILD) [scratch deck-step]
    set context [context_for ideal_half_adder]
    set before [lindex [ital::deck::point $context [adder_point SUM]] 0]
    set saved $ital::deck::step_share
    set ital::deck::step_share [expr {$saved / 2}]
    try {
        set after [lindex [ital::deck::point $context [adder_point SUM]] 0]
    } finally {
        set ital::deck::step_share $saved
    }
    expr {$before ne $after}
} 1

# Key of one point with a deck setting changed, its context built afresh
proc key_with {name value} {
    set saved [set ital::deck::$name]
    set ital::deck::$name $value
    try {
        return [lindex [ital::deck::point [context_for ideal_half_adder] [adder_point SUM]] 0]
    } finally {
        set ital::deck::$name $saved
    }
}

# Each value differs from the setting in use
foreach {name value} [list trtol [expr {2 * $ital::deck::trtol}] reltol [expr {$ital::deck::reltol / 10}] \
    cap_share [expr {$ital::deck::cap_share / 2}] cap_share {} method gear crossing linear] {
    test key-setting-$name-[expr {$value eq "" ? "none" : $value}] "setting $name to '$value' changes the key, and setting it back restores it" {
        set ::env(ITAL_BUILD) [scratch deck-setting]
        set before [lindex [ital::deck::point [context_for ideal_half_adder] [adder_point SUM]] 0]
        set changed [key_with $name $value]
        set after [lindex [ital::deck::point [context_for ideal_half_adder] [adder_point SUM]] 0]
        list [expr {$changed ne $before}] [expr {$after eq $before}]
    } {1 1}
}

# Keys of a fresh and an aged point after one template file gains a comment
proc keys_with_changed {name} {
    set copy [ital::build root.$name]
    file mkdir $copy
    file copy [file join $ital::root decks] $copy
    ital::write_file [file join $copy decks $name] "[ital::read_file [file join $copy decks $name]]* changed\n"
    set saved $ital::root
    set ital::root $copy
    try {
        set context [pmos_context]
        return [list [lindex [ital::deck::point $context [buffer_point]] 0] \
            [lindex [ital::deck::point $context [buffer_point shift 60]] 0]]
    } finally {
        set ital::root $saved
    }
}

foreach name [concat arc.sp $ital::deck::templates] {
    test key-template-$name "changing $name changes every key" {
        set ::env(ITAL_BUILD) [scratch deck-template]
        set context [pmos_context]
        set before [list [lindex [ital::deck::point $context [buffer_point]] 0] \
            [lindex [ital::deck::point $context [buffer_point shift 60]] 0]]
        set after [keys_with_changed $name]
        list [expr {[lindex $before 0] ne [lindex $after 0]}] [expr {[lindex $before 1] ne [lindex $after 1]}]
    } {1 1}
}

test key-shift {each requested shift has its own key} {
    set ::env(ITAL_BUILD) [scratch deck-key-shift]
    shift_table {
        sky130_fd_pr__pfet_01v8_hvt,0.42,0.15,25,25,27.6285,869.718,894.718,3
        sky130_fd_pr__pfet_01v8_hvt,0.42,0.15,25,60,65.9943,869.718,929.718,3
        sky130_fd_pr__pfet_01v8_hvt,1,0.15,25,25,27.2937,897.045,922.045,3
        sky130_fd_pr__pfet_01v8_hvt,1,0.15,25,60,65.19,897.045,957.045,3
    }
    set netlist [ital::build extracted ideal_buffer.spice]
    file mkdir [file dirname $netlist]
    file copy -force [case_path deck/ideal_buffer_pmos.spice] $netlist
    set context [ital::deck::context tt_025C_1v80 ideal_buffer $::header $netlist]
    llength [lsort -unique [lmap shift {0 25 60} {lindex [ital::deck::point $context [buffer_point shift $shift]] 0}]]
} 3

test key-offset {a recalibrated offset changes the key of that shift only} {
    set ::env(ITAL_BUILD) [scratch deck-key-offset]
    set context [pmos_context]
    set before [list [lindex [ital::deck::point $context [buffer_point]] 0] [lindex [ital::deck::point $context [buffer_point shift 60]] 0]]
    after 1100
    shift_table {
        sky130_fd_pr__pfet_01v8_hvt,0.42,0.15,25,60,65.9944,869.718,929.718,3
        sky130_fd_pr__pfet_01v8_hvt,1,0.15,25,60,65.19,897.045,957.045,3
    }
    set after [list [lindex [ital::deck::point $context [buffer_point]] 0] [lindex [ital::deck::point $context [buffer_point shift 60]] 0]]
    list [expr {[lindex $before 0] eq [lindex $after 0]}] [expr {[lindex $before 1] ne [lindex $after 1]}]
} {1 1}

# Keys of a fresh and an aged point while aged_devices returns the NMOS
# in place of the PMOS, each at the first PMOS's offset
proc keys_with_nmos {context} {
    rename ital::deck::aged_devices saved_aged_devices
    proc ital::deck::aged_devices {context shift} {
        set devices {}
        foreach device [dict get $context devices] {
            if {[string match sky130_fd_pr__pfet_* [dict get $device model]]} {
                continue
            }
            set instance [dict get $device instance]
            lappend devices [dict create instance $instance model [dict get $device model] \
                path m.xdut.$instance.m[dict get $device model] base base_$instance offset [expr {$shift == 0 ? 0.0 : 0.065}]]
        }
        return $devices
    }
    try {
        set ital::deck::fresh_ages {}
        set ital::deck::rendered {}
        return [list [lindex [ital::deck::point $context [buffer_point]] 0] [lindex [ital::deck::point $context [buffer_point shift 60]] 0]]
    } finally {
        rename ital::deck::aged_devices {}
        rename saved_aged_devices ital::deck::aged_devices
        set ital::deck::fresh_ages {}
        set ital::deck::rendered {}
    }
}

test key-fresh-devices {the devices a fresh point sets back to their base leave its key alone, and change an aged point's} {
    set ::env(ITAL_BUILD) [scratch deck-fresh-devices]
    set netlist [ital::build extracted ideal_buffer.spice]
    file mkdir [file dirname $netlist]
    ital::write_file $netlist "[ital::read_file [case_path deck/ideal_buffer_pmos.spice]]"
    set context [pmos_context]
    set before [list [lindex [ital::deck::point $context [buffer_point]] 0] [lindex [ital::deck::point $context [buffer_point shift 60]] 0]]
    set after [keys_with_nmos $context]
    list [expr {[lindex $before 0] eq [lindex $after 0]}] [expr {[lindex $before 1] ne [lindex $after 1]}]
} {1 1}

test key-estimate-ignored {a window estimate does not change the key} {
    set ::env(ITAL_BUILD) [scratch deck-estimate]
    set context [context_for ideal_half_adder]
    expr {[ital::char::hash $context [adder_point SUM]] eq [ital::char::hash $context [adder_point SUM estimate {1e-10 2e-10}]]}
} 1

puts "rendered points"

test render-ramp {a 60 ps slew at 20 to 80% is a 100 ps ramp with a 10 ps step, both edges} {
    set ::env(ITAL_BUILD) [scratch deck-ramp]
    set text [lindex [ital::deck::point [context_for ideal_buffer] [buffer_point]] 1]
    list [llength [regexp -all -line -inline {^let ramp = 1e-10$} $text]] [llength [regexp -all -line -inline {^  tran 1e-11 } $text]]
} {2 2}

# Context and point text of the ideal buffer under other deck settings
proc render_with {settings point} {
    set saved {}
    foreach {name value} $settings {
        dict set saved $name [set ital::deck::$name]
        set ital::deck::$name $value
    }
    try {
        set context [context_for ideal_buffer]
        return [list [dict get $context header] [lindex [ital::deck::point $context $point] 1]]
    } finally {
        dict for {name value} $saved {
            set ital::deck::$name $value
        }
    }
}

test render-no-cap {no cap sets nostepsizelimit and gives tran two arguments on both edges} {
    set ::env(ITAL_BUILD) [scratch deck-no-cap]
    lassign [render_with {cap_share {}} [buffer_point]] control text
    list [regexp -all -line {^set nostepsizelimit$} $control] \
        [llength [regexp -all -line -inline {^  tran \S+ \S+$} $text]] \
        [llength [regexp -all -line -inline {^  tran } $text]]
} {1 2 2}

test render-cap-settings {the tolerances and method enter the options line, and a cap leaves out nostepsizelimit} {
    set ::env(ITAL_BUILD) [scratch deck-cap-settings]
    lassign [render_with {cap_share 0.5 trtol 0.07 reltol 2e-4 method trap} [buffer_point]] control
    list [regexp -all -line {^\.option method=trap trtol=0\.07 reltol=0\.0002 } $control] \
        [regexp -all -line {nostepsizelimit} $control]
} {1 0}

# A 60 ps slew over 20 to 80% of the swing is a 100 ps ramp. A load of
# 0.001 pF through 1 kOhm is 1 ps, so the ramp sets the step and the cap,
# 0.1 and 0.5 of 100 ps. A load of 0.5 pF is 500 ps, which sets them instead,
# 0.1 and 0.5 of 500 ps.
test render-cap-ramp {a cap of half the ramp, when the ramp is the longer, on both edges} {
    set ::env(ITAL_BUILD) [scratch deck-cap-ramp]
    lassign [render_with {cap_share 0.5 step_share 0.1} [buffer_point slew 0.06 load 0.001]] control text
    regexp -all -inline -line {^  tran .*$} $text
} [lrepeat 2 {  tran 1e-11 $&tstop 0 5e-11}]

test render-cap-load {a cap of half the load's time, when the load's time is the longer} {
    set ::env(ITAL_BUILD) [scratch deck-cap-load]
    lassign [render_with {cap_share 0.5 step_share 0.1} [buffer_point slew 0.06 load 0.5]] control text
    regexp -all -inline -line {^  tran .*$} $text
} [lrepeat 2 {  tran 5e-11 $&tstop 0 2.5e-10}]

test render-thresholds {delays at 0.9 V, slews from 0.36 to 1.44 V, in the arc's sense} {
    set ::env(ITAL_BUILD) [scratch deck-thresholds]
    set text [lindex [ital::deck::point [context_for ideal_half_adder] [adder_point SUM]] 1]
    list [regexp {meas tran tin when v\(A\)=0.9 rise=1\nmeas tran tout when v\(SUM\)=0.9 rise=1} $text] \
         [regexp {meas tran tfrom when v\(SUM\)=1.44 fall=1\nmeas tran tto when v\(SUM\)=0.36 fall=1} $text] \
         [regexp {cell_rise=\$&d1 rise_transition=\$&s1 cell_fall=\$&d2 fall_transition=\$&s2 charge_rise=\$&q1 charge_fall=\$&q2} $text]
} {1 1 1}

test render-crossings {each output crossing of each edge is refined at its own threshold, and linear keeps meas alone} {
    set ::env(ITAL_BUILD) [scratch deck-crossings]
    set text [lindex [ital::deck::point [context_for ideal_half_adder] [adder_point SUM]] 1]
    set refined [regexp -all -inline -line {^  let cross_y = \S+$} $text]
    set assigned [regexp -all -inline -line {^      let t\S+ = cross_t$} $text]
    lassign [render_with {crossing linear} [adder_point SUM]] - linear
    list $refined $assigned [regexp -all {cross_} $linear]
} [list {{  let cross_y = 0.9} {  let cross_y = 0.36} {  let cross_y = 1.44} {  let cross_y = 0.9} {  let cross_y = 1.44} {  let cross_y = 0.36}} \
    [lrepeat 2 {      let tout = cross_t} {      let tfrom = cross_t} {      let tto = cross_t}] 0]

test render-crossing-unknown {an unknown crossing measurement fails} -body {
    set ::env(ITAL_BUILD) [scratch deck-crossing-unknown]
    render_with {crossing quadratic} [adder_point SUM]
} -returnCodes error -result {unknown crossing measurement 'quadratic'; it is linear or cubic}

test render-one-edge {a point of one output edge runs that edge's input ramp alone and reports its figures} {
    set ::env(ITAL_BUILD) [scratch deck-one-edge]
    set context [context_for ideal_half_adder]
    set rise [lindex [ital::deck::point $context [adder_point SUM edges rise]] 1]
    set fall [lindex [ital::deck::point $context [adder_point SUM sense negative_unate rest 1 edges fall]] 1]
    list [llength [regexp -all -line -inline {^  tran } $rise]] [lindex [regexp -inline {ital: point \S+ ([^"]*)} $rise] 1] \
        [llength [regexp -all -line -inline {^  tran } $fall]] [lindex [regexp -inline {ital: point \S+ ([^"]*)} $fall] 1]
} [list 1 {cell_rise=$&d1 rise_transition=$&s1 charge_rise=$&q1 window=$&w tries=$&tries} \
    1 {cell_fall=$&d1 fall_transition=$&s1 charge_rise=$&q1 window=$&w tries=$&tries}]

test render-one-edge-fall {a falling output of a positive arc runs the falling input ramp} {
    set ::env(ITAL_BUILD) [scratch deck-one-edge-fall]
    set text [lindex [ital::deck::point [context_for ideal_half_adder] [adder_point SUM edges fall]] 1]
    list [regexp {alter @vA\[pwl\] = \[ 0 1.8 \$&t1 1.8 \$&t2 0 \]} $text] \
        [regexp {alter @vA\[pwl\] = \[ 0 0 \$&t1 0 \$&t2 1.8 \]} $text] [lindex [regexp -inline {charge_\S+} $text] 0]
} {1 0 {charge_fall=$&q2}}

test key-edges {a point of one edge, of the other and of both have three keys, and both edges key as no edges key} {
    set ::env(ITAL_BUILD) [scratch deck-key-edges]
    set context [context_for ideal_half_adder]
    set keys [lmap edges {rise fall {rise fall}} {lindex [ital::deck::point $context [adder_point SUM edges $edges]] 0}]
    list [llength [lsort -unique $keys]] [expr {[lindex $keys 2] eq [lindex [ital::deck::point $context [adder_point SUM]] 0]}]
} {3 1}

test render-edges-garbled {a point that asks for no edge, or an unknown one, fails} -body {
    set ::env(ITAL_BUILD) [scratch deck-edges-garbled]
    set context [context_for ideal_half_adder]
    list [catch {ital::deck::point $context [adder_point SUM edges {}]} first] $first \
        [catch {ital::deck::point $context [adder_point SUM edges {fall rise}]} second] $second
} -result {1 {point for A to SUM asks for output edges '', not rise, fall or both} 1 {point for A to SUM asks for output edges 'fall rise', not rise, fall or both}}

test render-edges {the rising input ramps 0 to 1.8 V and the falling one 1.8 to 0 V, each in its own transient} {
    set ::env(ITAL_BUILD) [scratch deck-edges]
    set text [lindex [ital::deck::point [context_for ideal_half_adder] [adder_point SUM]] 1]
    list [regexp {alter @vA\[pwl\] = \[ 0 0 \$&t1 0 \$&t2 1.8 \]} $text] \
         [regexp {alter @vA\[pwl\] = \[ 0 1.8 \$&t1 1.8 \$&t2 0 \]} $text] \
         [llength [regexp -all -line -inline {^  tran } $text]]
} {1 1 2}

test render-negative {a negative arc names the rising input's figures cell_fall} {
    set ::env(ITAL_BUILD) [scratch deck-negative]
    set text [lindex [ital::deck::point [context_for ideal_half_adder] [adder_point SUM sense negative_unate rest 1]] 1]
    regexp {cell_fall=\$&d1 fall_transition=\$&s1 cell_rise=\$&d2 rise_transition=\$&s2} $text
} 1

test render-loads {every output is loaded, the measured one with its own load} {
    set ::env(ITAL_BUILD) [scratch deck-loads]
    set text [lindex [ital::deck::point [context_for ideal_half_adder] [adder_point SUM load 0.004 other_load 0.001]] 1]
    list [regexp {alter cload_SUM = 4e-15} $text] [regexp {alter cload_COUT = 1e-15} $text]
} {1 1}

test render-wrong-rest {a positive arc resting high fails} -body {
    set ::env(ITAL_BUILD) [scratch deck-rest]
    ital::deck::point [context_for ideal_half_adder] [adder_point SUM rest 1]
} -returnCodes error -match glob -result {*cannot rest at 1*}

test render-missing-side {a point without a level for a side input fails} -body {
    set ::env(ITAL_BUILD) [scratch deck-side]
    ital::deck::point [context_for ideal_half_adder] [adder_point SUM state {}]
} -returnCodes error -match glob -result {*no level for side input B*}

test context-missing-netlist {a cell without its netlist fails} -body {
    set ::env(ITAL_BUILD) [scratch deck-no-netlist]
    ital::deck::context tt_025C_1v80 ideal_buffer $::header [ital::build extracted ideal_buffer.spice]
} -returnCodes error -match glob -result {*missing; run the extraction first*}

puts "aged devices"

test aged-devices-pmos {only the PMOS are aged, each by its geometry's offset} {
    set ::env(ITAL_BUILD) [scratch deck-aged]
    lmap device [ital::deck::aged_devices [pmos_context] 60] {
        list [dict get $device path] [dict get $device base] [format %.6g [dict get $device offset]]
    }
} {{m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt base_x0 0.06519} {m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt base_x2 0.0659943}}

test aged-devices-fresh {a fresh point sets every PMOS back to its base} {
    set ::env(ITAL_BUILD) [scratch deck-aged-fresh]
    lmap device [ital::deck::aged_devices [pmos_context] 0] {dict get $device offset}
} {0.0 0.0}

test aged-devices-none {a shift on a cell without PMOS fails} -body {
    set ::env(ITAL_BUILD) [scratch deck-aged-none]
    ital::deck::point [context_for ideal_half_adder] [adder_point SUM shift 60]
} -returnCodes error -match glob -result {*no PMOS to shift by 60 mV*}

test point-no-shift {a point without a shift fails} -body {
    set ::env(ITAL_BUILD) [scratch deck-no-shift]
    ital::deck::point [context_for ideal_half_adder] [dict remove [adder_point SUM] shift]
} -returnCodes error -match glob -result {*has no shift*}

proc count_aged {command operation} {
    lappend ::aged_shifts [lindex $command 2]
}

test ages-fresh-once {a context renders a fresh point's age lines once, an aged point's each time} {
    set ::env(ITAL_BUILD) [scratch deck-ages-once]
    set context [pmos_context]
    set ital::deck::fresh_ages {}
    set ital::deck::rendered {}
    set ::aged_shifts {}
    trace add execution ital::deck::aged_devices enter count_aged
    try {
        foreach point [list [buffer_point] [buffer_point slew 0.5] [buffer_point shift 60] [buffer_point shift 60 slew 0.5]] {
            ital::deck::point $context $point
        }
    } finally {
        trace remove execution ital::deck::aged_devices enter count_aged
    }
    list [llength [lsearch -all $::aged_shifts 0]] [llength [lsearch -all $::aged_shifts 60]]
} {1 2}

test ages-fresh-same {the kept fresh age lines are those rendered afresh, each context its own} {
    set ::env(ITAL_BUILD) [scratch deck-ages-same]
    set pmos [pmos_context]
    set plain [context_for ideal_half_adder]
    set kept [list [ital::deck::ages $pmos 0] [ital::deck::ages $plain 0]]
    set afresh [list [ital::deck::age_lines [ital::deck::aged_devices $pmos 0] @HASH@] \
        [ital::deck::age_lines [ital::deck::aged_devices $plain 0] @HASH@]]
    list [expr {$kept eq $afresh}] [expr {[lindex $kept 0] ne [lindex $kept 1]}] [regexp -all {alter } [lindex $kept 0 0]]
} {1 1 2}

# Text of a fresh and an aged point after one age template gains a comment
proc texts_with_changed {name} {
    set copy [ital::build root.$name]
    file mkdir $copy
    file copy [file join $ital::root decks] $copy
    ital::write_file [file join $copy decks $name] "[ital::read_file [file join $copy decks $name]]* changed $name\n"
    set saved $ital::root
    set ital::root $copy
    try {
        set context [pmos_context]
        return [list [lindex [ital::deck::point $context [buffer_point]] 1] \
            [lindex [ital::deck::point $context [buffer_point shift 60]] 1]]
    } finally {
        set ital::root $saved
    }
}

foreach name {age.sp age_echo.sp} {
    test ages-template-$name "a changed $name reaches the text of a fresh point and of an aged one" {
        set ::env(ITAL_BUILD) [scratch deck-ages-template]
        set context [pmos_context]
        ital::deck::point $context [buffer_point]
        ital::deck::point $context [buffer_point shift 60]
        lmap text [texts_with_changed $name] {expr {[regexp -all -line "^\\* changed $name\$" $text] > 0}}
    } {1 1}
}

test render-bases {the deck reads each PMOS's own delvto once, before any point} {
    set ::env(ITAL_BUILD) [scratch deck-bases]
    regexp -all -line -inline {^let base_\S+ = .*$} [dict get [pmos_context] header]
} {{let base_x0 = @m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]} {let base_x2 = @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[delvto]}}

test render-alters {each edge alters every PMOS before its tran and echoes it after the last} {
    set ::env(ITAL_BUILD) [scratch deck-alters]
    set text [lindex [ital::deck::point [pmos_context] [buffer_point shift 60]] 1]
    set order {}
    foreach line [split $text \n] {
        if {[regexp {^alter @m\.xdut\.(x\d)\.msky130_fd_pr__pfet_01v8_hvt\[delvto\] = \$&base_x\d - (\S+)$} $line -> instance offset]} {
            lappend order "alter $instance $offset"
        } elseif {[regexp {^  tran } $line]} {
            lappend order tran
        } elseif {[regexp {^echo "ital: delvto [0-9a-f]{64} (x\d) value=\$&delvto_now base=\$&base_x\d offset=(\S+)"$} $line -> instance offset]} {
            lappend order "echo $instance $offset"
        }
    }
    set order
} [lrepeat 2 {alter x0 0.06519} {alter x2 0.0659943} tran {echo x0 0.06519} {echo x2 0.0659943}]

test render-declared {the deck declares each aged device with its offset} {
    set ::env(ITAL_BUILD) [scratch deck-declared]
    set context [pmos_context]
    lassign [ital::deck::point $context [buffer_point shift 60]] hash text
    set deck [lindex [ital::deck::write $context [list [buffer_point shift 60]] 1] 0]
    list [dict get [ital::run::deck_ages $deck] $hash] [regexp -line {^\* shift 60 mV$} $text]
} {{x0 0.06519 x2 0.0659943} 1}

puts "deck writing"

test write-cached {a point with a result writes no deck} {
    set ::env(ITAL_BUILD) [scratch deck-cached]
    set context [context_for ideal_half_adder]
    set hash [lindex [ital::deck::point $context [adder_point SUM]] 0]
    ital::write_file [ital::build points $hash.txt] "cell_rise 1e-11\n"
    list [llength [ital::deck::write $context [list [adder_point SUM]] 1]] \
         [llength [ital::deck::write $context [list [adder_point SUM] [adder_point COUT]] 1]]
} {0 1}

test write-once {a point listed twice is simulated once} {
    set ::env(ITAL_BUILD) [scratch deck-once]
    set context [context_for ideal_half_adder]
    set deck [lindex [ital::deck::write $context [list [adder_point SUM] [adder_point SUM]] 1] 0]
    llength [ital::run::deck_points $deck]
} 1

puts "deck: keys in a batch"

test digest-batch {sha256sum in a batch gives tcllib's digest of each text} {
    set texts [list "" "point\nkey" "sky130 \u00b5V" [string repeat x 5000]]
    expr {[ital::sha256_texts $texts] eq [lmap text $texts {ital::sha256_text $text}]}
} 1

test key-batch {points keyed in a batch get the keys they get one by one} {
    set ::env(ITAL_BUILD) [scratch deck-key-batch]
    set context [pmos_context]
    set points [list [buffer_point] [buffer_point shift 60] [buffer_point slew 0.5]]
    set ital::deck::rendered {}
    set single [lmap point $points {lindex [ital::deck::point $context $point] 0}]
    set ital::deck::rendered {}
    ital::deck::prepare $context $points
    set batch [lmap point $points {lindex [ital::deck::point $context $point] 0}]
    list [expr {$single eq $batch}] [llength [lsort -unique $batch]]
} {1 3}

cleanupTests
