# ITAL per-instance ageing of the mapped adder: activity, stress, shifts and SDF

namespace eval ital::adder {
    # Seeded random stimulus: a fixed count of input vectors, each held a period, ns
    variable vectors 2000
    variable period 10
    variable seed 1


    # An operating point level must lie within this share of the supply from a rail
    variable rail_share 0.1

    # SDF delays agree with the copies' own when within this, ns. The SDF and
    # OpenSTA's arcs are each rounded to six decimals, so two roundings apart
    # differ by up to 1e-6 and a little more in binary.
    variable sdf_tolerance 1.5e-6

    # Watchdog of one Icarus, ngspice or OpenSTA run, seconds. A run takes a few.
    variable watchdog_seconds 300
}

proc ital::adder::folder {args} {
    return [ital::build adder {*}$args]
}

# Find the adder that ital map mapped to the fresh library
proc ital::adder::mapped {corner} {
    set path [ital::build mapping [ital::write::library_name $corner] adder4.v]
    if {![file exists $path]} {
        ital::fail "no mapped adder at $path; run make mapping first"
    }
    return $path
}

# Read a mapped netlist's module, ports and cell instances
# Returns top, inputs and outputs as {NAME WIDTH} pairs, and instances as
# {INSTANCE CELL {PIN NET ...}} in the file's order.
proc ital::adder::read_netlist {path} {
    set text [ital::read_file $path]
    if {![regexp {(?n)^module\s+(\S+)\s*\(} $text -> top]} {
        ital::fail "$path holds no module"
    }
    set inputs {}
    set outputs {}
    foreach {- direction range name} [regexp -all -inline {(?n)^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\S+);} $text] {
        set width 1
        if {[regexp {\[(\d+):(\d+)\]} $range -> high low]} {
            set width [expr {abs($high - $low) + 1}]
        }
        lappend [expr {$direction eq "input" ? "inputs" : "outputs"}] [list $name $width]
    }
    set instances {}
    foreach {- cell instance body} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
        set pins {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $body] {
            dict set pins $pin [string trim $net]
        }
        if {[dict size $pins] == 0} {
            ital::fail "$path: instance $instance of $cell connects no pin"
        }
        lappend instances [list $instance $cell $pins]
    }
    if {[llength $instances] == 0} {
        ital::fail "$path holds no cell of sky130_fd_sc_hd"
    }
    return [dict create top $top inputs $inputs outputs $outputs instances $instances]
}

# Write a testbench that drives seeded random vectors and dumps a VCD
proc ital::adder::testbench {netlist path vcd} {
    variable vectors
    variable period
    variable seed
    set top [dict get $netlist top]
    set lines [list "// ITAL testbench of $top, written by ital adder: $vectors seeded random vectors of $period ns" \
        "`timescale 1ns/1ps" "module ital_testbench;"]
    set connections {}
    foreach port [dict get $netlist inputs] {
        lassign $port name width
        lappend lines "  reg [expr {$width > 1 ? "\[[expr {$width - 1}]:0\] " : ""}]$name;"
        lappend connections ".$name\($name\)"
    }
    foreach port [dict get $netlist outputs] {
        lassign $port name width
        lappend lines "  wire [expr {$width > 1 ? "\[[expr {$width - 1}]:0\] " : ""}]$name;"
        lappend connections ".$name\($name\)"
    }
    lappend lines "  $top dut([join $connections {, }]);" "  initial begin" \
        "    \$dumpfile(\"$vcd\");" "    \$dumpvars(0, ital_testbench.dut);"

    # Draw each vector in Tcl, so that the stimulus depends on the seed alone
    expr {srand($seed)}
    for {set index 0} {$index < $vectors} {incr index} {
        set assignments {}
        foreach port [dict get $netlist inputs] {
            lassign $port name width
            set value [expr {int(rand() * (2 ** $width))}]
            lappend assignments "$name = $width'd$value;"
        }
        lappend lines "    [expr {$index == 0 ? "" : "#$period "}][join $assignments { }]"
    }
    lappend lines "    #$period \$finish;" "  end" "endmodule"
    ital::write_file $path "[join $lines \n]\n"
}

# Simulate the mapped netlist with the kit's functional models
# Returns the path of its VCD.
proc ital::adder::simulate {corner} {
    variable watchdog_seconds
    set netlist [mapped $corner]
    set work [folder]
    file mkdir $work
    set bench [file join $work testbench.v]
    set vcd [file join $work adder4.vcd]
    set program [file join $work simulation]
    testbench [read_netlist $netlist] $bench $vcd
    set models [list [ital::kit_path primitives] [ital::kit_path verilog]]
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            ital::fail "$tool is missing; install Icarus Verilog"
        }
    }
    file delete $vcd
    set log [file join $work simulation.log]
    set status [catch {exec {*}[ital::watchdog $watchdog_seconds] iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= \
        -o $program $bench $netlist {*}$models > $log 2>@1} message options]
    ital::check_exit iverilog $status $message $options $watchdog_seconds
    set compiled [ital::read_file $log]
    if {[regexp -nocase {warning|error} $compiled]} {
        ital::fail "Icarus Verilog warned compiling $bench; see $log"
    }
    set status [catch {exec {*}[ital::watchdog $watchdog_seconds] vvp -n $program >> $log 2>@1} message options]
    ital::check_exit vvp $status $message $options $watchdog_seconds
    if {![file exists $vcd]} {
        ital::fail "the simulation wrote no VCD at $vcd; see $log"
    }
    ital::say "simulated $netlist with the kit's functional models: [file tail $vcd]"
    return $vcd
}

# Read an instance's input pins and the kit's order of them
proc ital::adder::cell_inputs {header cell} {
    if {![dict exists $header cells $cell]} {
        ital::fail "cell $cell is not in the header"
    }
    set inputs {}
    dict for {pin data} [dict get $header cells $cell pins] {
        if {[dict get $data direction] eq "input"} {
            lappend inputs $pin
        }
    }
    return $inputs
}

