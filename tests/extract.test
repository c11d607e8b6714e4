# Extraction and netlist check tests

source [file join [file dirname [info script]] common.tcl]

# Pins and pg_pins of the kit's Liberty, tt_025C_1v80
set interfaces {
    sky130_fd_sc_hd__a2bb2oi_1 {ports {A1_N A2_N B1 B2 Y VGND VNB VPB VPWR} outputs Y}
    sky130_fd_sc_hd__buf_8 {ports {A X VGND VNB VPB VPWR} outputs X}
}
set buffer_ports {A X VGND VNB VPB VPWR}

proc check_case {name {ports ""} {outputs X}} {
    if {$ports eq ""} {
        set ports $::buffer_ports
    }
    return [ital::extract::check [case_path extract/$name] buffer_case $ports -outputs $outputs]
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-12 * abs($expected)}]
}

# List every .ext file under PDK_ROOT
proc kit_ext_files {} {
    return [exec find $::env(PDK_ROOT) -name *.ext]
}

# Count devices by model, width and length
proc geometry {parsed} {
    set result {}
    foreach device [dict get $parsed devices] {
        set params [dict get $device params]
        lappend result [list [dict get $device model] \
            [ital::number [ital::extract::spice_number [dict get $params w]]] \
            [ital::number [ital::extract::spice_number [dict get $params l]]]]
    }
    return [lsort $result]
}

# Count devices, pfet and nfet in the kit's netlist
proc kit_counts {cell} {
    set devices [dict get [ital::extract::parse [ital::extract::kit_subckt $cell]] devices]
    set pfet 0
    set nfet 0
    foreach device $devices {
        incr pfet [string match *pfet* [dict get $device model]]
        incr nfet [string match *nfet* [dict get $device model]]
    }
    return [list [llength $devices] $pfet $nfet]
}

