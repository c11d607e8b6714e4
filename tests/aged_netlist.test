# Aged reference netlists against the alter, the sign of the shift and the delvto echo guard

source [file join [file dirname [info script]] common.tcl]

set ::env(ITAL_BUILD) [scratch aged_netlist]
set corner tt_025C_1v80
set aged_corner tt_025C_1v80_dvth060
set name sky130_fd_sc_hd__a2bb2oi_1

puts "extract $name and calibrate its PMOS at the shifts of the aged corners and missions"
ital::header::build $corner [list $name]
ital::extract::corner $corner [list $name]
set header [ital::header::load [ital::build header $corner.dict]]
set netlist [ital::build extracted $name.spice]
set shifts [lsort -real [lmap shift [dict values [ital::scale::libraries $corner]] {ital::number $shift}]]
set rows [ital::shift::calibrate $corner [ital::shift::geometries [list $netlist]] $shifts]
ital::shift::write_csv [ital::shift::table_path $corner] $ital::shift::table_columns $rows

puts "write the aged model and netlists"
ital::netlists::run [list $name]
set model_text [ital::read_file [ital::netlists::model_path]]
set aged_text [ital::read_file [ital::build $aged_corner $name.spice]]

test model-renamed {the aged model is the kit's subcircuit renamed, with dvto on its line} {
    list [regexp -line {^\.subckt\s+ital_aged_pfet_01v8_hvt\s+d g s b\s+mult=1 dvto=0$} $model_text] \
        [regexp -line {^\.ends ital_aged_pfet_01v8_hvt$} $model_text] \
        [regexp -nocase -line {^\.subckt\s+sky130_fd_pr__} $model_text]
} {1 1 0}

test model-delvto {dvto is subtracted from the kit's delvto expression, once} {
    llength [regexp -all -line -inline {^\+ delvto = \{\(.*\)-dvto\}$} $model_text]
} 1

test model-rest-unchanged {apart from the three edited lines the copy equals the kit's subcircuit} {
    set kit [ital::read_file [file join [ital::kit_root] libs.tech combined continuous models_fet.spice]]
    regexp -indices -line {^\.subckt\s+sky130_fd_pr__pfet_01v8_hvt\s.*$} $kit start
    regexp -indices -line -start [lindex $start 0] {^\.ends sky130_fd_pr__pfet_01v8_hvt\s*$} $kit end
    set original [split [string range $kit [lindex $start 0] [lindex $end 1]] \n]
    regexp -indices -line {^\.subckt\s+ital_aged_pfet_01v8_hvt\s.*$} $model_text start
    regexp -indices -line {^\.ends ital_aged_pfet_01v8_hvt$} $model_text end
    set copy [split [string range $model_text [lindex $start 0] [lindex $end 1]] \n]
    set differing 0
    foreach a $original b $copy {
        if {$a ne $b} {
            incr differing
        }
    }
    list [expr {[llength $original] == [llength $copy]}] $differing
} {1 3}

test netlist-devices {every PMOS uses the aged model with its calibrated offset, every NMOS is as extracted} {
    set offset [format %.6g [ital::shift::offset $aged_corner sky130_fd_pr__pfet_01v8_hvt 1 0.15 60]]
    set extracted [split [ital::read_file $netlist] \n]
    set aged [lrange [split $aged_text \n] 1 end]
    set pmos 0
    set wrong {}
    foreach a $extracted b $aged {
        if {[string match "*sky130_fd_pr__pfet_01v8_hvt*" $a]} {
            incr pmos
            if {$b ne "[string map {sky130_fd_pr__pfet_01v8_hvt ital_aged_pfet_01v8_hvt} $a] dvto=$offset"} {
                lappend wrong $b
            }
        } elseif {$a ne $b} {
            lappend wrong $b
        }
    }
    list $pmos $wrong
} {5 {}}

test netlist-missions {each mission's netlist holds its PMOS at the offset of the mission's shift} {
    set result {}
    foreach path [ital::nbti::shipped] {
        set library ${corner}_[file rootname [file tail $path]]
        set shift [dict get [ital::scale::libraries $corner] $library]
        set offset [format %.6g [ital::shift::offset $corner sky130_fd_pr__pfet_01v8_hvt 1 0.15 $shift]]
        set text [ital::read_file [ital::build $library $name.spice]]
        lappend result [llength [regexp -all -inline -line "ital_aged_pfet_01v8_hvt .* dvto=$offset\$" $text]] \
            [expr {$offset > 0.017 && $offset < 0.04}]
    }
    set result
} {5 1 5 1}

puts "one B1 to Y point, fresh, altered by 60 mV and on the aged netlist"

