# ITAL mapping of the adder to each library

namespace eval ital::mapping {
    variable design [file join $ital::root tests cases adder4.v]
    variable top adder4

    # Truth tables of the cells ABC needs, input k at bit k of the index
    variable shapes {
        {1 0} inverter
        {0 1} buffer
        {0 0 0 1} gate
        {1 1 1 0} gate
        {0 1 1 1} gate
        {1 0 0 0} gate
    }

    # Watchdog of one Yosys or OpenSTA run, seconds. A run takes under a second.
    variable watchdog_seconds 300
}

# Find every library that ITAL wrote
proc ital::mapping::libraries {} {
    set found [lsort [glob -nocomplain -types f \
        [ital::build liberty * [ital::write::library_name *].lib]]]
    if {[llength $found] == 0} {
        ital::fail "no library to map: no [ital::write::library_name CORNER].lib under [ital::build liberty]; run make library first"
    }
    return $found
}

# Read the libraries that signoff/pending lists as not mapped
# Returns CORNER REASON for each row unbuilt:mapping:CORNER.
proc ital::mapping::listed {path} {
    set listed {}
    foreach row [ital::char::pending_rows $path] {
        lassign $row key reason
        if {[regexp {^unbuilt:mapping:(\S+)$} $key -> corner]} {
            dict set listed $corner $reason
        }
    }
    return $listed
}

# Map the design to each library, prove it and time it
# Every library is tried, and the run fails at the end with the message of
# each library that failed. A library of a corner that -listed names may
# fail, which is said with the reason it is listed; if it passes, its row
# must go, and the run fails. Returns the result of each library.
proc ital::mapping::run {libraries args} {
    if {[llength $libraries] == 0} {
        ital::fail "no library to map"
    }
    set listed {}
    if {[dict exists $args -listed]} {
        set listed [dict get $args -listed]
        set args [dict remove $args -listed]
    }
    set results {}
    set failures {}
    foreach library $libraries {
        set corner [file tail [file dirname $library]]
        if {[catch {library $library {*}$args} result options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "ITAL"} {
                return -options $options $result
            }
            if {[dict exists $listed $corner]} {
                ital::say "$corner is listed in signoff/pending as not mapped ([dict get $listed $corner]): $result"
                continue
            }
            lappend failures $result
        } else {
            if {[dict exists $listed $corner]} {
                lappend failures "$corner maps, so its row unbuilt:mapping:$corner must leave signoff/pending"
            }
            lappend results $result
        }
    }
    if {[llength $failures] > 0} {
        ital::fail [join $failures "\nital: "]
    }
    return $results
}

# Map, prove and time one library
# Returns a dict of library, cells, used, start, end and delay in ns.
proc ital::mapping::library {path args} {
    variable design
    variable top
    set options [dict merge [list -design $design -top $top] $args]
    set design_path [dict get $options -design]
    set top_name [dict get $options -top]
    if {![file readable $path]} {
        ital::fail "library missing: $path"
    }
    if {![file readable $design_path]} {
        ital::fail "design missing: $design_path"
    }
    set name [file rootname [file tail $path]]
    set folder [ital::build mapping $name]
    file delete -force $folder
    file mkdir $folder
    ital::say "mapping $top_name to $name, read from $path"

    # Check that ABC can map to the library
    set tree [ital::liberty::read $path]
    set kinds [kinds $tree]
    require $name $kinds
    foreach cell [dict get $kinds multiple] {
        ital::say "ABC is not given $cell, which has more than one output"
    }

    # Map, then check the cells
    set mapped [map $path $design_path $top_name $folder [dict get $kinds multiple]]
    set used [used $name $tree [dict get $mapped statistics] $top_name]
    ital::say "$top_name on $name uses [join [lmap {cell count} $used {string cat "$count $cell"}] {, }]"

    # Prove and time the mapped netlist
    prove $path $design_path $top_name [dict get $mapped netlist] $folder
    set timing [timing $path [dict get $mapped netlist] $top_name $folder]
    ital::say "$top_name on $name: longest path from [dict get $timing start] to [dict get $timing end]"
    set cells [tcl::mathop::+ {*}[dict values $used]]
    ital::say "$top_name on $name: $cells cells, longest path [format %.3f [dict get $timing delay]] ns, equivalence proved"
    return [dict create library $name cells $cells used $used \
        start [dict get $timing start] end [dict get $timing end] delay [dict get $timing delay]]
}