# Find each PMOS of a cell with its gate net and geometry
proc ital::adder::pmos {netlist} {
    set text [regsub -all {\n\+} [ital::read_file $netlist] " "]
    set devices {}
    foreach line [split $text \n] {
        set parsed [ital::deck::instance_line $line]
        if {$parsed eq ""} {
            continue
        }
        set words [dict get $parsed words]
        set model [lindex $words [dict get $parsed position]]
        if {![string match sky130_fd_pr__pfet_* $model]} {
            continue
        }
        if {[dict get $parsed position] < 5} {
            ital::fail "$netlist: $line names no drain, gate, source and bulk"
        }
        lappend devices [dict create instance [string tolower [lindex $words 0]] gate [lindex $words 2] \
            model $model w [dict get $parsed parameters w] l [dict get $parsed parameters l]]
    }
    if {[llength $devices] == 0} {
        ital::fail "$netlist has no PMOS"
    }
    return $devices
}

# Find the level of every PMOS gate of a cell at each input vector
# One ngspice deck takes the operating point of every vector, input k of the
# kit's order at bit k of the vector. Returns VECTOR GATE LEVEL, LEVEL 0 or 1.
proc ital::adder::gate_levels {corner cell header} {
    variable rail_share
    variable watchdog_seconds
    set netlist [ital::build extracted $cell.spice]
    if {![file exists $netlist]} {
        ital::fail "no extracted netlist of $cell at $netlist; run ital extract first"
    }
    set settings [ital::corner $corner]
    set vdd [dict get $header numbers voltage]
    set interface [dict get $header cells $cell]
    set inputs [cell_inputs $header $cell]
    set gates [lsort -unique [lmap device [pmos $netlist] {dict get $device gate}]]
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" [ital::read_file $netlist] -> ports]} {
        ital::fail "$netlist has no .subckt $cell line"
    }

    # Render the deck
    set supplies {}
    foreach pg [dict get $interface pg_pins] {
        set name [ital::liberty::name $pg]
        set level [expr {[ital::liberty::attribute $pg pg_type] in {primary_power nwell} ? $vdd : 0}]
        lappend supplies "vsupply_$name $name 0 $level"
    }
    set sources [lmap pin $inputs {string cat "v$pin $pin 0 0"}]
    set body {}
    for {set vector 0} {$vector < 2 ** [llength $inputs]} {incr vector} {
        set bit 0
        foreach pin $inputs {
            lappend body "alter v$pin dc = [expr {($vector >> $bit) & 1 ? $vdd : 0}]"
            incr bit
        }
        lappend body "op"
        foreach gate $gates {
            set node [expr {$gate in $inputs ? $gate : "xdut.$gate"}]
            lappend body "let level = v($node)" "echo \"ital: level $vector $gate \$&level\""
        }
    }
    set text [string map [list @CELL@ $cell @CORNER@ $corner @NETLIST@ $netlist @TEMP@ [dict get $settings temp] \
        @MODELS@ [ital::deck::model_section [ital::kit_path models] [dict get $settings process]] \
        @SUPPLIES@ [join $supplies \n] @INPUTS@ [join $sources \n] @PORTS@ [string trim $ports] \
        @VECTORS@ [join $body \n]] [ital::deck::template levels.sp]]
    set work [folder levels]
    file mkdir $work
    set deck [file join $work $cell.sp]
    ital::write_file $deck $text
    set log [file join $work $cell.log]
    set status [catch {exec {*}[ital::watchdog $watchdog_seconds] env OMP_NUM_THREADS=1 ngspice -b $deck > $log 2>@1} message options]
    ital::check_exit ngspice $status $message $options $watchdog_seconds

    # Read and judge each level
    set text [ital::read_file $log]
    if {![regexp -line {^ital: deck end} $text]} {
        ital::fail "the operating points of $cell did not reach the deck's end; see $log"
    }
    set levels {}
    foreach line [split $text \n] {
        if {[regexp -nocase $ital::run::error_pattern $line]} {
            ital::fail "the operating points of $cell failed: [string trim $line]; see $log"
        }
        if {![regexp {^ital: level (\d+) (\S+) (\S+)$} $line -> vector gate volts]} {
            continue
        }
        if {![ital::finite $volts]} {
            ital::fail "$cell gate $gate at vector $vector is at '$volts', not a voltage; see $log"
        }
        if {$volts <= $rail_share * $vdd} {
            dict set levels $vector $gate 0
        } elseif {$volts >= (1 - $rail_share) * $vdd} {
            dict set levels $vector $gate 1
        } else {
            ital::fail "$cell gate $gate sits at $volts V at vector $vector, between the rails; see $log"
        }
    }
    for {set vector 0} {$vector < 2 ** [llength $inputs]} {incr vector} {
        foreach gate $gates {
            if {![dict exists $levels $vector $gate]} {
                ital::fail "the operating points of $cell give no level of $gate at vector $vector; see $log"
            }
        }
    }
    return $levels
}

# Weigh each PMOS's gate low over an instance's input vectors
# SHARES maps each vector of the instance's inputs, in the kit's order, to
# its share of the simulated time. Returns each PMOS instance's stress.
proc ital::adder::pmos_stress {devices levels shares} {
    set total [tcl::mathop::+ 0.0 {*}[dict values $shares]]
    if {$total <= 0} {
        ital::fail "the instance spends no simulated time at a known input vector"
    }
    set stress {}
    foreach device $devices {
        set low 0.0
        dict for {vector share} $shares {
            if {![dict exists $levels $vector [dict get $device gate]]} {
                ital::fail "no level of gate [dict get $device gate] at vector $vector"
            }
            if {[dict get $levels $vector [dict get $device gate]] == 0} {
                set low [expr {$low + $share}]
            }
        }
        dict set stress [dict get $device instance] [expr {$low / $total}]
    }
    return $stress
}

# Take an instance's shift as the largest of its PMOS shifts
proc ital::adder::instance_shift {shifts} {
    if {[dict size $shifts] == 0} {
        ital::fail "an instance with no PMOS shift"
    }
    return [tcl::mathfunc::max {*}[dict values $shifts]]
}

