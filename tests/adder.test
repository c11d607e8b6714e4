# Per-instance ageing of the mapped adder: netlist, stress, shifts and SDF

source [file join [file dirname [info script]] common.tcl]

set corner tt_025C_1v80
set cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__xnor3_1}
set tiny [case_path adder/tiny.v]

proc write_scratch {folder name text} {
    set path [file join [scratch $folder] $name]
    ital::write_file $path $text
    return $path
}

puts "adder: the mapped netlist and the testbench"

test netlist-read {ports, instances and pins of a mapped netlist} -body {
    set netlist [ital::adder::read_netlist $tiny]
    list [dict get $netlist top] [dict get $netlist inputs] [dict get $netlist outputs] \
        [lmap entry [dict get $netlist instances] {lrange $entry 0 1}] [lindex [dict get $netlist instances] 1 2]
} -result {tiny {{a 1} {b 1} {c 1}} {{y 1} {z 1}} {{_1_ sky130_fd_sc_hd__inv_1} {_2_ sky130_fd_sc_hd__nand2_1} {_3_ sky130_fd_sc_hd__xnor3_1}} {A n B b Y y}}

test netlist-bus {a bus port gives its width} -body {
    set path [write_scratch netlist_bus bus.v "module bus(a, y);\n  input \[3:0\] a;\n  output y;\n  sky130_fd_sc_hd__inv_1 _1_ (.A(a\[0\]), .Y(y));\nendmodule\n"]
    dict get [ital::adder::read_netlist $path] inputs
} -result {{a 4}}

test netlist-no-module {a file without a module fails} -body {
    ital::adder::read_netlist [write_scratch netlist_none none.v "wire a;\n"]
} -returnCodes error -match glob -result {*holds no module}

test netlist-no-cell {a module of no library cell fails} -body {
    ital::adder::read_netlist [write_scratch netlist_empty empty.v "module empty(a);\n  input a;\nendmodule\n"]
} -returnCodes error -match glob -result {*holds no cell of sky130_fd_sc_hd}