# Sort the cells that matter to ABC
# Returns a dict of inverter, buffer, gate and multiple: the cells whose one
# output inverts or copies their one input, the two-input AND, NAND, OR and
# NOR cells, and the cells with more than one output.
proc ital::mapping::kinds {tree} {
    variable shapes
    set kinds [dict create inverter {} buffer {} gate {} multiple {}]
    foreach cell [ital::liberty::groups $tree cell] {
        set name [ital::liberty::name $cell]
        set inputs {}
        set outputs {}
        foreach pin [ital::liberty::groups $cell pin] {
            switch -- [ital::liberty::attribute_or $pin direction ""] {
                input {
                    lappend inputs [ital::liberty::name $pin]
                }
                output {
                    lappend outputs [ital::liberty::attribute_or $pin function ""]
                }
            }
        }
        if {[llength $outputs] > 1} {
            dict lappend kinds multiple $name
            continue
        }
        set function [lindex $outputs 0]
        if {[llength $outputs] == 0 || $function eq "" || [llength $inputs] > 2} {
            continue
        }
        set table [truth_table $function $inputs $name]
        if {[dict exists $shapes $table]} {
            dict lappend kinds [dict get $shapes $table] $name
        }
    }
    return $kinds
}

# Fail a library that ABC cannot map to
# The needs come from mapping the adder with Yosys 0.69 to subsets of the
# kit's tt cells. ABC crashes on the eight cells less inv_1 or less buf_8 and
# aborts less nand2_1, with only a warning from its library reader before.
# With and2_1, or2_1 or nor2_1 in place of nand2_1 the adder maps, and with
# xor2_1, nand3_1, a21oi_1 or mux2_1 ABC aborts.
proc ital::mapping::require {name kinds} {
    set missing {}
    foreach {kind text} {inverter "no inverter" buffer "no buffer" gate "no two-input AND, NAND, OR or NOR gate"} {
        if {[llength [dict get $kinds $kind]] == 0} {
            lappend missing $text
        }
    }
    if {[llength $missing] > 0} {
        ital::fail "ABC cannot map to $name: the library has [join $missing { and }]. ABC needs an inverter, a buffer and a two-input AND, NAND, OR or NOR gate"
    }
}

# Tabulate a cell's function
# The value at index i has input k at bit k of i. The function is read by the
# arcs stage's parser, which reads every function the characterisation does.
proc ital::mapping::truth_table {function inputs cell} {
    if {[catch {ital::arcs::parse $function} tree]} {
        ital::fail "$cell: $tree"
    }
    foreach pin [ital::arcs::variables $tree] {
        if {$pin ni $inputs} {
            ital::fail "$cell: the function \"$function\" uses $pin, which is not an input pin"
        }
    }
    set table {}
    for {set index 0} {$index < (1 << [llength $inputs])} {incr index} {
        set values {}
        set bit 0
        foreach input $inputs {
            dict set values $input [expr {($index >> $bit) & 1}]
            incr bit
        }
        lappend table [ital::arcs::evaluate $tree $values]
    }
    return $table
}

# Fill a template of yosys/ into the library's folder
proc ital::mapping::script {template folder map} {
    set source [file join $ital::root yosys $template]
    set path [file join $folder $template]
    set text [string map $map [ital::read_file $source]]
    ital::write_file $path "# Generated by ITAL's mapping step from yosys/$template\n\n$text"
    return $path
}

# Quote a path for a Yosys script
proc ital::mapping::quoted {path} {
    return "\"[file normalize $path]\""
}

