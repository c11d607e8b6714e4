# ITAL extract stage

namespace eval ital::extract {
    variable script [file join $ital::root magic extract.tcl]

    # SPICE suffix scale factors
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}

    # Watchdog of one Magic run, seconds. A cell extracts in a few seconds.
    variable watchdog_seconds 300
}

# Read the -kit option
proc ital::extract::kit_option {arguments} {
    if {[llength $arguments] % 2 != 0} {
        ital::fail "options must come in pairs, got: $arguments"
    }
    set kit ""
    foreach {name value} $arguments {
        if {$name ne "-kit"} {
            ital::fail "unknown option $name; the only option is -kit"
        }
        set kit $value
    }
    return $kit
}

# Convert a SPICE number
proc ital::extract::spice_number {text} {
    variable scales
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[fpnumk])?$}
    if {![regexp -nocase $pattern $text -> mantissa scale]} {
        ital::fail "not a SPICE number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Join lines, drop comments
proc ital::extract::logical_lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string match {\**} $line]} {
            continue
        }

        # Drop inline comments, written by Magic as " $ **FLOATING"
        regsub {\s\$.*$} $line {} line
        if {[string trim $line] eq ""} {
            continue
        }

        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                ital::fail "line $number: continuation line with nothing to continue"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $number $line
    }
    return $result
}

# Split an element line
proc ital::extract::element_words {number line} {
    regsub -all {\s*=\s*} $line = line
    set positional {}
    set params {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params $key $value
        } elseif {[string first = $word] >= 0} {
            ital::fail "line $number: garbled parameter '$word' in: $line"
        } elseif {[dict size $params] > 0} {
            ital::fail "line $number: '$word' follows the parameters in: $line"
        } else {
            lappend positional $word
        }
    }
    return [list $positional $params]
}

# Parse a one-subcircuit netlist
proc ital::extract::parse {text} {
    set subckt ""
    set ports {}
    set devices {}
    set capacitors {}
    set names {}
    set place before

    foreach {number line} [logical_lines $text] {
        set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]

        # Read the subcircuit cards
        if {$first eq ".subckt"} {
            if {$place ne "before"} {
                ital::fail "line $number: a second .subckt; a cell netlist holds exactly one"
            }
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 2} {
                ital::fail "line $number: .subckt without a name"
            }
            set subckt [lindex $words 1]
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    break
                }
                lappend ports $word
            }
            set place inside
            continue
        }
        if {$first eq ".ends"} {
            if {$place ne "inside"} {
                ital::fail "line $number: .ends without .subckt"
            }
            set name [lindex [regexp -all -inline {\S+} $line] 1]
            if {$name ne "" && $name ne $subckt} {
                ital::fail "line $number: .ends $name closes .subckt $subckt"
            }
            set place after
            continue
        }
        if {$place ne "inside"} {
            ital::fail "line $number: outside the subcircuit: $line"
        }

        lassign [element_words $number $line] words params
        set name [lindex $words 0]

        # Refuse repeated element names
        if {[dict exists $names [string tolower $name]]} {
            ital::fail "line $number: element $name appears twice"
        }
        dict set names [string tolower $name] $number

        # Read devices and capacitors
        switch -glob -- $first {
            x* {
                if {[llength $words] < 3} {
                    ital::fail "line $number: subcircuit instance needs nodes and a model: $line"
                }
                lappend devices [dict create name $name model [lindex $words end] \
                    nodes [lrange $words 1 end-1] params $params]
            }
            m* {
                if {[llength $words] != 6} {
                    ital::fail "line $number: MOSFET needs four nodes and a model: $line"
                }
                lappend devices [dict create name $name model [lindex $words 5] \
                    nodes [lrange $words 1 4] params $params]
            }
            c* {
                if {[llength $words] != 4} {
                    ital::fail "line $number: capacitor needs two nodes and a value: $line"
                }
                if {[catch {spice_number [lindex $words 3]} value]} {
                    ital::fail "line $number: $value"
                }
                lappend capacitors [dict create name $name node1 [lindex $words 1] \
                    node2 [lindex $words 2] value $value]
            }
            default {
                ital::fail "line $number: unsupported element or card: $line"
            }
        }
    }

    if {$place eq "before"} {
        ital::fail "no .subckt in the netlist"
    }
    if {$place eq "inside"} {
        ital::fail "no .ends for .subckt $subckt"
    }
    return [dict create subckt $subckt ports $ports devices $devices capacitors $capacitors]
}