set cell [ital::char::prepare $corner $name $header]
set arc [lindex [lmap entry [dict get $cell arcs] {
    expr {[dict get $entry input] eq "B1" ? $entry : [continue]}
}] 0]
set grid [dict get $cell grid Y]
set slew [lindex [dict get $grid index_1] 3]
set load [lindex [dict get $grid index_2] 3]
set fresh_point [ital::char::make_point $arc 0 $slew $load 0 0]
set aged_point [ital::char::make_point $arc 0 $slew $load 0 60]
set context [dict get $cell context]
set aged_context [ital::deck::context $aged_corner $name $header [ital::build $aged_corner $name.spice] \
    -include [list [ital::netlists::model_path]]]
set cells [dict create $name $cell aged [dict create context $aged_context]]
ital::char::simulate $cells [dict create $name [list $fresh_point $aged_point] aged [list $fresh_point]] both 2
set fresh [ital::run::result [ital::char::hash $context $fresh_point]]
set altered [ital::run::result [ital::char::hash $context $aged_point]]
set netlisted [ital::run::result [ital::char::hash $aged_context $fresh_point]]
puts "  B1 slew $slew ns, load $load pF"
foreach figure {cell_rise cell_fall rise_transition fall_transition} {
    puts [format "  %-16s fresh %.5g s, altered %.5g s, aged netlist %.5g s" $figure \
        [dict get $fresh $figure] [dict get $altered $figure] [dict get $netlisted $figure]]
}

test alter-against-netlist {the alter and the aged netlist agree within 0.5% on delays and slews} {
    set worst 0
    foreach figure {cell_rise cell_fall rise_transition fall_transition} {
        set a [dict get $altered $figure]
        set b [dict get $netlisted $figure]
        set worst [expr {max($worst, abs($a - $b) / abs($b))}]
    }
    puts "  largest difference [format %.4f [expr {100 * $worst}]]%"
    expr {$worst < 0.005}
} 1

test sign-rise-slower {at 60 mV the rising output is slower than fresh} {
    set change [expr {[dict get $altered cell_rise] / [dict get $fresh cell_rise] - 1}]
    puts "  cell_rise [format %+.2f [expr {100 * $change}]]%"
    expr {$change > 0}
} 1

test sign-fall-not-slower {at 60 mV the falling output is not slower by more than 2%} {
    set change [expr {[dict get $altered cell_fall] / [dict get $fresh cell_fall] - 1}]
    puts "  cell_fall [format %+.2f [expr {100 * $change}]]%"
    expr {$change <= 0.02}
} 1

puts "cache"

test cache-unchanged {an unchanged point is not simulated twice} {
    llength [ital::deck::write $context [list $fresh_point $aged_point] again]
} 0

puts "delvto echo guard on real runs"

# Run a copy of the aged point's deck after a planted change, and count what it cached
proc run_planted {label change} {
    set ::env(ITAL_BUILD) [scratch aged_netlist_$label]
    set shift_table [ital::shift::table_path $::corner]
    file mkdir [file dirname $shift_table]
    file copy -force [file join $::test_build aged_netlist shift $::corner.csv] $shift_table
    set deck [lindex [ital::deck::write $::context [list $::aged_point] $label] 0]
    set text [ital::read_file $deck]
    set planted [{*}$change $text]
    if {$planted eq $text} {
        return [list 0 0 "the planted change did not apply" $deck]
    }
    ital::write_file $deck $planted
    set status [catch {ital::run::deck $deck} message]
    set cached [llength [glob -nocomplain -directory [ital::build points] *.txt]]
    if {$status} {
        puts "  the planted run failed, as it should:"
        foreach line [lsearch -all -inline [split $message \n] "*off its target*"] {
            puts "    [string range $line 0 150]"
        }
    }
    return [list $status $cached $message $deck]
}

# Deliberate test bug: the first PMOS is altered by twice its offset, echoed as declared
proc double_first_offset {text} {
    regsub {(alter @m\.xdut\.x0\.msky130_fd_pr__pfet_01v8_hvt\[delvto\] = \$&base_x0 - )(\S+)} $text \
        "* Deliberate test bug: x0 altered by twice its offset\n\\1 2 * \\2" text
    return $text
}

# Deliberate test bug: reset between the alters and the tran undoes the alters
proc reset_after_alters {text} {
    regsub -all -line {^  let t1 = } $text "* Deliberate test bug: reset after the alters\nreset\n  let t1 = " text
    return $text
}

test echo-guard-run {a PMOS that runs off its target fails the run, names the deck and caches nothing} {
    lassign [run_planted off_target double_first_offset] status cached message deck
    list $status $cached [string match "*$deck*" $message] [string match "*x0 runs with delvto*off its target*" $message]
} {1 0 1 1}

test reset-hazard {a deck that resets after its alters is caught by the echo guard} {
    lassign [run_planted reset reset_after_alters] status cached message deck
    list $status $cached [string match "*off its target*" $message]
} {1 0 1}

cleanupTests