# Run one Yosys script into its log
# Each run gets a fresh temporary folder in FOLDER. Yosys caches the library it
# converts for ABC under TMPDIR by path and checks it by modification time, so
# a library rewritten within the same second would be mapped with the former.
proc ital::mapping::yosys {script log folder what} {
    variable watchdog_seconds
    if {[auto_execok yosys] eq ""} {
        ital::fail "yosys is not installed or not on PATH"
    }
    set temporary [file join $folder tmp]
    file delete -force $temporary
    file mkdir $temporary
    set status [catch {
        exec {*}[ital::watchdog $watchdog_seconds] env TMPDIR=[file normalize $temporary] \
            yosys -q -l $log -s $script < /dev/null 2>@1
    } message options]
    if {$status && [ital::watchdog_fired [dict get $options -errorcode]]} {
        ital::fail "Yosys ran past its watchdog of $watchdog_seconds s $what and was killed; see $log"
    }
    if {$status} {
        set errors [regexp -all -inline -line {^ERROR:.*$} [ital::read_file $log]]
        set reason [expr {[llength $errors] > 0 ? [lindex $errors 0] : [lindex [split $message \n] 0]}]
        ital::fail "Yosys stopped $what: $reason; see $log"
    }
    warnings $log "Yosys" $what
}

# Fail a log that holds any warning, printing each
# Yosys's closing count of warnings is left out of the lines and the count.
proc ital::mapping::warnings {log program what} {
    set found {}
    set number 0
    foreach line [split [ital::read_file $log] \n] {
        incr number
        if {[regexp -nocase {warning} $line] && ![regexp {^Warnings: \d+ unique messages, \d+ total$} $line]} {
            lappend found $line
            ital::say "$log:$number: $line"
        }
    }
    if {[llength $found] > 0} {
        ital::fail "$program warned [llength $found] times $what; see $log"
    }
}

# Map the design with ABC
# Returns a dict of the netlist and the statistics file.
proc ital::mapping::map {library design top folder excluded} {
    set netlist [file join $folder $top.v]
    set statistics [file join $folder statistics.json]
    set abc [auto_execok yosys-abc]
    if {$abc eq ""} {
        ital::fail "yosys-abc is not installed or not on PATH"
    }
    set script [script map.ys $folder [list \
        @ABC@ [quoted [lindex $abc 0]] \
        @DESIGN@ [quoted $design] @TOP@ $top @LIBERTY@ [quoted $library] \
        @DONT_USE@ [join [lmap cell $excluded {string cat "-dont_use $cell"}] " "] \
        @ABC_SCRIPT@ [quoted [file join $ital::root yosys combinational.abc]] \
        @STATISTICS@ [quoted $statistics] @NETLIST@ [quoted $netlist]]]
    set log [file join $folder map.log]
    yosys $script $log $folder "mapping $top to [file rootname [file tail $library]]"
    foreach output [list $netlist $statistics] {
        if {![file exists $output]} {
            ital::fail "Yosys wrote no [file tail $output] mapping $top; see $log"
        }
    }
    return [dict create netlist $netlist statistics $statistics]
}

# Read the mapped cells and check that each is the library's
# Returns a dict of cell and count, sorted by cell.
proc ital::mapping::used {name tree statistics top} {
    package require json
    set text [ital::read_file $statistics]
    if {[catch {::json::json2dict $text} parsed]} {
        ital::fail "cannot read the statistics $statistics: $parsed"
    }
    if {![dict exists $parsed modules \\$top num_cells_by_type]} {
        ital::fail "the statistics $statistics have no cell counts of $top"
    }
    set counts [dict get $parsed modules \\$top num_cells_by_type]
    if {[dict size $counts] == 0} {
        ital::fail "$top on $name has no cell; see $statistics"
    }
    set library_cells [ital::liberty::cell_names $tree]
    set foreign {}
    set used {}
    foreach cell [lsort [dict keys $counts]] {
        if {$cell ni $library_cells} {
            lappend foreign "[dict get $counts $cell] $cell"
        }
        dict set used $cell [dict get $counts $cell]
    }
    if {[llength $foreign] > 0} {
        ital::fail "$top on $name holds cells that are not in the library: [join $foreign {, }]"
    }
    return $used
}