# Cut a cell's kit subcircuit
proc ital::extract::kit_subckt {cell args} {
    set kit [kit_option $args]
    set library [ital::setting library]
    set path [file join [ital::kit_root $kit] libs.ref $library spice $library.spice]
    if {![file exists $path]} {
        ital::fail "kit file missing: $path"
    }
    set text [ital::read_file $path]

    set start [string first "\n.subckt $cell " "\n$text"]
    if {$start < 0} {
        ital::fail "no .subckt $cell in $path"
    }
    set end [string first "\n.ends" $text $start]
    if {$end < 0} {
        ital::fail "no .ends after .subckt $cell in $path"
    }
    return [string range $text $start [expr {$end + 5}]]
}

# Read the kit's port order
proc ital::extract::kit_ports {cell args} {
    return [dict get [parse [kit_subckt $cell {*}$args]] ports]
}

# Require the kit's port order, which every deck relies on
proc ital::extract::port_order {cell ports args} {
    set kit_ports [kit_ports $cell {*}$args]
    if {![string equal [join $ports " "] [join $kit_ports " "]]} {
        ital::fail "$cell: ports \"[join $ports]\" differ from the kit's order \"[join $kit_ports]\""
    }
    return $kit_ports
}

# Sort capacitors and number them afresh
# Magic writes them in an order that changes from run to run, and the point
# cache hashes the netlist text, so an unsorted netlist would rerun every point.
proc ital::extract::sort_capacitors {text} {
    set kept {}
    set capacitors {}
    set place -1
    set previous ""
    foreach line [split $text \n] {
        if {[regexp {^[Cc]\S*\s+(.*)$} $line -> rest]} {
            if {$place < 0} {
                set place [llength $kept]
            }
            lappend capacitors $rest
            set previous capacitor
            continue
        }
        if {$previous eq "capacitor" && [string index $line 0] eq "+"} {
            ital::fail "continuation line after a capacitor: $line"
        }
        lappend kept $line
        set previous other
    }
    if {$place < 0} {
        return $text
    }

    set numbered {}
    set index 0
    foreach rest [lsort $capacitors] {
        lappend numbered "C$index $rest"
        incr index
    }
    return [join [linsert $kept $place {*}$numbered] \n]
}