# Measure the stress of every PMOS of every instance from the VCD
# Returns INSTANCE {cell CELL inputs {PIN LOW} unknown SHARE pmos {DEVICE STRESS}}.
proc ital::adder::stress {corner vcd} {
    set header [ital::header::load [ital::build header $corner.dict]]
    set netlist [read_netlist [mapped $corner]]
    set activity [ital::activity::read_vcd $vcd]
    set scope ital_testbench.dut
    set levels {}
    set result {}
    foreach entry [dict get $netlist instances] {
        lassign $entry instance cell pins
        if {![dict exists $levels $cell]} {
            dict set levels $cell [gate_levels $corner $cell $header]
        }
        set inputs [cell_inputs $header $cell]
        set names [lmap pin $inputs {string cat $scope . $instance . $pin}]
        set lows {}
        foreach pin $inputs name $names {
            dict set lows $pin [dict get [ital::activity::low_fraction $activity $name] low]
        }
        set combined [ital::activity::combination_shares $activity $names]
        set unknown [dict get $combined unknown]

        # Number each combination as a vector, the first input at bit 0
        set shares {}
        dict for {combination share} [dict get $combined shares] {
            set vector 0
            set bit 0
            foreach level [split $combination ""] {
                set vector [expr {$vector | ($level << $bit)}]
                incr bit
            }
            dict set shares $vector $share
        }
        set devices [pmos [ital::build extracted $cell.spice]]
        dict set result $instance [dict create cell $cell inputs $lows unknown $unknown \
            pmos [pmos_stress $devices [dict get $levels $cell] $shares] \
            gates [dict create {*}[concat {*}[lmap device $devices {list [dict get $device instance] [dict get $device gate]}]]]]
    }
    return $result
}

# Give every PMOS its shift under a mission, and each instance the largest
# Returns INSTANCE {shift MV pmos {DEVICE MV}}. The shifts of one stress
# probability are computed once, and each is rounded to 0.1 mV so that the
# copies and the transistor-level deck take the same value and the deck's
# offsets are calibrated once for each.
proc ital::adder::shifts {stress mission coefficients} {
    set memo {}
    set result {}
    dict for {instance entry} $stress {
        set shifts {}
        dict for {device probability} [dict get $entry pmos] {
            set key [format %.12g $probability]
            if {![dict exists $memo $key]} {
                dict set memo $key [rounded [dict get [ital::nbti::run $mission $coefficients -probability $probability] shift]]
            }
            dict set shifts $device [dict get $memo $key]
        }
        dict set result $instance [dict create shift [instance_shift $shifts] pmos $shifts]
    }
    return $result
}

# Round a shift to 0.1 mV
proc ital::adder::rounded {shift} {
    return [expr {round(10.0 * $shift) / 10.0}]
}

# Give every PMOS one shift
proc ital::adder::uniform_shifts {stress shift} {
    dict map {instance entry} $stress {
        dict create shift $shift pmos [dict map {device value} [dict get $entry pmos] {set shift}]
    }
}

# Name an instance's copy of its cell
proc ital::adder::copy_name {cell instance} {
    return ${cell}__[regsub -all {[^A-Za-z0-9_]} $instance _]
}

# Write the library of every instance's copy at its shift, and the netlist
# whose instances use their copies
# A copy at no shift is the fresh cell itself, so that the SDF of no shift
# gives the fresh library's delays. Returns the paths of both.
proc ital::adder::copies {corner shifts name} {
    set netlist [read_netlist [mapped $corner]]
    set summaries {}
    foreach entry [dict get $netlist instances] {
        lassign $entry instance cell
        set shift [dict get $shifts $instance shift]
        if {$shift == 0} {
            set summary [ital::char::load $corner $cell]
        } else {
            set summary [ital::scale::summary $corner $cell $shift]
        }
        dict set summary copy [copy_name $cell $instance]
        lappend summaries $summary
    }
    set library [folder $name copies.lib]
    ital::write::library $corner adder4_$name $summaries \
        "Generated by bin/ital adder: each instance of the mapped adder4 aged at its own PMOS threshold shift, $name" \
        -path $library -split 0

    # Point each instance at its copy
    set copied [folder $name copies.v]
    ital::write_file $copied [point [mapped $corner]]
    return [list $library $copied]
}