# Prove the mapped netlist equal to the design
# An equivalence that equiv_simple leaves undecided counts as unproven.
proc ital::mapping::prove {library design top netlist folder} {
    set name [file rootname [file tail $library]]
    set script [script equiv.ys $folder [list \
        @DESIGN@ [quoted $design] @TOP@ $top @LIBERTY@ [quoted $library] @NETLIST@ [quoted $netlist]]]
    set log [file join $folder equiv.log]
    yosys $script $log $folder "proving $top on $name"
    proof [ital::read_file $log] "$top on $name" $log
}

# Judge the status that equiv_status wrote into a log
proc ital::mapping::proof {text what log} {
    if {![regexp {Found (\d+) \$equiv cells in equiv:\s+Of those cells (\d+) are proven and (\d+) are unproven\.} \
            $text - compared proven unproven]} {
        ital::fail "the proof of $what gave no status; see $log"
    }
    if {$compared == 0} {
        ital::fail "the proof of $what compared no signal; see $log"
    }
    if {$unproven > 0 || $proven != $compared} {
        ital::fail "equivalence of $what not proved: $unproven of $compared compared signals unproven; see $log"
    }
}

# Time the mapped netlist with OpenSTA
proc ital::mapping::timing {library netlist top folder} {
    variable watchdog_seconds
    if {[auto_execok sta] eq ""} {
        ital::fail "sta is not installed or not on PATH"
    }
    set name [file rootname [file tail $library]]
    set output [file join $folder timing.txt]
    set log [file join $folder timing.log]
    set driver [file join $folder timing.tcl]
    ital::write_file $driver [join [list \
        "# Generated by ITAL's mapping step to run sta/mapping.tcl" \
        [list set library [file normalize $library]] \
        [list set netlist [file normalize $netlist]] \
        [list set top $top] \
        [list set output [file normalize $output]] \
        [list source [file join $ital::root sta mapping.tcl]]] \n]\n
    set status [catch {
        exec {*}[ital::watchdog $watchdog_seconds] sta -no_init -no_splash -exit $driver < /dev/null >& $log
    } message options]
    if {$status && [ital::watchdog_fired [dict get $options -errorcode]]} {
        ital::fail "OpenSTA ran past its watchdog of $watchdog_seconds s timing $top on $name and was killed; see $log"
    }
    set problems [ital::readback::problems [ital::read_file $log]]
    foreach line $problems {
        ital::say "$log: $line"
    }
    if {[llength $problems] > 0} {
        ital::fail "OpenSTA reported [llength $problems] warnings or errors timing $top on $name; see $log"
    }
    if {$status} {
        ital::fail "OpenSTA stopped timing $top on $name: [lindex [split $message \n] 0]; see $log"
    }
    if {![file exists $output]} {
        ital::fail "the timing of $top on $name did not finish; see $log"
    }
    return [longest [ital::read_file $output] "$top on $name" $log]
}

# Read the longest path that sta/mapping.tcl wrote
# Returns a dict of start, end and delay in ns.
proc ital::mapping::longest {text what log} {
    if {![regexp {\nend of timing\n$} \n$text]} {
        ital::fail "the timing of $what did not finish; see $log"
    }
    set lines [lrange [split [string trim $text] \n] 0 end-1]
    set line [lindex $lines 0]
    if {[llength $lines] != 1 || ![string is list $line] || [llength $line] != 4 || [lindex $line 0] ne "longest"
            || ![ital::finite [lindex $line 3]] || [lindex $line 3] <= 0} {
        ital::fail "OpenSTA found no longest path of $what: [join $lines {; }]; see $log"
    }
    lassign $line - start end delay
    return [dict create start $start end $end delay $delay]
}