# Run Magic directly on a script
proc run_script {script cell} {
    set saved [array get ::env ITAL_*]
    set ::env(ITAL_CELL) $cell
    set ::env(ITAL_MAG_DIR) [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
    set ::env(ITAL_OUT_DIR) [scratch extract_magic_direct]
    try {
        set status [catch {
            exec magic -dnull -noconsole \
                -rcfile [ital::kit_path magicrc] $script < /dev/null 2>@1
        } output]
    } finally {
        foreach name {ITAL_CELL ITAL_MAG_DIR ITAL_OUT_DIR} {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
    return [list $status $output]
}

puts "numbers and parsing"

test number-1 {Magic's plain femtofarad form} {
    near [ital::extract::spice_number 0.08686f] 8.686e-17
} 1

test number-2 {every scale suffix, either case} {
    set values {}
    foreach {text expected} {
        1.5F 1.5e-15 2p 2e-12 3N 3e-9 1e+06u 1.0 5m 5e-3 7K 7e3 2Meg 2e6 .5 0.5 4e-15 4e-15 0 0
    } {
        lappend values [near [ital::extract::spice_number $text] $expected]
    }
    set values
} {1 1 1 1 1 1 1 1 1 1}

test number-3 {garbled numbers fail} {
    set messages {}
    foreach text {0.1x f 1..2 {} 1pF 1e} {
        catch {ital::extract::spice_number $text} message options
        lappend messages [list [dict get $options -errorcode] $message]
    }
    set messages
} [list {ITAL {not a SPICE number: '0.1x'}} {ITAL {not a SPICE number: 'f'}} \
    {ITAL {not a SPICE number: '1..2'}} {ITAL {not a SPICE number: ''}} \
    {ITAL {not a SPICE number: '1pF'}} {ITAL {not a SPICE number: '1e'}}]

test parse-1 {subcircuit, ports, continuation, comments and keyword case} {
    set parsed [ital::extract::parse [ital::read_file [case_path extract/buffer_loaded.spice]]]
    list [dict get $parsed subckt] [dict get $parsed ports] [llength [dict get $parsed devices]] \
        [dict get [lindex [dict get $parsed devices] 1] params]
} {buffer_case {A VGND VNB VPB VPWR X} 4 {w 1 l 0.15}}

test parse-2 {device and capacitor fields} {
    set parsed [ital::extract::parse [ital::read_file [case_path extract/buffer_loaded.spice]]]
    set device [lindex [dict get $parsed devices] 3]
    set capacitor [lindex [dict get $parsed capacitors] 1]
    list [dict get $device name] [dict get $device model] [dict get $device nodes] \
        [dict get $capacitor name] [dict get $capacitor node1] [dict get $capacitor node2] \
        [near [dict get $capacitor value] 1e-20]
} {X3 sky130_fd_pr__pfet_01v8_hvt {X mid VPWR VPB} C1 mid VPWR 1}

test parse-3 {MOSFET cards and spaced parameters} {
    set parsed [ital::extract::parse ".subckt two A B\nM1 A B 0 0 nmos_model w = 1u\n.ends two\n"]
    set device [lindex [dict get $parsed devices] 0]
    list [dict get $device model] [dict get $device nodes] [dict get $device params]
} {nmos_model {A B 0 0} {w 1u}}

test parse-4 {kit .subckt line continued on a + line} {
    ital::extract::kit_ports sky130_fd_sc_hd__sdfbbn_1
} {CLK_N D RESET_B SCD SCE SET_B VGND VNB VPB VPWR Q Q_N}

test parse-5 {garbled capacitor value names the line} -body {
    ital::extract::parse [ital::read_file [case_path extract/buffer_garbled_value.spice]]
} -returnCodes error -result {line 7: not a SPICE number: '0.1x'}

test parse-6 {missing .ends fails} -body {
    ital::extract::parse [ital::read_file [case_path extract/buffer_no_ends.spice]]
} -returnCodes error -result {no .ends for .subckt buffer_case}

test parse-7 {text without a subcircuit fails} -body {
    ital::extract::parse "* only a comment\n"
} -returnCodes error -result {no .subckt in the netlist}

test parse-8 {a second subcircuit fails} -body {
    ital::extract::parse ".subckt one A\n.ends\n.subckt two A\n.ends\n"
} -returnCodes error -result {line 3: a second .subckt; a cell netlist holds exactly one}

test parse-9 {an element outside the subcircuit fails} -body {
    ital::extract::parse "C9 A B 1f\n.subckt one A\n.ends\n"
} -returnCodes error -result {line 1: outside the subcircuit: C9 A B 1f}

test parse-10 {an unsupported element fails} -body {
    ital::extract::parse ".subckt one A B\nR1 A B 100\n.ends\n"
} -returnCodes error -result {line 2: unsupported element or card: R1 A B 100}

test parse-11 {a repeated element name fails} -body {
    ital::extract::parse ".subckt one A B\nC1 A B 1f\nc1 B A 1f\n.ends\n"
} -returnCodes error -result {line 3: element c1 appears twice}

test parse-12 {a continuation line with nothing before it fails} -body {
    ital::extract::parse "+ A B\n"
} -returnCodes error -result {line 1: continuation line with nothing to continue}

test parse-13 {a capacitor with a model instead of a value fails} -body {
    ital::extract::parse ".subckt one A B\nC1 A B cap_model 2f\n.ends\n"
} -returnCodes error -result {line 2: capacitor needs two nodes and a value: C1 A B cap_model 2f}

test sort-1 {capacitor order does not change the sorted text} {
    set first ".subckt one A B C\nX0 A B C sky130_fd_pr__nfet_01v8 w=1\nC0 B C 2f\nC1 A B 1f\n.ends"
    set second ".subckt one A B C\nX0 A B C sky130_fd_pr__nfet_01v8 w=1\nC0 A B 1f\nC1 B C 2f\n.ends"
    list [string equal [ital::extract::sort_capacitors $first] [ital::extract::sort_capacitors $second]] \
        [ital::extract::sort_capacitors $first]
} [list 1 ".subckt one A B C\nX0 A B C sky130_fd_pr__nfet_01v8 w=1\nC0 A B 1f\nC1 B C 2f\n.ends"]

test sort-2 {a continued capacitor line fails} -body {
    ital::extract::sort_capacitors ".subckt one A B\nC0 A B\n+ 1f\n.ends"
} -returnCodes error -result {continuation line after a capacitor: + 1f}

puts "netlist check cases"

test check-1 {every net loaded passes} {
    check_case buffer_loaded.spice
} {devices 4 pmos 2 nmos 2 capacitors 3 nets 2}

test check-2 {capacitors on mid in the other order pass} {
    check_case buffer_loaded_reversed.spice
} {devices 4 pmos 2 nmos 2 capacitors 3 nets 2}

test check-3 {internal net without a capacitor fails naming it} -body {
    check_case buffer_bare.spice
} -returnCodes error -match glob -result {*no capacitor above zero on net(s) mid;*}

test check-4 {internal net with only a zero capacitor fails} -body {
    check_case buffer_zero.spice
} -returnCodes error -match glob -result {*no capacitor above zero on net(s) mid;*}

test check-5 {internal net with only a negative capacitor fails} -body {
    check_case buffer_negative.spice
} -returnCodes error -match glob -result {*no capacitor above zero on net(s) mid;*}

test check-6 {output without a capacitor fails naming it} -body {
    check_case buffer_output_bare.spice
} -returnCodes error -match glob -result {*no capacitor above zero on net(s) X;*}

test check-7 {device of another model family fails} -body {
    check_case buffer_foreign.spice
} -returnCodes error -match glob -result {*devices outside the sky130_fd_pr models: X0 sg13_lv_nmos}

test check-8 {netlist without an nfet fails} -body {
    check_case buffer_no_nfet.spice
} -returnCodes error -match glob -result {*needs at least one pfet and one nfet, found 4 pfet and 0 nfet}

test check-9 {ports differing from the pins fail naming both} -body {
    check_case buffer_loaded.spice {A B X VGND VNB VPWR}
} -returnCodes error -match glob -result {*ports differ from the Liberty pins: missing {B}, extra {VPB}}

test check-10 {ports in another order pass, as sets} {
    check_case buffer_loaded.spice [lreverse $buffer_ports]
} {devices 4 pmos 2 nmos 2 capacitors 3 nets 2}

test check-11 {output that is not a port fails} -body {
    check_case buffer_loaded.spice "" {X Z}
} -returnCodes error -match glob -result {*output Z is not among the ports}

test check-12 {missing -outputs fails} -body {
    ital::extract::check [case_path extract/buffer_loaded.spice] buffer_case $buffer_ports
} -returnCodes error -result {usage: ital::extract::check NETLIST CELL PORTS -outputs LIST}

test check-13 {another subcircuit name fails} -body {
    ital::extract::check [case_path extract/buffer_loaded.spice] sky130_fd_sc_hd__buf_1 \
        $buffer_ports -outputs X
} -returnCodes error -match glob -result {*subcircuit is named buffer_case}

test check-14 {missing netlist file fails} -body {
    check_case no_such_netlist.spice
} -returnCodes error -match glob -result {cannot read */no_such_netlist.spice}

puts "extraction from the kit"

set ext_before [kit_ext_files]

test kit-1 {no .ext file under PDK_ROOT before extraction} {
    set ext_before
} {}

# Extract afresh, as the stamps of an earlier run in this build folder would keep the netlists
foreach cell {sky130_fd_sc_hd__a2bb2oi_1 sky130_fd_sc_hd__buf_8} {
    ital::unstamp extract.$cell
}

test kit-2 {extract and check both cells} {
    set summaries [ital::extract::run {sky130_fd_sc_hd__a2bb2oi_1 sky130_fd_sc_hd__buf_8} $interfaces]
    dict keys $summaries
} {sky130_fd_sc_hd__a2bb2oi_1 sky130_fd_sc_hd__buf_8}

# Ports as the .subckt lines of the kit's sky130_fd_sc_hd.spice list them
set kit_port_order {
    sky130_fd_sc_hd__a2bb2oi_1 {A1_N A2_N B1 B2 VGND VNB VPB VPWR Y}
    sky130_fd_sc_hd__buf_8 {A VGND VNB VPB VPWR X}
}

foreach cell {sky130_fd_sc_hd__a2bb2oi_1 sky130_fd_sc_hd__buf_8} {
    set netlist [ital::build extracted $cell.spice]

    test kit-3.$cell {ports in the kit's order} {
        dict get [ital::extract::parse [ital::read_file $netlist]] ports
    } [dict get $kit_port_order $cell]

    test kit-4.$cell {devices match the kit's by model, width and length} {
        string equal [geometry [ital::extract::parse [ital::read_file $netlist]]] \
            [geometry [ital::extract::parse [ital::extract::kit_subckt $cell]]]
    } 1

    test kit-5.$cell {summary counts agree with the kit's netlist} {
        set summary [dict get $summaries $cell]
        list [dict get $summary devices] [dict get $summary pmos] [dict get $summary nmos]
    } [kit_counts $cell]
}

test kit-6 {a2bb2oi_1 holds 10 devices, 5 pfet_01v8_hvt and 5 nfet_01v8} {
    set models {}
    foreach device [dict get [ital::extract::parse [ital::read_file \
            [ital::build extracted sky130_fd_sc_hd__a2bb2oi_1.spice]]] devices] {
        dict incr models [dict get $device model]
    }
    lsort -stride 2 $models
} {sky130_fd_pr__nfet_01v8 5 sky130_fd_pr__pfet_01v8_hvt 5}

test kit-7 {a second extraction writes the same text} {
    set first [ital::read_file [ital::build extracted sky130_fd_sc_hd__a2bb2oi_1.spice]]
    set again [ital::extract::cell sky130_fd_sc_hd__a2bb2oi_1 [file join [scratch extract_again] again.spice]]
    string equal $first [ital::read_file $again]
} 1

test kit-8 {a port list in another order fails the kit's order} -body {
    ital::extract::port_order sky130_fd_sc_hd__a2bb2oi_1 {A2_N A1_N B1 B2 VGND VNB VPB VPWR Y}
} -returnCodes error -match glob -result {*differ from the kit's order*}

test kit-9 {the kit's own port order passes} {
    ital::extract::port_order sky130_fd_sc_hd__a2bb2oi_1 {A1_N A2_N B1 B2 VGND VNB VPB VPWR Y}
} {A1_N A2_N B1 B2 VGND VNB VPB VPWR Y}

test kit-10 {missing layout fails clearly} -body {
    ital::extract::cell sky130_fd_sc_hd__nosuchcell_1 [file join [scratch extract_missing] out.spice]
} -returnCodes error -match glob -result {kit file missing: */sky130_fd_sc_hd__nosuchcell_1.mag}

test kit-11 {unknown kit fails clearly} -body {
    ital::extract::cell sky130_fd_sc_hd__buf_8 [file join [scratch extract_nokit] out.spice] -kit nokit
} -returnCodes error -match glob -result {kit nokit not found: no folder */nokit}

test kit-12 {a cell without interface fails} -body {
    ital::extract::run {sky130_fd_sc_hd__inv_1} $interfaces
} -returnCodes error -result {no ports and outputs given for sky130_fd_sc_hd__inv_1}

test kit-13 {an unknown option fails} -body {
    ital::extract::run {sky130_fd_sc_hd__buf_8} $interfaces -corner tt
} -returnCodes error -result {unknown option -corner; the only option is -kit}

puts "extraction kept when its inputs are unchanged"

# Record what ital::say prints, without changing it
proc record_say {command operation} {
    lappend ::said [lindex $command 1]
}
trace add execution ::ital::say enter record_say

proc sayings {script} {
    set ::said {}
    uplevel 1 $script
    return $::said
}

# Count the extractions that ran Magic and those that kept the netlist
proc extract_kind {messages} {
    set ran [llength [lsearch -all -regexp $messages {^extract \S+$}]]
    set kept [llength [lsearch -all $messages "extract *: layout and set-up unchanged, kept *"]]
    return [list ran $ran kept $kept]
}

# A kit nokit under ROOT with each file an extraction reads, by name
proc extract_kit {root} {
    set kit [file join $root nokit]
    set files [dict create \
        mag [file join $kit libs.ref sky130_fd_sc_hd mag nokit_cell.mag] \
        magicrc [file join $kit libs.tech magic nokit.magicrc] \
        tech [file join $kit libs.tech magic nokit.tech] \
        setup [file join $kit libs.tech magic nokit.tcl] \
        spice [file join $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    dict for {name path} $files {
        ital::write_file $path "* $name of nokit, first version\n"
    }
    return $files
}

# Run a script with PDK_ROOT at a fresh kit nokit, whose files are in ::kit_files
proc with_kit {name script} {
    set ::env(ITAL_BUILD) [scratch extract_key_$name]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [ital::build pdk]
    try {
        set ::kit_files [extract_kit $::env(PDK_ROOT)]
        return [uplevel 1 $script]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

# Run a script with another Magic script, a copy of the product one with PATCH applied
proc with_script {name patch script} {
    set saved $ital::extract::script
    set copy [file join [scratch extract_script_$name] extract.tcl]
    ital::write_file $copy [{*}$patch [ital::read_file $saved]]
    set ital::extract::script $copy
    try {
        return [uplevel 1 $script]
    } finally {
        set ital::extract::script $saved
    }
}

proc add_comment {text} {
    return "$text# changed\n"
}

proc fail_at_once {text} {
    return "puts stderr {deliberate failure}\nexit 1\n"
}

test key-1 {the key is a digest, the same twice} {
    with_kit same {
        set first [ital::extract::inputs_key nokit_cell -kit nokit]
        list [regexp {^[0-9a-f]{64}$} $first] [expr {$first eq [ital::extract::inputs_key nokit_cell -kit nokit]}]
    }
} {1 1}

foreach name {mag magicrc tech setup spice} {
    test key-changed-$name "a change to the $name file changes the key" {
        with_kit changed_$name {
            set before [ital::extract::inputs_key nokit_cell -kit nokit]
            set path [dict get $::kit_files $name]
            ital::write_file $path "* $name of nokit, second version\n"
            expr {$before ne [ital::extract::inputs_key nokit_cell -kit nokit]}
        }
    } 1

    test key-missing-$name "a missing $name file fails naming it" -body {
        with_kit missing_$name {
            file delete [dict get $::kit_files $name]
            list [catch {ital::extract::inputs_key nokit_cell -kit nokit} message] \
                [string match "*kit file missing: [dict get $::kit_files $name]" $message]
        }
    } -result {1 1}
}

test key-script {a change to the Magic script changes the key} {
    with_kit script {
        set before [ital::extract::inputs_key nokit_cell -kit nokit]
        with_script comment add_comment {
            set after [ital::extract::inputs_key nokit_cell -kit nokit]
        }
        list [expr {$before ne $after}] [expr {$before eq [ital::extract::inputs_key nokit_cell -kit nokit]}]
    }
} {1 1}

test key-cell {two cells with the same layout text have two keys} {
    with_kit cell {
        set other [file join [file dirname [dict get $::kit_files mag]] nokit_other.mag]
        file copy [dict get $::kit_files mag] $other
        expr {[ital::extract::inputs_key nokit_cell -kit nokit] ne [ital::extract::inputs_key nokit_other -kit nokit]}
    }
} 1

test key-code {a change to the code changes the key} {
    with_kit code {
        set before [ital::extract::inputs_key nokit_cell -kit nokit]
        set copy [ital::build root]
        file mkdir $copy
        foreach folder {tcl decks magic} {
            file copy [file join $ital::root $folder] $copy
        }
        ital::write_file [file join $copy tcl char extract.tcl] [add_comment [ital::read_file [file join $copy tcl char extract.tcl]]]
        set saved $ital::root
        set ital::root $copy
        try {
            set after [ital::extract::inputs_key nokit_cell -kit nokit]
        } finally {
            set ital::root $saved
        }
        expr {$before ne $after}
    }
} 1

# One small cell of the kit in a fresh build folder
set ::env(ITAL_BUILD) [scratch extract_kept]
set small_cell sky130_fd_sc_hd__inv_1
ital::header::build tt_025C_1v80 [list $small_cell]
set small_netlist [ital::build extracted $small_cell.spice]
set small_work [ital::build extract work $small_cell]

test kept-1 {a second extraction of an unchanged cell keeps the netlist and runs no Magic} {
    set first [extract_kind [sayings {set summary [ital::extract::corner tt_025C_1v80 [list $small_cell]]}]]
    ital::write_file [file join $small_work marker] "left by the test\n"
    set time [file mtime $small_netlist]
    set ::small_text [ital::read_file $small_netlist]
    file delete [ital::build tt_025C_1v80 $small_cell.spice]
    after 1100
    set second [extract_kind [sayings {set again [ital::extract::corner tt_025C_1v80 [list $small_cell]]}]]
    list $first $second [file exists [file join $small_work marker]] [expr {[file mtime $small_netlist] == $time}] \
        [expr {$again eq $summary}] [file exists [ital::build tt_025C_1v80 $small_cell.spice]]
} {{ran 1 kept 0} {ran 0 kept 1} 1 1 1 1}

test kept-2 {a changed Magic script extracts again, to the same text} {
    with_script again add_comment {
        set messages [sayings {ital::extract::corner tt_025C_1v80 [list $small_cell]}]
    }
    list [extract_kind $messages] [file exists [file join $small_work marker]] \
        [expr {[ital::read_file $small_netlist] eq $::small_text}]
} {{ran 1 kept 0} 0 1}

test kept-3 {the product script again extracts again, and then keeps} {
    set again [extract_kind [sayings {ital::extract::corner tt_025C_1v80 [list $small_cell]}]]
    list $again [extract_kind [sayings {ital::extract::corner tt_025C_1v80 [list $small_cell]}]]
} {{ran 1 kept 0} {ran 0 kept 1}}

test kept-4 {a deleted netlist is extracted again} {
    file delete $small_netlist
    list [extract_kind [sayings {ital::extract::corner tt_025C_1v80 [list $small_cell]}]] \
        [expr {[ital::read_file $small_netlist] eq $::small_text}]
} {{ran 1 kept 0} 1}

test kept-5 {a failed extraction leaves no stamp, so the netlist it left is not kept} {
    set status [with_script failing fail_at_once {
        catch {ital::extract::corner tt_025C_1v80 [list $small_cell]} message
    }]
    set stamp [file exists [ital::build stamps extract.$small_cell]]
    list $status [string match "*deliberate failure*" $message] $stamp [file exists $small_netlist] \
        [extract_kind [sayings {ital::extract::corner tt_025C_1v80 [list $small_cell]}]]
} {1 1 0 1 {ran 1 kept 0}}

trace remove execution ::ital::say enter record_say

puts "Magic script failures and the order hazard"

test magic-1 {Magic exits non-zero on a missing layout} {
    lassign [run_script [file join $::test_root magic extract.tcl] sky130_fd_sc_hd__nosuchcell_1] status output
    list $status [string match "*ital extract: no layout */sky130_fd_sc_hd__nosuchcell_1.mag*" $output]
} {1 1}

test magic-2 {a failing script fails the run with its log} -body {
    set folder [scratch extract_magic_failing]
    set script [file join $folder failing.tcl]
    ital::write_file $script "puts stderr {deliberate failure}\nexit 1\n"
    ital::extract::run_magic $script sky130_fd_sc_hd__buf_8 [file join $folder work]
} -returnCodes error -match glob -result {Magic failed on sky130_fd_sc_hd__buf_8 (log *)*deliberate failure*}

test magic-3 {a script that writes no netlist fails} -body {
    set folder [scratch extract_magic_silent]
    set script [file join $folder silent.tcl]
    ital::write_file $script "quit -noprompt\n"
    ital::extract::run_magic $script sky130_fd_sc_hd__buf_8 [file join $folder work]
} -returnCodes error -match glob -result {Magic wrote no netlist for sky130_fd_sc_hd__buf_8*}

# Swap the two ext2spice lines of the product script
set folder [scratch extract_hazard]
set product [ital::read_file [file join $::test_root magic extract.tcl]]
set right "ext2spice lvs\n    ext2spice cthresh 0\n"
set wrong "ext2spice cthresh 0\n    ext2spice lvs\n"
set hazard_script [file join $folder cthresh_first.tcl]
ital::write_file $hazard_script [string map [list $right $wrong] $product]

test hazard-1 {the script under test has the two lines in the right order} {
    list [expr {[string first $right $product] >= 0}] [string first $wrong $product]
} {1 -1}

test hazard-2 {cthresh before ext2spice lvs gives no capacitors} {
    set netlist [ital::extract::run_magic $hazard_script sky130_fd_sc_hd__a2bb2oi_1 [file join $folder work]]
    set parsed [ital::extract::parse [ital::read_file $netlist]]
    list [llength [dict get $parsed devices]] [llength [dict get $parsed capacitors]]
} {10 0}

test hazard-3 {the check rejects that netlist naming the nets} -body {
    ital::extract::check [file join $folder work sky130_fd_sc_hd__a2bb2oi_1.spice] \
        sky130_fd_sc_hd__a2bb2oi_1 [dict get $interfaces sky130_fd_sc_hd__a2bb2oi_1 ports] -outputs Y
} -returnCodes error -match glob \
    -result {*no capacitor above zero on net(s) Y, a_109_297#, a_109_47#, a_397_297#, a_481_47#;*}

test kit-14 {no .ext file under PDK_ROOT after extraction} {
    kit_ext_files
} {}

cleanupTests