# Run Magic on one cell
proc ital::extract::run_magic {script cell work args} {
    variable watchdog_seconds
    set kit [kit_option $args]
    set layout [ital::kit_path mag -cell $cell -kit $kit]
    set magicrc [ital::kit_path magicrc -kit $kit]
    set magic [auto_execok magic]
    if {$magic eq ""} {
        ital::fail "magic is not installed or not on PATH"
    }
    if {![file readable $script]} {
        ital::fail "cannot read the Magic script $script"
    }

    # Prepare the scratch folder
    set work [file normalize $work]
    file delete -force $work
    file mkdir $work
    set log [file join $work magic.log]
    set kit_ext [file rootname $layout].ext
    set ext_before [file exists $kit_ext]

    # Run Magic
    set saved [array get ::env ITAL_*]
    set here [pwd]
    set ::env(ITAL_CELL) $cell
    set ::env(ITAL_MAG_DIR) [file dirname $layout]
    set ::env(ITAL_OUT_DIR) $work
    cd $work
    try {
        set status [catch {
            exec {*}[ital::watchdog $watchdog_seconds] {*}$magic -dnull -noconsole -rcfile $magicrc \
                [file normalize $script] < /dev/null >& $log
        } - options]
    } finally {
        cd $here
        foreach name {ITAL_CELL ITAL_MAG_DIR ITAL_OUT_DIR} {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }

    # Check what Magic left
    if {!$ext_before && [file exists $kit_ext]} {
        ital::fail "Magic wrote $kit_ext into the kit"
    }
    if {$status && [ital::watchdog_fired [dict get $options -errorcode]]} {
        ital::fail "Magic ran past its watchdog of $watchdog_seconds s on $cell and was killed (log $log)"
    }
    if {$status} {
        set tail [lrange [split [string trim [ital::read_file $log]] \n] end-5 end]
        ital::fail "Magic failed on $cell (log $log):\n[join $tail \n]"
    }
    set netlist [file join $work $cell.spice]
    if {![file exists $netlist] || [file size $netlist] == 0} {
        ital::fail "Magic wrote no netlist for $cell (log $log)"
    }
    return $netlist
}

# Extract one cell
proc ital::extract::cell {cell outfile args} {
    variable script
    set kit [kit_option $args]
    set start [clock milliseconds]
    ital::say "extract $cell"

    set netlist [run_magic $script $cell [ital::build extract work $cell] -kit $kit]
    set text [sort_capacitors [ital::read_file $netlist]]
    set parsed [parse $text]

    # Compare with the kit's subcircuit
    if {[dict get $parsed subckt] ne $cell} {
        ital::fail "Magic named the subcircuit [dict get $parsed subckt], expected $cell"
    }
    port_order $cell [dict get $parsed ports] -kit $kit

    ital::write_file $outfile $text
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    ital::say "wrote $outfile: [llength [dict get $parsed devices]] devices,\
        [llength [dict get $parsed capacitors]] capacitors, $seconds s"
    return $outfile
}

# Check an extracted netlist
proc ital::extract::check {netlist cell ports args} {
    if {[llength $args] != 2 || [lindex $args 0] ne "-outputs"} {
        ital::fail "usage: ital::extract::check NETLIST CELL PORTS -outputs LIST"
    }
    set outputs [lindex $args 1]
    set parsed [parse [ital::read_file $netlist]]
    set where "$cell ($netlist)"

    # Compare name and ports
    if {[dict get $parsed subckt] ne $cell} {
        ital::fail "$where: subcircuit is named [dict get $parsed subckt]"
    }
    set found [lsort -unique [dict get $parsed ports]]
    set expected [lsort -unique $ports]
    set missing {}
    set extra {}
    foreach port $expected {
        if {$port ni $found} {
            lappend missing $port
        }
    }
    foreach port $found {
        if {$port ni $expected} {
            lappend extra $port
        }
    }
    if {[llength $missing] || [llength $extra]} {
        ital::fail "$where: ports differ from the Liberty pins: missing {$missing}, extra {$extra}"
    }
    foreach output $outputs {
        if {$output ni $expected} {
            ital::fail "$where: output $output is not among the ports"
        }
    }

    # Check the device models
    set devices [dict get $parsed devices]
    set foreign {}
    set pmos 0
    set nmos 0
    foreach device $devices {
        set model [dict get $device model]
        if {![string match sky130_fd_pr__* $model]} {
            lappend foreign "[dict get $device name] $model"
            continue
        }
        if {[string match *pfet* $model]} {
            incr pmos
        } elseif {[string match *nfet* $model]} {
            incr nmos
        }
    }
    if {[llength $foreign]} {
        ital::fail "$where: devices outside the sky130_fd_pr models: [join $foreign {, }]"
    }
    if {$pmos == 0 || $nmos == 0} {
        ital::fail "$where: needs at least one pfet and one nfet, found $pmos pfet and $nmos nfet"
    }

    # Collect nets that carry capacitance
    set loaded {}
    foreach capacitor [dict get $parsed capacitors] {
        if {[dict get $capacitor value] > 0} {
            dict set loaded [dict get $capacitor node1] 1
            dict set loaded [dict get $capacitor node2] 1
        }
    }

    # Fail on bare nets
    set nets $outputs
    foreach device $devices {
        foreach net [dict get $device nodes] {
            if {$net ni $expected} {
                lappend nets $net
            }
        }
    }
    set nets [lsort -unique $nets]
    set bare {}
    foreach net $nets {
        if {![dict exists $loaded $net]} {
            lappend bare $net
        }
    }
    if {[llength $bare]} {
        ital::fail "$where: no capacitor above zero on net(s) [join $bare {, }];\
            Magic must run ext2spice lvs before ext2spice cthresh 0"
    }

    return [dict create devices [llength $devices] pmos $pmos nmos $nmos \
        capacitors [llength [dict get $parsed capacitors]] nets [llength $nets]]
}

# Key an extraction by what Magic and the port check read
proc ital::extract::inputs_key {cell args} {
    variable script
    set kit [kit_option $args]
    set root [ital::kit_root $kit]
    set magicrc [ital::kit_path magicrc -kit $kit]
    set name [file tail $root]
    set paths [list [ital::kit_path mag -cell $cell -kit $kit] $magicrc \
        [file join [file dirname $magicrc] $name.tech] [file join [file dirname $magicrc] $name.tcl] \
        [file join $root libs.ref [ital::setting library] spice [ital::setting library].spice] $script]
    foreach path $paths {
        if {![file exists $path]} {
            ital::fail "kit file missing: $path"
        }
    }
    set digests [ital::sha256_files $paths]
    return [ital::sha256_text [list extract $cell $kit [lmap path $paths {dict get $digests $path}] [ital::code_digest]]]
}

# Extract and check each cell
proc ital::extract::run {cells interfaces args} {
    set kit [kit_option $args]
    set summaries {}
    foreach cell $cells {
        if {![dict exists $interfaces $cell ports] || ![dict exists $interfaces $cell outputs]} {
            ital::fail "no ports and outputs given for $cell"
        }
        set netlist [ital::build extracted $cell.spice]

        # Extract again only when the layout, the kit's set-up or the code changed
        set key [inputs_key $cell -kit $kit]
        if {[ital::unchanged extract.$cell $key [list $netlist]]} {
            ital::say "extract $cell: layout and set-up unchanged, kept $netlist"
        } else {
            ital::unstamp extract.$cell
            cell $cell $netlist -kit $kit
            ital::stamp extract.$cell $key
        }
        set summary [check $netlist $cell [dict get $interfaces $cell ports] \
            -outputs [dict get $interfaces $cell outputs]]
        ital::say "checked $cell: [dict get $summary pmos] pfet, [dict get $summary nmos] nfet,\
            [dict get $summary capacitors] capacitors, [dict get $summary nets] nets checked"
        dict set summaries $cell $summary
    }
    return $summaries
}

# Extract one corner's cells
proc ital::extract::corner {corner cells args} {
    set kit [kit_option $args]
    set header [ital::header::load [ital::build header $corner.dict]]
    set interfaces {}
    foreach cell $cells {
        if {![dict exists $header cells $cell]} {
            ital::fail "cell $cell is not in the header of $corner; run ital header with it"
        }
        set interface [dict get $header cells $cell]
        set ports [lmap pg [dict get $interface pg_pins] {ital::liberty::name $pg}]
        set outputs {}
        dict for {pin data} [dict get $interface pins] {
            lappend ports $pin
            if {[dict get $data direction] eq "output"} {
                lappend outputs $pin
            }
        }
        dict set interfaces $cell [dict create ports $ports outputs $outputs]
    }
    set summaries [run $cells $interfaces -kit $kit]

    # Copy netlists into the corner
    foreach cell $cells {
        set copy [ital::build $corner $cell.spice]
        ital::write_file $copy [ital::read_file [ital::build extracted $cell.spice]]
    }
    return $summaries
}