# Point each instance of a mapped netlist at its copy
# Returns the netlist's text with each instance's cell renamed.
proc ital::adder::point {path} {
    set cells [dict create {*}[concat {*}[lmap entry [dict get [read_netlist $path] instances] {lrange $entry 0 1}]]]
    set lines {}
    set pointed 0
    foreach line [split [ital::read_file $path] \n] {
        if {[regexp {^(\s*)(\S+)(\s+)(\S+)(\s*\(.*)$} $line -> indent cell space instance rest]
                && [dict exists $cells $instance] && [dict get $cells $instance] eq $cell} {
            set line "$indent[copy_name $cell $instance]$space$instance$rest"
            incr pointed
        }
        lappend lines $line
    }
    if {$pointed != [dict size $cells]} {
        ital::fail "$path: [expr {[dict size $cells] - $pointed}] instances do not start a line with their cell"
    }
    return [join $lines \n]
}

# Run OpenSTA's SDF script in MODE and return what it wrote
# Any warning or error of OpenSTA fails the run.
proc ital::adder::sta_run {mode library netlist top sdf work {throughs {}}} {
    variable candidates
    variable watchdog_seconds
    file mkdir $work
    set output [file join $work $mode.txt]
    set driver [file join $work $mode.tcl]
    set slew [lindex [lsort -real [smallest_slews $library]] 0]
    ital::write_file $driver [join [list \
        "# ITAL driver of sta/sdf.tcl, written by ital adder" \
        [list set mode $mode] [list set library $library] [list set netlist $netlist] [list set top $top] \
        [list set sdf $sdf] [list set output $output] [list set slew $slew] [list set paths $candidates] \
        [list set throughs $throughs] \
        [list source [file join $ital::root sta sdf.tcl]]] \n]\n
    set log [file join $work $mode.log]
    file delete $output
    set status [catch {exec {*}[ital::watchdog $watchdog_seconds] sta -no_init -no_splash -exit $driver > $log 2>@1} message options]
    ital::check_exit sta $status $message $options $watchdog_seconds
    set text [ital::read_file $log]
    if {[regexp -line -nocase {^.*\m(warning|error)\M.*$} $text line]} {
        ital::fail "OpenSTA reported in $mode mode: [string trim $line]; see $log"
    }
    if {$mode eq "write"} {
        return ""
    }
    if {![file exists $output]} {
        ital::fail "OpenSTA wrote no $output; see $log"
    }
    set written [ital::read_file $output]
    if {![regexp -line {^end of timing$} $written]} {
        ital::fail "OpenSTA's $mode run did not finish its output; see $log"
    }
    return $written
}

# Take the smallest slew of each table of a library's cells
# The templates and the driver waveform before the first cell are left out.
proc ital::adder::smallest_slews {path} {
    set text [ital::read_file $path]
    set first [string first "cell (" $text]
    if {$first < 0} {
        ital::fail "$path has no cell"
    }
    set text [string range $text $first end]
    set slews {}
    foreach {- values} [regexp -all -inline {index_1\s*\(\s*"([^"]*)"} $text] {
        lappend slews [lindex [split $values ,] 0]
    }
    if {[llength $slews] == 0} {
        ital::fail "$path has no table index"
    }
    return [lmap value $slews {string trim $value}]
}

# Split what the SDF script wrote into its records, each a Tcl list, as the
# text of a report spans many lines
proc ital::adder::records {text} {
    set records {}
    set record ""
    foreach line [split $text \n] {
        append record $line \n
        if {[info complete $record]} {
            if {[string trim $record] ne ""} {
                lappend records [string trim $record]
            }
            set record ""
        }
    }
    if {[string trim $record] ne ""} {
        ital::fail "OpenSTA's output ends inside a record: [string range $record 0 80]"
    }
    return $records
}

# Read the edges that the SDF script wrote
# Returns INSTANCE {FROM TO SENSE} {RISE FALL}.
proc ital::adder::read_edges {text} {
    set edges {}
    foreach record [records $text] {
        if {[lindex $record 0] ne "edge"} {
            continue
        }
        lassign $record - instance from to sense rise fall
        foreach value [list $rise $fall] {
            if {![ital::finite $value]} {
                ital::fail "OpenSTA gave $instance $from to $to a delay of '$value'"
            }
        }
        dict set edges $instance [list $from $to $sense] [list $rise $fall]
    }
    if {[dict size $edges] == 0} {
        ital::fail "OpenSTA wrote no timing arc"
    }
    return $edges
}

# Take the largest value of an SDF triple such as (0.1::0.2)
proc ital::adder::triple_max {text} {
    set values [lmap value [split [string trim $text ()] :] {expr {$value eq "" ? [continue] : $value}}]
    if {[llength $values] == 0 || ![ital::finite [lindex $values end]]} {
        ital::fail "an SDF delay of '$text', not a number"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Rewrite OpenSTA's SDF for the original netlist
# Each CELLTYPE goes back to the original cell, as read_sdf warns when it
# differs from the netlist's. An input with both senses gets edge-qualified
# IOPATHs, as an IOPATH with no edge applies to both timing groups and the
# last one read wins: the rising input takes the positive arc's rise and the
# negative arc's fall, the falling input the other two. write_sdf does not
# say which of the two IOPATHs is which sense, so each pair is matched to the
# EDGES of the copies, INSTANCE {FROM TO SENSE} {RISE FALL} from OpenSTA.
proc ital::adder::rewrite {sdf edges originals} {
    variable sdf_tolerance
    set lines {}
    set copy ""
    set instance ""
    set pending {}
    foreach line [split [ital::read_file $sdf] \n] {
        if {[regexp {^(\s*\(CELLTYPE ")([^"]+)("\)\s*)$} $line -> before name after]} {
            set copy $name
            if {[dict exists $originals $name]} {
                set line "$before[dict get $originals $name]$after"
            }
            lappend lines $line
            continue
        }
        if {[regexp {^\s*\(INSTANCE\s+(\S+)\)\s*$} $line -> instance]} {
            lappend lines $line
            continue
        }
        if {[regexp {^(\s*)\(IOPATH (\S+) (\S+) (\([^()]*\)) (\([^()]*\))\)\s*$} $line -> indent from to rise fall]} {
            set both [expr {[dict exists $edges $instance [list $from $to positive_unate]]
                && [dict exists $edges $instance [list $from $to negative_unate]]}]
            if {!$both} {
                lappend lines $line
                continue
            }
            dict lappend pending [list $from $to] [list $rise $fall]
            if {[llength [dict get $pending [list $from $to]]] < 2} {
                continue
            }

            # Match the pair to the senses
            lassign [dict get $pending [list $from $to]] first second
            set positive [dict get $edges $instance [list $from $to positive_unate]]
            set negative [dict get $edges $instance [list $from $to negative_unate]]
            set order ""
            foreach {candidate one other} [list {positive negative} $first $second {negative positive} $second $first] {
                set apart 0.0
                foreach pair [list $one $other] known [list $positive $negative] {
                    foreach value $pair delay $known {
                        set apart [expr {max($apart, abs([triple_max $value] - $delay))}]
                    }
                }
                if {$apart <= $sdf_tolerance} {
                    set order $candidate
                    break
                }
            }
            if {$order eq ""} {
                ital::fail "$instance ($copy): the IOPATHs from $from to $to match neither sense of the copy's arcs"
            }
            if {$order eq "positive negative"} {
                lassign $first positive_rise positive_fall
                lassign $second negative_rise negative_fall
            } else {
                lassign $second positive_rise positive_fall
                lassign $first negative_rise negative_fall
            }
            lappend lines "${indent}(IOPATH (posedge $from) $to $positive_rise $negative_fall)" \
                "${indent}(IOPATH (negedge $from) $to $negative_rise $positive_fall)"
            dict unset pending [list $from $to]
            continue
        }
        if {[dict size $pending] > 0} {
            lassign [lindex [dict keys $pending] 0] from to
            ital::fail "$sdf gives $instance ($copy) one IOPATH only from $from to $to"
        }
        lappend lines $line
    }
    ital::write_file $sdf [join $lines \n]
}

# Read OpenSTA's report of the longest paths
# Returns a list of {start END end END arrival NS points {{PIN EDGE SLEW DELAY
# TIME CELL LOAD} ...}}, LOAD on an output pin only and empty on an input pin.
proc ital::adder::read_paths {text} {
    set paths {}
    set path {}
    foreach line [split $text \n] {
        if {[regexp {^Startpoint: (\S+)} $line -> start]} {
            set path [dict create start $start points {}]
        } elseif {[regexp {^Endpoint: (\S+)} $line -> end]} {
            dict set path end $end
        } elseif {[regexp {^\s*(?:(\S+)\s+)?(\S+)\s+(\S+)\s+(\S+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$} $line -> load slew delay time edge pin cell]} {
            if {$path eq "" || $cell in {in out}} {
                continue
            }
            dict lappend path points [list $pin [expr {$edge eq "^" ? "rise" : "fall"}] $slew $delay $time $cell $load]
        } elseif {[regexp {^\s*(\S+)\s+data arrival time} $line -> arrival]} {
            # Skip the slack section's repeat, which is negated
            if {$path eq ""} {
                continue
            }
            if {![ital::finite $arrival] || ![dict exists $path end]} {
                ital::fail "OpenSTA's path report has an arrival time out of place: $line"
            }
            dict set path arrival $arrival
            lappend paths $path
            set path {}
        }
    }
    if {[llength $paths] == 0} {
        ital::fail "OpenSTA's path report holds no path"
    }
    return $paths
}

# Check that the SDF annotated every cell arc
proc ital::adder::check_annotation {text name} {
    if {![regexp -line {^\s*cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $text -> total annotated missing]} {
        ital::fail "OpenSTA's annotation report of $name has no line of cell arcs"
    }
    if {$missing != 0 || $annotated != $total || $total == 0} {
        ital::fail "the SDF of $name leaves $missing of $total cell arcs unannotated:\n[string trim $text]"
    }
    return $total
}

# Write, rewrite and read back the SDF of one set of instance shifts
# Returns the paths read back and the count of annotated arcs.
proc ital::adder::sdf {corner shifts name} {
    lassign [copies $corner $shifts $name] library netlist
    set originals {}
    foreach entry [dict get [read_netlist [mapped $corner]] instances] {
        lassign $entry instance cell
        dict set originals [copy_name $cell $instance] $cell
    }
    set result [annotate $library $netlist [ital::write::path $corner] [mapped $corner] \
        $originals [folder adder4.$name.sdf] [folder $name]]
    ital::say "SDF of $name: [dict get $result arcs] cell arcs annotated and read back equal,\
        longest path [format %.4f [dict get [lindex [dict get $result paths] 0] arrival]] ns"
    return $result
}

# Write the SDF of the copies, rewrite it for the original netlist and read it back
# COPIES and COPIED are the copies' library and netlist, LIBRARY and NETLIST
# the originals, and ORIGINALS maps each copy to its original cell. Every arc
# of every instance must read back the copy's delays.
proc ital::adder::annotate {copies copied library netlist originals sdf work} {
    set top [dict get [read_netlist $netlist] top]
    sta_run write $copies $copied $top $sdf $work
    set expected [read_edges [sta_run edges $copies $copied $top $sdf $work]]
    rewrite $sdf $expected $originals

    # Read it on the original netlist with the original library
    set read [sta_run read $library $netlist $top $sdf $work]
    set annotated ""
    set paths {}
    foreach record [records $read] {
        switch -- [lindex $record 0] {
            annotation { set annotated [check_annotation [lindex $record 1] [file tail $sdf]] }
            paths { set paths [read_paths [lindex $record 1]] }
        }
    }
    if {$annotated eq ""} {
        ital::fail "OpenSTA gave no annotation report of [file tail $sdf]"
    }
    if {[llength $paths] == 0} {
        ital::fail "OpenSTA gave no path of [file tail $sdf]"
    }

    set edges [read_edges $read]
    compare_edges $expected $edges [file tail $sdf]
    return [dict create sdf $sdf paths $paths arcs $annotated edges $edges]
}

# Compare every arc read back with the copy's
proc ital::adder::compare_edges {expected edges name} {
    variable sdf_tolerance
    dict for {instance arcs} $expected {
        dict for {arc delays} $arcs {
            if {![dict exists $edges $instance $arc]} {
                ital::fail "$instance has no arc [join $arc { }] after $name is read"
            }
            foreach copy $delays read_back [dict get $edges $instance $arc] edge {rise fall} {
                if {abs($copy - $read_back) > $sdf_tolerance} {
                    ital::fail "$instance [join $arc { }] $edge: $name reads back $read_back ns against the copy's $copy ns"
                }
            }
        }
    }
}

# Set every PMOS of the stress to one probability
proc ital::adder::uniform {stress probability} {
    dict map {instance entry} $stress {
        dict set entry pmos [dict map {device value} [dict get $entry pmos] {set probability}]
    }
}

# Give every instance no shift
proc ital::adder::unaged {stress} {
    dict map {instance entry} $stress {
        dict create shift 0.0 pmos [dict map {device value} [dict get $entry pmos] {expr {0.0}}]
    }
}

# Age the adder under every shipped mission and its static worst case, at no
# shift and at the aged libraries' shifts on every instance, and time the
# longest paths of all but the worst cases at transistor level
# Returns the stress and, for each case, its shifts, SDF readback and timing.
proc ital::adder::run {corner args} {
    set options [dict merge {-missions "" -jobs 1} $args]
    set missions [dict get $options -missions]
    if {$missions eq ""} {
        set missions [ital::nbti::shipped]
    }
    set vcd [simulate $corner]
    set stress [stress $corner $vcd]
    ital::say "stress of [tcl::mathop::+ {*}[lmap {instance entry} $stress {dict size [dict get $entry pmos]}]] PMOS of [dict size $stress] instances from [file tail $vcd]"

    # Write and read back each case's SDF
    set cases {}
    set shifts [unaged $stress]
    dict set cases fresh [dict create title "no shift" shifts $shifts gate 1 readback [sdf $corner $shifts fresh]]
    foreach shift {60 150} gate {1 0} {
        set name dvth[format %03d $shift]
        set shifts [uniform_shifts $stress [expr {double($shift)}]]
        dict set cases $name [dict create title "$shift mV on every instance" shifts $shifts gate $gate \
            readback [sdf $corner $shifts $name]]
    }
    foreach path $missions {
        set mission [ital::nbti::mission $path]
        set coefficients [ital::nbti::coefficients [ital::nbti::coefficient_path $mission ""]]
        set name [file rootname [file tail $path]]
        set shifts [shifts $stress $mission $coefficients]
        dict set cases $name [dict create title "the mission $name" mission $name gate 1 devices 1 \
            shifts $shifts readback [sdf $corner $shifts $name]]
        set worst [ital::nbti::worst_case $mission]
        set shifts [shifts [uniform $stress 1.0] $worst $coefficients]
        dict set cases ${name}_worst [dict create title "the static worst case of $name" mission $name \
            shifts $shifts readback [sdf $corner $shifts ${name}_worst]]
    }

    # Sum the fresh longest path's arcs from their tables
    set longest [lindex [dict get $cases fresh readback paths] 0]
    set library [ital::liberty::read [ital::write::path $corner]]
    set stage_sum [dict create path "[dict get $longest start] to [dict get $longest end]" \
        sum [stage_sum $library $longest] arrival [dict get $longest arrival]]

    set cases [time_paths $corner $cases [dict get $options -jobs]]
    return [dict create vcd $vcd stress $stress cases $cases stage_sum $stage_sum]
}

# Find the timed paths of a case: the longest candidates that a vector sensitises
# Returns a list of dicts of number, start, end, and for each edge of the
# start its path report and levels.
proc ital::adder::timed_paths {corner header netlist name readback} {
    variable candidates
    variable timed
    set reported [lrange [dict get $readback paths] 0 [expr {$candidates - 1}]]
    set throughs [lmap path $reported {
        list [dict get $path start] [dict get $path end] [lmap point [dict get $path points] {lindex $point 0}]
    }]
    set reports {}
    foreach record [records [sta_run through [ital::write::path $corner] [mapped $corner] \
            [dict get $netlist top] [dict get $readback sdf] [folder $name] $throughs]] {
        if {[lindex $record 0] eq "through"} {
            lassign $record - index edge text
            dict set reports $index $edge [lindex [read_paths $text] 0]
        }
    }
    set chosen {}
    set false {}
    for {set index 0} {$index < [llength $reported] && [llength $chosen] < $timed} {incr index} {
        set entry [dict create number [expr {[llength $chosen] + 1}] \
            start [dict get [lindex $reported $index] start] end [dict get [lindex $reported $index] end]]
        set sensitised 1
        foreach edge {rise fall} {
            if {![dict exists $reports $index $edge]} {
                ital::fail "OpenSTA gave no $edge path through candidate [expr {$index + 1}] of $name"
            }
            set report [dict get $reports $index $edge]
            set vector [sensitise $netlist $header $report]
            if {$vector eq ""} {
                set sensitised 0
                break
            }
            dict set entry $edge [dict create path $report levels [dict get $vector levels]]
        }
        if {$sensitised} {
            lappend chosen $entry
        } else {
            lappend false "[dict get $entry start] to [dict get $entry end]"
        }
    }
    if {[llength $chosen] < $timed} {
        ital::fail "$name: only [llength $chosen] of OpenSTA's $candidates longest paths are sensitised by an input vector"
    }
    return [dict create paths $chosen false $false]
}

# List one case's runs of the deck
proc ital::adder::runs {name paths} {
    set runs {}
    foreach entry $paths {
        foreach edge {rise fall} {
            set path [dict get $entry $edge path]
            lappend runs [dict create label $name.p[dict get $entry number].$edge \
                start [dict get $path start] edge $edge end [dict get $path end] \
                end_edge [lindex [dict get $path points] end 1] levels [dict get $entry $edge levels] \
                expected [dict get $path arrival] slew [lindex [dict get $path points] 0 2]]
        }
    }
    return $runs
}

# Give every PMOS of a case its shift in the deck
# With DEVICES each PMOS takes its own shift, else its instance's.
proc ital::adder::device_shifts {shifts devices} {
    dict map {instance entry} $shifts {
        if {$devices} {
            dict get $entry pmos
        } else {
            set shift [dict get $entry shift]
            dict map {device value} [dict get $entry pmos] {set shift}
        }
    }
}

# Time each case's paths in decks of whole cases, JOBS at once, and set
# them beside the SDF's
proc ital::adder::time_paths {corner cases jobs} {
    set header [ital::header::load [ital::build header $corner.dict]]
    set netlist [read_netlist [mapped $corner]]
    set deck_cases {}
    set shifts {}
    dict for {name case} $cases {
        if {![dict exists $case gate]} {
            continue
        }
        set selection [timed_paths $corner $header $netlist $name [dict get $case readback]]
        dict set cases $name timing $selection
        if {[llength [dict get $selection false]] > 0} {
            ital::say "$name: no input vector sensitises [join [dict get $selection false] {, }], so it is not timed"
        }
        set variants [list $name 0]
        if {[dict exists $case devices]} {
            lappend variants ${name}_devices 1
        }
        foreach {label devices} $variants {
            set aged [device_shifts [dict get $case shifts] $devices]
            lappend deck_cases [dict create name $label shifts $aged runs [runs $label [dict get $selection paths]]]
            dict for {instance values} $aged {
                lappend shifts {*}[dict values $values]
            }
        }
    }
    set cells [lsort -unique [lmap entry [dict get $netlist instances] {lindex $entry 1}]]
    set delays [run_decks $corner $header $netlist $deck_cases [offsets $corner $cells $shifts] $jobs]

    # Set the deck beside the SDF
    dict for {name case} $cases {
        if {![dict exists $case timing]} {
            continue
        }
        set rows {}
        foreach entry [dict get $case timing paths] {
            set row [dict create number [dict get $entry number] start [dict get $entry start] end [dict get $entry end]]
            foreach edge {rise fall} {
                dict set row sdf_$edge [dict get $entry $edge path arrival]
                dict set row deck_$edge [dict get $delays $name.p[dict get $entry number].$edge]
                if {[dict exists $case devices]} {
                    dict set row devices_$edge [dict get $delays ${name}_devices.p[dict get $entry number].$edge]
                }
            }
            dict set row error [path_error [dict get $row sdf_rise] [dict get $row deck_rise] \
                [dict get $row sdf_fall] [dict get $row deck_fall]]
            lappend rows $row
        }
        dict set cases $name timing rows $rows
    }
    return $cases
}

# Judge the timed paths and the table sum
# A case with a gate fails on any path beyond the bound. The other case, on
# every instance at 150 mV beyond the fitted range, must stand on
# signoff/pending by its key exactly when a path misses, and a miss leaves its
# SDF out of build/adder/. Returns the problems.
proc ital::adder::judge {result pending} {
    variable path_bound
    set problems {}
    set stage_sum [dict get $result stage_sum]
    if {abs([dict get $stage_sum sum] - [dict get $stage_sum arrival]) > 0.001} {
        lappend problems "the fresh library's arc delays along [dict get $stage_sum path] sum to [format %.6f [dict get $stage_sum sum]] ns, but OpenSTA reports [dict get $stage_sum arrival] ns"
    }
    set rows [lmap row [ital::char::pending_rows $pending] {lindex $row 0}]
    dict for {name case} [dict get $result cases] {
        if {![dict exists $case timing rows]} {
            continue
        }
        set misses {}
        foreach row [dict get $case timing rows] {
            if {abs([dict get $row error]) > $path_bound} {
                lappend misses [format "path %d, %s to %s, %+.2f%%" [dict get $row number] \
                    [dict get $row start] [dict get $row end] [dict get $row error]]
            }
        }
        set key [pending_key $name]
        if {[dict get $case gate]} {
            foreach miss $misses {
                lappend problems "[dict get $case title]: $miss against the deck, beyond the bound of ${path_bound}%"
            }
        } elseif {[llength $misses] > 0} {
            file delete [dict get $case readback sdf]
            if {$key ni $rows} {
                lappend problems "[dict get $case title] misses, so its SDF is left out; add the row $key to $pending with its errors: [join $misses {; }]"
            }
        } elseif {$key in $rows} {
            lappend problems "[dict get $case title] meets the bound on every timed path, so the row $key leaves $pending"
        }
    }
    return $problems
}

# Key the pending row of a case beyond the fitted range
proc ital::adder::pending_key {name} {
    return ital:adder:adder4/$name
}

# Tabulate each instance's stress and shifts
proc ital::adder::stress_table {stress cases} {
    set header [list instance cell {input low fractions} {PMOS stress} {share at x or z}]
    set aged [lmap {name case} $cases {expr {[dict exists $case mission] ? $name : [continue]}}]
    foreach name $aged {
        lappend header "shift, $name, mV"
    }
    set rows {}
    dict for {instance entry} $stress {
        set lows [join [lmap {pin low} [dict get $entry inputs] {format "%s %.3f" $pin $low}] ", "]
        set stresses [join [lmap {device value} [dict get $entry pmos] {format "%s %.3f" $device $value}] ", "]
        set row [list $instance [string map {sky130_fd_sc_hd__ {}} [dict get $entry cell]] $lows $stresses \
            [format %.3f [dict get $entry unknown]]]
        foreach name $aged {
            lappend row [format %.2f [dict get $cases $name shifts $instance shift]]
        }
        lappend rows $row
    }
    return [ital::report::table $header $rows]
}

# Tabulate the longest paths fresh and aged
# Returns the table and each case's increase of its longest path.
proc ital::adder::path_table {cases} {
    set fresh [dict get $cases fresh readback paths]
    set rows {}
    set increases {}
    dict for {name case} $cases {
        set index 0
        foreach timed [lrange [dict get $case readback paths] 0 2] {
            set base [lindex $fresh $index]
            set same [expr {[dict get $base start] eq [dict get $timed start] && [dict get $base end] eq [dict get $timed end]}]
            set increase [expr {[dict get $timed arrival] - [dict get $base arrival]}]
            lappend rows [list [dict get $case title] [expr {$index + 1}] "[dict get $timed start] to [dict get $timed end]" \
                [format %.4f [dict get $timed arrival]] [if {$name eq "fresh"} {string cat} {format %+.4f $increase}] \
                [expr {$same ? "" : "a path of other ends than the fresh one"}]]
            if {$index == 0} {
                dict set increases $name $increase
            }
            incr index
        }
    }
    set table [ital::report::table {case {rank} path {delay, ns} {increase over no shift, ns} note} $rows]
    return [list $table $increases]
}

# Tabulate each mission's increase against its static worst case's
proc ital::adder::ratio_table {cases increases} {
    set missions [lsort -unique [lmap {name entry} $cases {expr {[dict exists $entry mission] ? [dict get $entry mission] : [continue]}}]]
    set rows {}
    foreach mission $missions {
        set aged [dict get $increases $mission]
        set worst [dict get $increases ${mission}_worst]
        lappend rows [list $mission [format %.4f $aged] [format %.4f $worst] \
            [if {$aged > 0} {format %.2f [expr {$worst / $aged}]} {string cat "none, as the mission ages nothing"}] 2.7]
    }
    return [ital::report::table {mission {mission's increase, ns} {worst case's increase, ns} {worst case over mission} {thesis}} $rows]
}

# Tabulate the timed paths against the deck, and the deck at each PMOS's own shift
# Returns the two tables.
proc ital::adder::timed_tables {cases} {
    variable path_bound
    set timed_rows {}
    set device_rows {}
    dict for {name case} $cases {
        if {![dict exists $case timing rows]} {
            continue
        }
        foreach row [dict get $case timing rows] {
            set within [expr {abs([dict get $row error]) <= $path_bound}]
            lappend timed_rows [list [dict get $case title] [dict get $row number] "[dict get $row start] to [dict get $row end]" \
                {*}[lmap key {sdf_rise deck_rise sdf_fall deck_fall} {format %.4f [dict get $row $key]}] \
                [format %+.2f [dict get $row error]] \
                [expr {[dict get $case gate] ? ($within ? "within" : "beyond, fails") : ($within ? "within, not gated" : "beyond, listed in signoff/pending")}]]
            if {[dict exists $row devices_rise]} {
                set adds [larger_error \
                    [expr {100.0 * ([dict get $row deck_rise] - [dict get $row devices_rise]) / [dict get $row devices_rise]}] \
                    [expr {100.0 * ([dict get $row deck_fall] - [dict get $row devices_fall]) / [dict get $row devices_fall]}]]
                set against [path_error [dict get $row sdf_rise] [dict get $row devices_rise] \
                    [dict get $row sdf_fall] [dict get $row devices_fall]]
                lappend device_rows [list [dict get $case title] [dict get $row number] "[dict get $row start] to [dict get $row end]" \
                    {*}[lmap key {deck_rise devices_rise deck_fall devices_fall} {format %.4f [dict get $row $key]}] \
                    [format %+.2f $adds] [format %+.2f $against]]
            }
        }
        foreach false [dict get $case timing false] {
            lappend timed_rows [list [dict get $case title] "" $false "" "" "" "" "" "no input vector sensitises it, so it is not timed"]
        }
    }
    return [list \
        [ital::report::table {case path {start to end} {SDF rise, ns} {deck rise, ns} {SDF fall, ns} {deck fall, ns} {error, %} verdict} $timed_rows] \
        [ital::report::table {case path {start to end} {largest rise, ns} {own rise, ns} {largest fall, ns} {own fall, ns} {largest adds, %} {SDF over own, %}} $device_rows]]
}

# Write the adder's ageing report
proc ital::adder::report {result path command} {
    variable vectors
    variable period
    variable seed
    variable path_bound
    set commit [string trim [exec git -C $ital::root rev-parse --short HEAD]]
    set cases [dict get $result cases]
    set stress_table [stress_table [dict get $result stress] $cases]
    lassign [path_table $cases] path_table increases
    set ratio_table [ratio_table $cases $increases]
    lassign [timed_tables $cases] timed_table device_table
    set stage_sum [dict get $result stage_sum]

    set text "# Per-instance ageing of the mapped adder at tt_025C_1v80

This file is generated by `$command` (tcl/design/adder.tcl) and is rewritten with each such run.

## Run

The figures come from `$command` at commit $commit, run on [clock format [clock seconds] -format %Y-%m-%d -gmt 1].

## Method

Icarus Verilog simulated the adder that `ital map` mapped to the fresh library, with the kit's functional models, under $vectors random input vectors of $period ns drawn with the seed $seed. The stress of a PMOS is the share of the simulated time its gate is low, out of the time at which every input of its instance is at 0 or 1, and the table gives the share of time at x or z. A gate on an input pin takes that pin's low share from the VCD, and a gate on an internal net takes the net's level at each input vector from ngspice operating points of the extracted cell, weighted by the share of time the instance's inputs spend at that vector. Each PMOS takes its shift from the NBTI model under the mission at its own stress, and each instance the largest of its PMOS shifts. The static worst case of a mission puts every PMOS at a stress probability of 1 at the mission's highest temperature with no off time. Each instance's copy of its cell at its shift, scaled from the fitted lines, gave OpenSTA the SDF, which the original netlist with the fresh library then read back with every cell arc annotated.

## Stress and shift of each instance

$stress_table

## Longest paths

$path_table

## Worst case against the mission

The ageing-abstraction thesis, Conclusion, finds the realistic delay increase of its 4-bit adder 2.7 times smaller than the static worst case's. The table sets the ratio of the worst case's increase of the longest path to the mission's beside that figure, for comparison and not as a gate.

$ratio_table

## Timed paths against the transistor-level deck

One ngspice deck of the whole adder, built from the extracted cell netlists with no parasitics beyond theirs and no load on the outputs, times the three longest paths of each case that an input vector sensitises. Every PMOS of an instance runs at the calibrated offset of the instance's shift, and every altered delvto is echoed and checked. The path's start switches with the library's driver ramp at the slew OpenSTA assumes there, the other inputs hold the first vector under which every pin of the path switches as OpenSTA's report has it, and the delay runs from the start's threshold crossing to the end's last one. Each path runs from both edges of its start, and the error is the larger of the two, of the SDF's delay over the deck's. The bound is ${path_bound}% over a whole timed path. It gates no shift, 60 mV everywhere and each mission, and at 150 mV everywhere, beyond the fitted range, a miss leaves that SDF out and stands on signoff/pending.

$timed_table

## Each PMOS at its own shift

A second case of the deck gives each PMOS the shift of its own stress rather than its instance's largest. The last two columns are what the instance's largest adds to the path's delay and the error of the SDF's delay against this case, each the larger of the two edges, reported and not gated.

$device_table

## Second computation of the fresh longest path

The arc delays along the longest path at no shift, each read from the fresh library's table at the slew and load that OpenSTA reports for its stage, sum to [format %.6f [dict get $stage_sum sum]] ns against OpenSTA's [dict get $stage_sum arrival] ns for [dict get $stage_sum path], [format %.3f [expr {1000.0 * ([dict get $stage_sum sum] - [dict get $stage_sum arrival])}]] ps apart. They must agree within 1 ps.
"
    ital::write_file $path $text
    return $path
}
