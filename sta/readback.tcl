# ITAL readback of a library through OpenSTA
#
# Set by the driver: library, netlist, plan and output. The plan comes from
# ital::readback::plan. Every figure is printed with 10 digits.

read_liberty $library
read_verilog $netlist
link_design top
source $plan

set channel [open $output w]

proc section {title} {
    puts $::channel "== $title"
}

# Keep the lines of report_dcalc that give the arc and the figures at the point
# A probe that finds no arc says so, as its table was not read
proc dcalc {from to} {
    sta::redirect_string_begin
    report_dcalc -from $from -to $to -digits 10
    set text [sta::redirect_string_end]
    set arcs 0
    foreach line [split $text \n] {
        if {[regexp {^(Cell|Arc sense|Arc type):|->| = } $line]} {
            puts $::channel $line
        }
        incr arcs [regexp -- {->} $line]
    }
    if {$arcs == 0} {
        puts $::channel "no arc from $from to $to"
    }
}

proc captured {script} {
    sta::redirect_string_begin
    uplevel 1 $script
    puts -nonewline $::channel [sta::redirect_string_end]
}

# Read the cells' and pins' properties
section properties
set scene [sta::cmd_scene]
foreach {instance cell_name} $instances {
    set cell [get_lib_cells $cell_name]
    puts $channel "cell $cell_name [lmap property {area dont_use is_buffer is_inverter is_memory} {get_property $cell $property}]"
    set iterator [$cell liberty_port_iterator]
    while {[$iterator has_next]} {
        set port [$iterator next]
        set members [list $port]
        if {[$port is_bus]} {
            puts $channel [list bus [$port name] [get_property $port direction]]
            set members {}
            set member_iterator [$port member_iterator]
            while {[$member_iterator has_next]} {
                lappend members [$member_iterator next]
            }
            $member_iterator finish
        }
        foreach member $members {
            puts $channel [list pin [$member name] [$member function] [$member tristate_enable] [$member is_pwr_gnd] \
                [$member capacitance $scene min] [$member capacitance $scene max] \
                {*}[lmap property {direction capacitance is_register_clock is_clock drive_resistance} {
                    get_property $member $property}]]
        }
    }
    $iterator finish
}

# List the timing arcs OpenSTA built, and name each that no probe reads
# A width or period arc may come from an attribute rather than a table, and
# an arc of an internal pin has no port, so neither needs a probe.
section arcs
foreach pair $probed {
    set probed_arc($pair) 1
}
foreach {instance cell_name} $instances {
    foreach arc_set [[get_lib_cells $cell_name] timing_arc_sets] {
        set from [$arc_set from]
        set to [$arc_set to]
        set role [$arc_set role]
        set pair [list $instance/[$from name] $instance/[$to name]]
        puts $channel [list arc {*}$pair $role]
        if {![info exists probed_arc($pair)] && $role ni {width period}
                && [get_property $from direction] ne "internal" && [get_property $to direction] ne "internal"} {
            puts $channel "no probe for arc from [lindex $pair 0] to [lindex $pair 1] ($role)"
        }
    }
}

# Read the slew and capacitance limits, with every pin far past them
section limits
# An inout port takes an input slew and a load, as either pin of an arc
set inputs [dict keys [dict filter $ports script {port direction} {expr {$direction in {input inout}}}]]
set outputs [dict keys [dict filter $ports script {port direction} {expr {$direction in {output inout}}}]]
if {[llength $inputs] > 0} {
    set_input_transition 1000 [get_ports $inputs]
}
if {[llength $outputs] > 0} {
    set_load 1000 [get_ports $outputs]
}
captured {report_check_types -max_slew -max_capacitance -violators -verbose -digits 10}

# Read internal, switching and leakage power under a fixed activity
section power
create_clock -name activity -period 10
foreach {port setting} $fixed {
    lassign $setting activity duty rise fall load
    if {$port in $inputs} {
        set_power_activity -input_ports [get_ports $port] -activity $activity -duty $duty
        set_input_transition -rise $rise [get_ports $port]
        set_input_transition -fall $fall [get_ports $port]
    }
    if {$port in $outputs} {
        set_load $load [get_ports $port]
    }
}
captured {report_power -instances [get_cells *] -digits 10}

# Read every table at every point of its grid
section tables
set number 0
foreach round $rounds {
    lassign $round settings reports
    incr number
    puts $channel "round $number"
    dict for {key value} $settings {
        lassign $key kind port
        if {$kind eq "slew"} {
            set_input_transition $value [get_ports $port]
        } else {
            set_load $value [get_ports $port]
        }
    }
    set powered {}
    foreach report $reports {
        if {[lindex $report 0] eq "dcalc"} {
            dcalc [lindex $report 1] [lindex $report 2]
        } else {
            lappend powered [lindex $report 1]
        }
    }
    if {[llength $powered] > 0} {
        captured {report_power -instances [get_cells $powered] -digits 10}
    }
}

# Read rise and fall pin capacitance as the slews of a 1 kOhm drive
section capacitance
if {[llength $inputs] > 0} {
    set_drive 1 [get_ports $inputs]
}
foreach port $inputs {
    captured {report_slews -digits 10 [get_ports $port]}
}

puts $channel "end of readback"
close $channel

# Give the peak memory in the log, which the round trip reports
set status [open /proc/self/status r]
if {[regexp -line {^VmHWM:\s+([0-9]+) kB} [read $status] -> peak]} {
    puts "readback peak memory $peak kB"
}
close $status