test testbench-seeded {the same seed writes the same vectors, one a period} -setup {
    set kept $ital::adder::vectors
    set ital::adder::vectors 4
} -body {
    set folder [scratch testbench]
    set netlist [ital::adder::read_netlist $tiny]
    ital::adder::testbench $netlist [file join $folder first.v] tiny.vcd
    ital::adder::testbench $netlist [file join $folder second.v] tiny.vcd
    set text [ital::read_file [file join $folder first.v]]
    list [expr {$text eq [ital::read_file [file join $folder second.v]]}] \
        [regexp -all -line {^    (#10 )?a = 1'd[01]; b = 1'd[01]; c = 1'd[01];$} $text] \
        [regexp -all -line {^    #10 a} $text] [regexp -line {^    #10 \$finish;$} $text]
} -cleanup {
    set ital::adder::vectors $kept
} -result {1 4 3 1}

test copy-name {a copy's name is the cell's and the instance's, with other characters as _} -body {
    list [ital::adder::copy_name sky130_fd_sc_hd__inv_1 _31_] [ital::adder::copy_name sky130_fd_sc_hd__inv_1 {\a[0]}]
} -result {sky130_fd_sc_hd__inv_1___31_ sky130_fd_sc_hd__inv_1___a_0_}

test point-copies {each instance names its copy} -body {
    regexp -all -line {^  sky130_fd_sc_hd__\w+___[0-9]_ _[0-9]_ \($} [ital::adder::point $tiny]
} -result 3

test point-split-line {an instance whose name is not on its cell's line fails} -body {
    set text [string map {"sky130_fd_sc_hd__inv_1 _1_ (" "sky130_fd_sc_hd__inv_1\n    _1_ ("} [ital::read_file $tiny]]
    ital::adder::point [write_scratch point_split split.v $text]
} -returnCodes error -match glob -result {*1 instances do not start a line with their cell}

puts "adder: stress, shifts and SDF triples of small given inputs"

test stress-weights {a PMOS's stress is the known time its gate is low} -body {
    set devices {{instance x1 gate A} {instance x2 gate n1}}
    set levels {0 {A 0 n1 1} 1 {A 1 n1 0}}
    dict map {device value} [ital::adder::pmos_stress $devices $levels {0 0.25 1 0.5}] {format %.4f $value}
} -result {x1 0.3333 x2 0.6667}

test stress-no-level {a vector without the gate's level fails} -body {
    ital::adder::pmos_stress {{instance x1 gate A}} {0 {A 0}} {0 0.5 1 0.5}
} -returnCodes error -result {no level of gate A at vector 1}

test stress-no-time {an instance never at a known vector fails} -body {
    ital::adder::pmos_stress {{instance x1 gate A}} {0 {A 0}} {0 0.0}
} -returnCodes error -result {the instance spends no simulated time at a known input vector}

test instance-largest {an instance takes its largest PMOS shift, in both orders} -body {
    list [ital::adder::instance_shift {x1 3.0 x2 5.0}] [ital::adder::instance_shift {x1 5.0 x2 3.0}]
} -result {5.0 5.0}

test instance-none {an instance without a PMOS shift fails} -body {
    ital::adder::instance_shift {}
} -returnCodes error -result {an instance with no PMOS shift}

test triple-largest {an SDF triple gives its largest value} -body {
    list [ital::adder::triple_max (0.1::0.2)] [ital::adder::triple_max (0.3::0.1)] [ital::adder::triple_max (0.25)]
} -result {0.2 0.3 0.25}

test triple-garbled {an SDF triple with no number fails} -body {
    ital::adder::triple_max (::)
} -returnCodes error -result {an SDF delay of '(::)', not a number}

puts "adder: extracting the three cells and taking their operating points"
ital::header::build $corner $cells
ital::extract::corner $corner $cells
set header [ital::header::load [ital::build header $corner.dict]]

# The nets of xnor3_1 named by the extraction: three inverted inputs and the
# parity of all three
test levels-xnor3 {every PMOS gate of xnor3_1 at each vector, A at bit 0} -body {
    set levels [ital::adder::gate_levels $corner sky130_fd_sc_hd__xnor3_1 $header]
    set wrong {}
    for {set vector 0} {$vector < 8} {incr vector} {
        set a [expr {$vector & 1}]
        set b [expr {($vector >> 1) & 1}]
        set c [expr {($vector >> 2) & 1}]
        set expected [dict create A $a B $b C $c a_735_297# [expr {!$b}] a_841_297# [expr {!$a}] \
            a_216_93# [expr {!$c}] a_78_199# [expr {$a ^ $b ^ $c}]]
        if {[lsort [dict keys [dict get $levels $vector]]] ne [lsort [dict keys $expected]]} {
            lappend wrong "$vector gates [dict keys [dict get $levels $vector]]"
        }
        dict for {gate level} $expected {
            if {![dict exists $levels $vector $gate] || [dict get $levels $vector $gate] != $level} {
                lappend wrong "$vector $gate"
            }
        }
    }
    set wrong
} -result {}

test levels-missing {a cell with no extracted netlist fails} -body {
    ital::adder::gate_levels $corner sky130_fd_sc_hd__buf_8 $header
} -returnCodes error -match glob -result {no extracted netlist of sky130_fd_sc_hd__buf_8 at *}

# Take the pins of tiny.v from tests/cases/adder/tiny.vcd: over 100 ns, a is
# low from 35, b high from 20 to 70 and c high from 30
test stress-tiny {each PMOS's stress from the dump against the share of the stretches above that its gate is low} -setup {
    set mapped [ital::build mapping [ital::write::library_name $corner] adder4.v]
    file mkdir [file dirname $mapped]
    file copy -force $tiny $mapped
} -body {
    set stress [ital::adder::stress $corner [case_path adder/tiny.vcd]]
    dict map {instance entry} $stress {
        list [dict map {pin low} [dict get $entry inputs] {format %.2f $low}] \
            [dict map {device value} [dict get $entry pmos] {format %.2f $value}] [dict get $entry unknown]
    }
} -result {_1_ {{A 0.65} {x1 0.65} 0.0} _2_ {{A 0.35 B 0.50} {x0 0.35 x3 0.50} 0.0} _3_ {{A 0.65 B 0.50 C 0.30} {x3 0.50 x5 0.35 x6 0.65 x8 0.50 x9 0.30 x10 0.50 x11 0.45 x13 0.50 x15 0.30 x16 0.70 x20 0.50} 0.0}}

test shifts-largest {each instance takes the NBTI shift of its most stressed PMOS} -body {
    set mission [ital::nbti::mission [file join $::test_root missions server.tcl]]
    set coefficients [ital::nbti::coefficients [ital::nbti::coefficient_path $mission ""]]
    set shifts [ital::adder::shifts $stress $mission $coefficients]
    set highest [ital::adder::rounded [dict get [ital::nbti::run $mission $coefficients -probability [dict get $stress _3_ pmos x16]] shift]]
    set lowest [ital::adder::rounded [dict get [ital::nbti::run $mission $coefficients -probability [dict get $stress _3_ pmos x9]] shift]]
    list [expr {[dict get $shifts _3_ shift] == $highest}] [expr {[dict get $shifts _3_ pmos x9] == $lowest}] \
        [expr {$lowest < $highest}] [expr {[dict get $shifts _1_ shift] == [dict get $shifts _3_ pmos x6]}]
} -result {1 1 1 1}

puts "adder: OpenSTA reports and the rewritten SDF"

test paths-read {the longest paths of an OpenSTA report, with the load of each output pin} -body {
    set paths [ital::adder::read_paths [ital::read_file [case_path adder/paths.txt]]]
    set first [lindex $paths 0]
    list [llength $paths] [dict get $first start] [dict get $first end] [dict get $first arrival] \
        [llength [dict get $first points]] [lindex [dict get $first points] 0] [lindex [dict get $first points] end]
} -result {3 {a[0]} {sum[3]} 0.806646 22 {_37_/A fall 0.010000 0.000000 0.000000 sky130_fd_sc_hd__inv_1 {}} {_62_/X rise 0.031095 0.164496 0.806646 sky130_fd_sc_hd__xnor3_1 0.000000}}

test paths-none {a report without a path fails} -body {
    ital::adder::read_paths "No paths found.\n"
} -returnCodes error -result {OpenSTA's path report holds no path}

test paths-no-endpoint {an arrival time before the path's endpoint fails} -body {
    ital::adder::read_paths "Startpoint: a (input port)\n   0.5   data arrival time\n"
} -returnCodes error -match glob -result {OpenSTA's path report has an arrival time out of place:*}

test paths-garbled-arrival {an arrival time that is not a number fails} -body {
    ital::adder::read_paths "Startpoint: a (input port)\nEndpoint: y (output port)\n   n/a   data arrival time\n"
} -returnCodes error -match glob -result {OpenSTA's path report has an arrival time out of place:*}

set annotation "Delay type    Total    Annotated   Annotated\n----\ncell arcs        76          %s           %s\n"

test annotation-full {every cell arc annotated gives the count} -body {
    ital::adder::check_annotation [format $annotation 76 0] fresh
} -result 76

test annotation-missing {one arc unannotated fails} -body {
    ital::adder::check_annotation [format $annotation 75 1] fresh
} -returnCodes error -match glob -result {the SDF of fresh leaves 1 of 76 cell arcs unannotated:*}

test annotation-no-line {a report without its line of cell arcs fails} -body {
    ital::adder::check_annotation "Delay type Total\n" fresh
} -returnCodes error -result {OpenSTA's annotation report of fresh has no line of cell arcs}

test records-unfinished {output ending inside a record fails} -body {
    ital::adder::records "edge _1_ A Y negative_unate 0.1 0.2\nannotation \{cell arcs\n"
} -returnCodes error -match glob -result {OpenSTA's output ends inside a record:*}

test edges-garbled {an arc whose delay is not a number fails} -body {
    ital::adder::read_edges "edge _1_ A Y negative_unate 0.1 INF\n"
} -returnCodes error -result {OpenSTA gave _1_ A to Y a delay of 'INF'}

test edges-none {output without an arc fails} -body {
    ital::adder::read_edges "end of timing\n"
} -returnCodes error -result {OpenSTA wrote no timing arc}

# An SDF of one xnor3_1 copy as write_sdf writes it, the pair from A either way round
set raw {(DELAYFILE
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xnor3_1___3_")
  (INSTANCE _3_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1::0.1) (0.2::0.2))
    (IOPATH A X (0.3::0.3) (0.4::0.4))
    (IOPATH B X (0.5::0.5) (0.6::0.6))
   )
  )
 )
)}
set originals {sky130_fd_sc_hd__xnor3_1___3_ sky130_fd_sc_hd__xnor3_1}

proc rewritten {edges} {
    set path [write_scratch rewrite raw.sdf $::raw]
    ital::adder::rewrite $path $edges $::originals
    return [lmap line [split [ital::read_file $path] \n] {expr {[regexp {CELLTYPE|IOPATH} $line] ? [string trim $line] : [continue]}}]
}

test rewrite-positive-first {the first of a pair matched to the positive arc} -body {
    rewritten {_3_ {{A X positive_unate} {0.1 0.2} {A X negative_unate} {0.3 0.4}}}
} -result {{(CELLTYPE "sky130_fd_sc_hd__xnor3_1")} {(IOPATH (posedge A) X (0.1::0.1) (0.4::0.4))} {(IOPATH (negedge A) X (0.3::0.3) (0.2::0.2))} {(IOPATH B X (0.5::0.5) (0.6::0.6))}}

test rewrite-negative-first {the first of a pair matched to the negative arc} -body {
    rewritten {_3_ {{A X positive_unate} {0.3 0.4} {A X negative_unate} {0.1 0.2}}}
} -result {{(CELLTYPE "sky130_fd_sc_hd__xnor3_1")} {(IOPATH (posedge A) X (0.3::0.3) (0.2::0.2))} {(IOPATH (negedge A) X (0.1::0.1) (0.4::0.4))} {(IOPATH B X (0.5::0.5) (0.6::0.6))}}

test rewrite-no-match {a pair that matches neither sense fails} -body {
    rewritten {_3_ {{A X positive_unate} {0.1 0.2} {A X negative_unate} {0.3 0.5}}}
} -returnCodes error -result {_3_ (sky130_fd_sc_hd__xnor3_1___3_): the IOPATHs from A to X match neither sense of the copy's arcs}

test rewrite-one-of-pair {a pin with both senses and one IOPATH fails} -body {
    rewritten {_3_ {{B X positive_unate} {0.5 0.6} {B X negative_unate} {0.5 0.6}}}
} -returnCodes error -match glob -result {*gives _3_ (sky130_fd_sc_hd__xnor3_1___3_) one IOPATH only from B to X}

puts "adder: SDF through OpenSTA against the sample's tables, interpolated by first_row"

# Take the three cells from the committed fresh sample
set folder [scratch sdf]
set sample [ital::liberty::parse [ital::liberty::join_split [file join $::test_root samples ital_sky130_fd_sc_hd__tt_025C_1v80.split]]]
set fresh [file join $folder fresh.lib]
ital::liberty::write [ital::liberty::subset $sample $cells] $fresh

# Scale the values of one table of one cell
proc scale_table {text cell type factor} {
    set start [string first "cell (\"$cell\")" $text]
    set open [string first "values(" $text [string first "$type (" $text $start]]
    set close [string first ");" $text $open]
    set rows [lmap row [regexp -all -inline {"[^"]*"} [string range $text $open+7 $close-1]] {
        string cat \" [join [lmap value [split [string trim $row \"] ,] {expr {$value * $factor}}] ,] \"
    }]
    return [string replace $text $open+7 $close-1 [join $rows {, }]]
}

# Write each instance's copy, the inverter's with its cell_rise times 1.5
set text [ital::read_file $fresh]
set copy_originals {}
foreach entry [dict get [ital::adder::read_netlist $tiny] instances] {
    lassign $entry instance cell
    set text [string map [list "cell (\"$cell\")" "cell (\"[ital::adder::copy_name $cell $instance]\")"] $text]
    dict set copy_originals [ital::adder::copy_name $cell $instance] $cell
}
set copies [file join $folder copies.lib]
ital::write_file $copies [scale_table $text sky130_fd_sc_hd__inv_1___1_ cell_rise 1.5]
set copied [file join $folder copies.v]
ital::write_file $copied [ital::adder::point $tiny]

# Interpolate a table's first row, at the smallest slew, at LOAD
proc first_row {cell type load} {
    set table [ital::liberty::child [lindex [ital::liberty::groups [ital::liberty::cell $::sample $cell] pin] end] timing]
    set group [ital::liberty::child $table $type]
    set loads [split [string trim [lindex [ital::liberty::complex_args $group index_2] 0] \"] ,]
    set values [split [string trim [lindex [ital::liberty::complex_args $group values] 0] \"] ,]
    for {set index 0} {[lindex $loads $index+1] < $load} {incr index} {}
    lassign [lrange $loads $index $index+1] low high
    lassign [lrange $values $index $index+1] below above
    return [expr {$below + ($load - $low) / ($high - $low) * ($above - $below)}]
}

test sdf-interpolated {the SDF carries each copy's delay, read back on the original netlist, against first_row's interpolation of the sample's table} -body {
    set result [ital::adder::annotate $copies $copied $fresh $tiny $copy_originals [file join $folder tiny.sdf] [file join $folder run]]
    set load [ital::liberty::child [ital::liberty::cell $sample sky130_fd_sc_hd__nand2_1] pin A]
    set rise [expr {1.5 * [first_row sky130_fd_sc_hd__inv_1 cell_rise [ital::liberty::attribute $load rise_capacitance]]}]
    set fall [first_row sky130_fd_sc_hd__inv_1 cell_fall [ital::liberty::attribute $load fall_capacitance]]
    lassign [dict get $result edges _1_ {A Y negative_unate}] read_rise read_fall
    list [dict get $result arcs] [expr {abs($read_rise - $rise) < 2e-6}] [expr {abs($read_fall - $fall) < 2e-6}] \
        [regexp -all {IOPATH \((pos|neg)edge [ABC]\) X} [ital::read_file [file join $folder tiny.sdf]]]
} -result {9 1 1 6}

test sdf-both-senses {an SDF whose xnor3_1 IOPATHs carry no edge reads back other delays} -body {
    set sdf [file join $folder raw.sdf]
    set work [file join $folder raw]
    ital::adder::sta_run write $copies $copied tiny $sdf $work
    set expected [ital::adder::read_edges [ital::adder::sta_run edges $copies $copied tiny $sdf $work]]
    ital::adder::rewrite $sdf {} $copy_originals
    ital::adder::compare_edges $expected [ital::adder::read_edges [ital::adder::sta_run read $fresh $tiny tiny $sdf $work]] raw.sdf
} -returnCodes error -match glob -result {_3_ * raw.sdf reads back * ns against the copy's * ns}

test sdf-lacking-instance {an SDF without one instance leaves its arcs unannotated} -body {
    set text [ital::read_file [file join $folder tiny.sdf]]
    regsub {\(CELL\s*\(CELLTYPE "sky130_fd_sc_hd__nand2_1"\)\s*\(INSTANCE _2_\)\s*\(DELAY\s*\(ABSOLUTE[^()]*(\(IOPATH[^\n]*\n[^()]*)*\)\s*\)\s*\)} $text {} text
    set sdf [file join $folder lacking.sdf]
    ital::write_file $sdf $text
    foreach record [ital::adder::records [ital::adder::sta_run read $fresh $tiny tiny $sdf [file join $folder lacking]]] {
        if {[lindex $record 0] eq "annotation"} {
            ital::adder::check_annotation [lindex $record 1] lacking
        }
    }
} -returnCodes error -match glob -result {the SDF of lacking leaves 2 of 9 cell arcs unannotated:*}

test sdf-unknown-instance {an SDF naming an instance the netlist lacks fails} -body {
    set sdf [file join $folder unknown.sdf]
    ital::write_file $sdf [string map {"(INSTANCE _2_)" "(INSTANCE _9_)"} [ital::read_file [file join $folder tiny.sdf]]]
    ital::adder::sta_run read $fresh $tiny tiny $sdf [file join $folder unknown]
} -returnCodes error -match glob -result {OpenSTA reported in read mode: *}

puts "adder: copies at unequal shifts, from a fit of inv_1 made up for the test"

# Read a table of the sample's inv_1 as its two indices and its rows
proc sample_table {type} {
    set timing [ital::liberty::child [ital::liberty::child [ital::liberty::cell $::sample sky130_fd_sc_hd__inv_1] pin Y] timing]
    set group [ital::liberty::child $timing $type]
    set axes [lmap index {index_1 index_2} {split [string trim [lindex [ital::liberty::complex_args $group $index] 0] \"] ,}]
    set rows [lmap row [ital::liberty::complex_args $group values] {split [string trim $row \"] ,}]
    return [list {*}$axes $rows]
}

# Give inv_1 the sample's tables fresh and lines that grow 0.2% a mV from them
set grids {}
set tables {}
set fits {}
foreach type $ital::char::tables {
    lassign [sample_table $type] slews loads rows
    dict set grids $type [dict create index_1 $slews index_2 $loads]
    dict set tables $type $rows
    set lines {}
    foreach slew $slews row $rows {
        foreach load $loads value $row {
            lappend lines [list $slew $load 0 $value [expr {$value * 0.002}] 1.0]
        }
    }
    dict set fits $type $lines
}
set pin [ital::liberty::child [ital::liberty::cell $sample sky130_fd_sc_hd__inv_1] pin A]
set rise_capacitance [ital::liberty::attribute $pin rise_capacitance]
set fall_capacitance [ital::liberty::attribute $pin fall_capacitance]
set arc [dict create output Y input A sense negative_unate states {{}} initial 1 key Y/A/negative_unate grids $grids]
set inverter [dict create cell sky130_fd_sc_hd__inv_1 corner $corner status done reason {} \
    grid [dict create Y [dict get $grids cell_rise]] \
    capacitance [dict create A [dict create rise $rise_capacitance fall $fall_capacitance \
        mean [expr {($rise_capacitance + $fall_capacitance) / 2.0}]]] \
    arcs [list [dict merge $arc [dict create tables $tables]]]]
ital::write_file [ital::build char $corner sky130_fd_sc_hd__inv_1.dict] $inverter
ital::write_file [ital::fit::path $corner sky130_fd_sc_hd__inv_1] [dict create cell sky130_fd_sc_hd__inv_1 \
    corner $corner status done reason {} shifts {0 50 100} \
    capacitance [dict create A [dict create rise [list $rise_capacitance 0.0] fall [list $fall_capacitance 0.0]]] \
    arcs [list [dict merge $arc [dict create fits $fits]]]]
ital::write::library $corner $corner [list $inverter] "Written by tests/adder.test from the fresh sample's inv_1"

# Two inverters from one input, each driving an inverter
set pair "module pair(a, y, z);\n  input a;\n  output y;\n  output z;\n  wire m;\n  wire n;\n"
foreach {instance from to} {_1_ a m _2_ a n _3_ m y _4_ n z} {
    append pair "  sky130_fd_sc_hd__inv_1 $instance (\n    .A($from),\n    .Y($to)\n  );\n"
}
append pair "endmodule\n"
ital::write_file [ital::build mapping [ital::write::library_name $corner] adder4.v] $pair

# Time the pair with _1_ and _2_ at their shifts
proc pair_delays {first second name} {
    set shifts {}
    foreach instance {_1_ _2_ _3_ _4_} shift [list $first $second 0.0 0.0] {
        dict set shifts $instance [dict create shift $shift pmos [dict create x1 $shift]]
    }
    set result [ital::adder::sdf $::corner $shifts $name]
    return [list [dict get $result edges _1_ {A Y negative_unate}] [dict get $result edges _2_ {A Y negative_unate}]]
}

test sdf-no-shift {the SDF at 0 mV gives the fresh table's delay at one instance, as first_row interpolates it} -body {
    lassign [pair_delays 0.0 0.0 none] first second
    set rise [first_row sky130_fd_sc_hd__inv_1 cell_rise $rise_capacitance]
    set fall [first_row sky130_fd_sc_hd__inv_1 cell_fall $fall_capacitance]
    list [expr {abs([lindex $first 0] - $rise) < 2e-6}] [expr {abs([lindex $first 1] - $fall) < 2e-6}] [expr {$first eq $second}]
} -result {1 1 1}

test sdf-unequal-shifts {the instance at the larger shift is the slower, in both orders, by the lines' 0.2% a mV} -body {
    lassign [pair_delays 20.0 80.0 lower_first] low high
    lassign [pair_delays 80.0 20.0 higher_first] high_again low_again
    set rise [first_row sky130_fd_sc_hd__inv_1 cell_rise $rise_capacitance]
    list [expr {[lindex $low 0] < [lindex $high 0] && [lindex $low 1] < [lindex $high 1]}] \
        [expr {[lindex $low_again 0] < [lindex $high_again 0] && [lindex $low_again 1] < [lindex $high_again 1]}] \
        [expr {$low eq $low_again && $high eq $high_again}] \
        [expr {abs([lindex $high 0] - 1.16 * $rise) < 2e-6}] [expr {abs([lindex $low 0] - 1.04 * $rise) < 2e-6}]
} -result {1 1 1 1 1}

puts "adder: logic, sensitised paths and the path error"

test bits-ports {each bit of the ports, a bus bit with its index} -body {
    ital::adder::bits {{a 2} {carry_in 1}}
} -result {{a[0]} {a[1]} carry_in}

test evaluate-tiny {every net of tiny.v from the cells' functions} -body {
    set netlist [ital::adder::read_netlist $tiny]
    lmap levels {{a 1 b 1 c 0} {a 0 b 1 c 1}} {
        set values [ital::adder::evaluate $netlist $header $levels]
        list [dict get $values n] [dict get $values y] [dict get $values z]
    }
} -result {{0 1 1} {1 0 1}}

test evaluate-undriven {a net that nothing drives fails} -body {
    ital::adder::evaluate [ital::adder::read_netlist $tiny] $header {a 1 c 0}
} -returnCodes error -match glob -result {instances _2_, _3_ wait on nets that no input or cell drives}

# The path a to y through both cells of tiny.v, a rising
set through_nand [dict create start a end y points {{_1_/A rise} {_1_/Y fall} {_2_/A fall} {_2_/Y rise}}]

test sensitise-side {the nand2_1's other input must hold at 1, the first vector with it taken} -body {
    ital::adder::sensitise [ital::adder::read_netlist $tiny] $header $through_nand
} -result {start a edge rise levels {b 1 c 0}}

test sensitise-false {a path whose side input is its own start is false} -body {
    set path [write_scratch sensitise_false false.v [string map {".B(b)" ".B(a)"} [ital::read_file $tiny]]]
    ital::adder::sensitise [ital::adder::read_netlist $path] $header $through_nand
} -result {}

test sensitise-wrong-edge {a path whose edges the cells cannot give is false} -body {
    ital::adder::sensitise [ital::adder::read_netlist $tiny] $header \
        [dict create start a end y points {{_1_/A rise} {_1_/Y rise} {_2_/A rise} {_2_/Y fall}}]
} -result {}

test sensitise-unknown-start {a path from no input fails} -body {
    ital::adder::sensitise [ital::adder::read_netlist $tiny] $header [dict create start n end y points {{_2_/A rise}}]
} -returnCodes error -result {the path starts at n, which is no input of tiny}

test sensitise-unknown-pin {a path through no pin of the netlist fails} -body {
    ital::adder::sensitise [ital::adder::read_netlist $tiny] $header [dict create start a end y points {{_9_/A rise}}]
} -returnCodes error -result {the path names _9_/A, which is no pin of tiny}

test path-error-larger {the larger error of the two edges, in both orders, keeping its sign} -body {
    lmap pair {{1.1 0.95} {0.95 1.1} {1.03 0.92} {0.92 1.03}} {
        lassign $pair rise fall
        format %.4f [ital::adder::path_error $rise 1.0 $fall 1.0]
    }
} -result {10.0000 10.0000 -8.0000 -8.0000}

test path-error-garbled {a delay that is no positive number fails} -body {
    ital::adder::path_error 1.0 0 1.0 1.0
} -returnCodes error -result {a path delay of '0', not a positive number}

puts "adder: the second computation of the path delay"

set fixture [lindex [ital::adder::read_paths [ital::read_file [case_path adder/paths.txt]]] 0]

test stage-sum-fixture {the sample's arc delays along the fixture's longest path sum to OpenSTA's delay within 1 ps} -body {
    expr {abs([ital::adder::stage_sum $sample $fixture] - [dict get $fixture arrival]) < 0.001}
} -result 1

# Swap the output edge of one stage at a time, which takes the other table
test stage-sum-swapped {a swapped edge at any one stage fails the sum} -body {
    set caught {}
    set points [dict get $fixture points]
    for {set index 1} {$index < [llength $points]} {incr index 2} {
        set swapped $points
        lset swapped $index 1 [expr {[lindex $points $index 1] eq "rise" ? "fall" : "rise"}]
        if {[catch {ital::adder::stage_sum $sample [dict replace $fixture points $swapped]} sum]} {
            lappend caught refused
        } else {
            lappend caught [expr {abs($sum - [dict get $fixture arrival]) > 0.001 ? "apart" : "agrees"}]
        }
    }
    list [llength $caught] [lsearch -all -inline $caught agrees]
} -result {11 {}}

test stage-sum-no-load {a stage whose output pin gives no load fails} -body {
    set points [dict get $fixture points]
    lset points 1 6 ""
    ital::adder::stage_sum $sample [dict replace $fixture points $points]
} -returnCodes error -result {the path report gives no load at _37_/Y}

puts "adder: judging the timed paths"

# A result of one gated case, one case at 150 mV and the stage sum
proc judged {gated beyond listed {apart 0.0}} {
    set folder [scratch judge]
    set sdf [file join $folder beyond.sdf]
    ital::write_file $sdf "(DELAYFILE)\n"
    set pending [file join $folder pending]
    ital::write_file $pending [expr {$listed ? "ital:adder:adder4/dvth150  misses\n" : "unbuilt:power:leakage  not built\n"}]
    set row {number 1 start {a[0]} end {sum[3]}}
    set result [dict create stage_sum [dict create path "a to y" sum [expr {0.8 + $apart}] arrival 0.8] cases [dict create \
        dvth060 [dict create title "60 mV" gate 1 readback {} timing [dict create rows [list [dict merge $row [list error $gated]]]]] \
        dvth150 [dict create title "150 mV" gate 0 readback [dict create sdf $sdf] \
            timing [dict create rows [list [dict merge $row [list error $beyond]]]]]]]
    return [list [ital::adder::judge $result $pending] [file exists $sdf]]
}

test judge-within {paths within the bound pass} -body {
    judged 9.99 -9.99 0
} -result {{} 1}

test judge-gated-miss {a gated path just past the bound fails, of either sign} -body {
    list [judged 10.01 0 0] [judged -10.01 0 0]
} -result {{{{60 mV: path 1, a[0] to sum[3], +10.01% against the deck, beyond the bound of 10.0%}} 1} {{{60 mV: path 1, a[0] to sum[3], -10.01% against the deck, beyond the bound of 10.0%}} 1}}

test judge-beyond-listed {a miss at 150 mV with its row leaves its SDF out} -body {
    judged 0 -10.01 1
} -result {{} 0}

test judge-beyond-unlisted {a miss at 150 mV without its row fails} -body {
    lindex [judged 0 -10.01 0] 0
} -match glob -result {{150 mV misses, so its SDF is left out; add the row ital:adder:adder4/dvth150 to *}}

test judge-stale-row {a row for 150 mV that every path meets fails} -body {
    lindex [judged 0 9.99 1] 0
} -match glob -result {{150 mV meets the bound on every timed path, so the row ital:adder:adder4/dvth150 leaves *}}

test judge-stage-sum {a stage sum just over 1 ps from OpenSTA's arrival fails, just under passes} -body {
    list [llength [lindex [judged 0 0 0 0.00101] 0]] [llength [lindex [judged 0 0 0 0.00099] 0]]
} -result {1 0}

puts "adder: reading the deck's log"

set ages {fresh {_1_.x1 0}}
set good "ital: delvto fresh _1_.x1 value=0.01 base=0.01 offset=0\nital: path fresh.p1.rise delay=7.5e-11\nital: deck end\n"

test deck-delays {each run's delay in ns} -body {
    dict map {label delay} [ital::adder::deck_delays $good $ages fresh.p1.rise] {format %.4f $delay}
} -result {fresh.p1.rise 0.0750}

test deck-no-crossing {a run without its delay fails naming the path} -body {
    ital::adder::deck_delays [string map {"ital: path fresh.p1.rise delay=7.5e-11\n" ""} $good] $ages fresh.p1.rise
} -returnCodes error -result {path fresh.p1.rise: the output never crossed its threshold after the input edge}

test deck-unsettled {a run whose output ends off its level fails naming the path} -body {
    ital::adder::deck_delays [string map {"ital: path fresh.p1.rise delay=7.5e-11" "ital: unsettled fresh.p1.rise y at 0.9 at the end, expected 1.8"} $good] $ages fresh.p1.rise
} -returnCodes error -result {path fresh.p1.rise: unsettled, y at 0.9 at the end, expected 1.8}

test deck-offset-differs {a PMOS echoing another delvto than its target fails} -body {
    ital::adder::deck_delays [string map {value=0.01 value=0.005} $good] $ages fresh.p1.rise
} -returnCodes error -match glob -result {the adder deck's PMOS do not run at their offsets:*fresh _1_.x1 runs with delvto 0.005, off its target 0.01*}

test deck-error-line {an error line of ngspice fails} -body {
    ital::adder::deck_delays "Error: measure tout failed\n$good" $ages fresh.p1.rise
} -returnCodes error -match glob -result {the adder deck failed: *}

test deck-no-end {a log that stops before the deck's end fails} -body {
    ital::adder::deck_delays [string map {"ital: deck end\n" ""} $good] $ages fresh.p1.rise
} -returnCodes error -result {the adder deck did not reach its end}

test offset-missing {a shift without a calibrated offset fails} -body {
    ital::adder::offset {{sky130_fd_pr__pfet_01v8_hvt 1 0.15} {0 0.0}} sky130_fd_pr__pfet_01v8_hvt 1 0.15 20
} -returnCodes error -result {no calibrated offset for pfet_01v8_hvt W=1 L=0.15 at 20 mV}

puts "adder: the transistor-level deck of the pair against OpenSTA"

# Time a to y through _1_ and _3_ from both edges of a, every PMOS fresh
proc pair_case {} {
    set netlist [ital::adder::read_netlist [ital::adder::mapped $::corner]]
    set shifts {}
    foreach entry [dict get $netlist instances] {
        dict set shifts [lindex $entry 0] x1 0
    }
    set runs {}
    foreach edge {rise fall} {
        lappend runs [dict create label fresh.p1.$edge start a edge $edge end y end_edge $edge levels {} expected 0.1 slew 0.01]
    }
    return [list $netlist [list [dict create name fresh shifts $shifts runs $runs]]]
}

test deck-pair {the deck's delay of two inverters against OpenSTA's arcs on the same library, within 3%} -body {
    lassign [pair_case] netlist cases
    set offsets [ital::adder::offsets $corner {sky130_fd_sc_hd__inv_1} {}]
    set delays [ital::adder::run_decks $corner $header $netlist $cases $offsets 1]
    set shifts {}
    foreach instance {_1_ _2_ _3_ _4_} {
        dict set shifts $instance [dict create shift 0.0 pmos [dict create x1 0.0]]
    }
    set edges [dict get [ital::adder::sdf $corner $shifts pair] edges]
    lassign [dict get $edges _1_ {A Y negative_unate}] first_rise first_fall
    lassign [dict get $edges _3_ {A Y negative_unate}] third_rise third_fall
    set rise [expr {$first_fall + $third_rise}]
    set fall [expr {$first_rise + $third_fall}]
    list [expr {abs([dict get $delays fresh.p1.rise] / $rise - 1) < 0.03}] [expr {abs([dict get $delays fresh.p1.fall] / $fall - 1) < 0.03}]
} -result {1 1}

test deck-guard {a deck whose alter misses its declared offset fails} -body {
    lassign [pair_case] netlist cases
    set offsets [ital::adder::offsets $corner {sky130_fd_sc_hd__inv_1} {}]
    set guard_folder [scratch guard]
    set deck [file join $guard_folder guard.sp]
    set text [ital::adder::deck_text $corner $header $netlist $cases $offsets]
    regsub {(alter @m\.x_1_\.x1\.\S+ = \$&base__1__x1 - )0} $text {\10.01} text
    ital::write_file $deck $text
    set log [file join $guard_folder guard.log]
    catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck > $log 2>@1}
    ital::adder::deck_delays [ital::read_file $log] [ital::run::deck_ages $deck] {fresh.p1.rise fresh.p1.fall}
} -returnCodes error -match glob -result {the adder deck's PMOS do not run at their offsets:*fresh _1_.x1 runs with delvto *}

puts "adder: the report's tables"

# Two paths a case, the mission's longest path 0.04 ns over the fresh one and
# its static worst case's 0.2 ns over, five times as much
proc report_cases {} {
    set paths {}
    foreach arrival {0.8 0.84 1.0} second {0.7 0.71 0.8} {
        lappend paths [list [dict create start a end s arrival $arrival] [dict create start b end s arrival $second]]
    }
    return [dict create \
        fresh [dict create title fresh readback [dict create paths [lindex $paths 0]]] \
        server [dict create title server mission server readback [dict create paths [lindex $paths 1]]] \
        server_worst [dict create title {server, worst case} readback [dict create paths [lindex $paths 2]]]]
}

test report-increases {the path table signs each increase in four decimals and leaves the fresh one blank} -body {
    lassign [ital::adder::path_table [report_cases]] table increases
    list [lsearch -inline -all -glob [split $table \n] {| server | 1 |*}] [lsearch -inline -all -glob [split $table \n] {| fresh | 1 |*}]
} -result {{{| server | 1 | a to s | 0.8400 | +0.0400 |  |}} {{| fresh | 1 | a to s | 0.8000 |  |  |}}}

test report-ratio {the ratio of the worst case's increase to the mission's keeps two decimals} -body {
    lassign [ital::adder::path_table [report_cases]] table increases
    lsearch -inline -glob [split [ital::adder::ratio_table [report_cases] $increases] \n] {| server |*}
} -result {| server | 0.0400 | 0.2000 | 5.00 | 2.7 |}

test slews-smallest {the smallest slew of every table index} -body {
    lsort -unique -real [ital::adder::smallest_slews $fresh]
} -result {0.01}

test slews-none {a library without a cell fails} -body {
    ital::adder::smallest_slews [write_scratch slews_none none.lib "library (none) \{\n\}\n"]
} -returnCodes error -match glob -result {*has no cell}

test slews-no-index {a cell without a table index fails} -body {
    ital::adder::smallest_slews [write_scratch slews_index none.lib "library (none) \{\ncell (\"a\") \{\n\}\n\}\n"]
} -returnCodes error -match glob -result {*has no table index}

cleanupTests
