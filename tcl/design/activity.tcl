# ITAL signal activity from value change dumps

namespace eval ital::activity {
    # Power of ten of each timescale unit, in seconds
    variable units {s 0 ms -3 us -6 ns -9 ps -12 fs -15}

    # The sections, scopes, variable types and dump blocks of IEEE 1364
    variable header_sections {comment date version timescale scope upscope var enddefinitions}
    variable scope_types {begin fork function module task}
    variable variable_types {
        event integer parameter real realtime reg supply0 supply1 time
        tri triand trior trireg tri0 tri1 wand wire wor
    }
    variable dump_blocks {dumpvars dumpall dumpon dumpoff}

    # Most variables whose combinations are shared out, 256 combinations
    variable most_inputs 8
}

# Read a value change dump
# Returns a dict of path, timescale (such as "1 ns"), tick (the seconds of
# one time unit), start, end and span in time units, seconds (the span in
# seconds), variables, others and waves.
#   variables  each 1-bit variable's hierarchical name to a dict of code, of
#              low, high and unknown, its time units at 0, at 1 and at x or
#              z, and of seconds, a dict of the same three in seconds
#   others     every other variable's name to its type and width
#   waves      each code of a 1-bit variable to its times and levels from
#              start on, a level being 0, 1 or x for x or z
proc ital::activity::read_vcd {path} {
    set file [ital::histograms::shown $path]
    if {![file exists $path]} {
        ital::fail "no VCD file at $file"
    }
    set text [ital::read_file $path]
    if {[string trim $text] eq ""} {
        ital::fail "$file:1: empty file"
    }

    set definitions 1
    set section ""
    set block ""
    set scopes {}
    set scope_lines {}
    set timescale ""
    set names {}
    set others {}
    set start ""
    set now ""
    set ended 0
    set last 0
    array set widths {}
    array set kinds {}
    array set before {}
    array set wave {}

    # Pass each word to its step
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $file:$number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] > 0} {
            set last $number
        }
        for {set index 0} {$index < [llength $tokens]} {incr index} {
            set token [lindex $tokens $index]
            if {$section ne ""} {
                if {$token eq "\$end"} {
                    close_section
                } else {
                    lappend body $token
                }
            } elseif {$definitions} {
                open_section $token
            } elseif {[string index $token 0] eq "#"} {
                take_time $token
            } elseif {[string index $token 0] eq "\$"} {
                take_keyword $token
            } else {
                take_change $tokens index
            }
        }
    }

    check_end
    return [build_result $path $timescale $tick $start $now $names $others [array get wave]]
}

# Steps of read_vcd
# Each step works on the variables of read_vcd, its caller, through upvar,
# as record does.

# Open a section of the definitions
proc ital::activity::open_section {token} {
    variable header_sections
    upvar 1 where where number number section section opened opened body body
    if {[string index $token 0] eq "#"} {
        ital::fail "$where: time $token with no \$enddefinitions before it"
    }
    if {![regexp {^\$(.+)$} $token -> keyword] || $keyword ni $header_sections} {
        ital::fail "$where: garbled line, '$token' where a section of the definitions belongs"
    }
    set section $keyword
    set opened $number
    set body {}
}

# Close the open section at its $end and take in its words
proc ital::activity::close_section {} {
    variable scope_types
    upvar 1 file file opened opened section section body body timescale timescale tick tick \
        scopes scopes scope_lines scope_lines names names others others widths widths kinds kinds \
        definitions definitions ended ended
    set at $file:$opened
    set closed $section
    set section ""
    switch -- $closed {
        timescale {
            if {$timescale ne ""} {
                ital::fail "$at: a second \$timescale"
            }
            lassign [timescale $body $at] timescale tick
        }
        scope {
            if {[llength $body] != 2 || [lindex $body 0] ni $scope_types} {
                ital::fail "$at: garbled \$scope '[join $body]', where a type of\
                    [join $scope_types {, }] and a name belong"
            }
            lappend scopes [lindex $body 1]
            lappend scope_lines $opened
        }
        upscope {
            if {[llength $body] > 0} {
                ital::fail "$at: garbled \$upscope '[join $body]', which takes no word"
            }
            if {[llength $scopes] == 0} {
                ital::fail "$at: \$upscope with no scope open"
            }
            set scopes [lrange $scopes 0 end-1]
            set scope_lines [lrange $scope_lines 0 end-1]
        }
        var {
            lassign [declaration $body $scopes $at] name type width code kind
            if {[dict exists $names $name] || [dict exists $others $name]} {
                ital::fail "$at: $name is declared twice"
            }
            if {[info exists widths($code)] && ($widths($code) != $width || $kinds($code) ne $kind)} {
                ital::fail "$at: $name shares the code $code with a variable of another width or type"
            }
            set widths($code) $width
            set kinds($code) $kind
            if {$kind eq "level" && $width == 1} {
                dict set names $name $code
            } else {
                dict set others $name [list $type $width]
            }
        }
        enddefinitions {
            if {[llength $body] > 0} {
                ital::fail "$at: garbled \$enddefinitions '[join $body]', which takes no word"
            }
            if {$timescale eq ""} {
                ital::fail "$at: \$enddefinitions with no \$timescale before it"
            }
            if {[llength $scopes] > 0} {
                ital::fail "$at: \$enddefinitions with the scope [lindex $scopes end]\
                    of line [lindex $scope_lines end] still open"
            }
            set definitions 0
            set ended $opened
        }
    }
}

# Take a time of the value changes
# The first time starts each wave at the level set before it, or at x.
proc ital::activity::take_time {token} {
    upvar 1 where where number number block block block_line block_line now now start start \
        time_line time_line names names before before wave wave
    if {$block ne ""} {
        ital::fail "$where: a time inside the \$$block of line $block_line"
    }
    if {![regexp {^#([0-9]+)$} $token -> digits]} {
        ital::fail "$where: garbled time '$token'"
    }
    set time [decimal $digits]
    if {$now ne "" && $time < $now} {
        ital::fail "$where: time #$time goes back from #$now of line $time_line"
    }
    if {$start eq ""} {
        set start $time
        dict for {name code} $names {
            set wave($code) [list $time [expr {[info exists before($code)] ? $before($code) : "x"}]]
        }
    }
    set now $time
    set time_line $number
}

# Open or close a block or a comment among the value changes
proc ital::activity::take_keyword {token} {
    variable dump_blocks
    upvar 1 where where number number block block block_line block_line section section \
        opened opened body body names names start start now now before before wave wave
    set keyword [string range $token 1 end]
    if {$keyword eq "end"} {
        if {$block eq ""} {
            ital::fail "$where: garbled line, \$end with no section open"
        }
        set block ""
    } elseif {$block ne ""} {
        ital::fail "$where: $token inside the \$$block of line $block_line"
    } elseif {$keyword eq "comment"} {
        set section comment
        set opened $number
        set body {}
    } elseif {$keyword in $dump_blocks} {
        set block $keyword
        set block_line $number

        # Take every level to x at $dumpoff, as the standard dumps
        # it so, also where a writer lists no value in the block
        if {$keyword eq "dumpoff"} {
            dict for {name code} $names {
                record $code x
            }
        }
    } else {
        ital::fail "$where: garbled line, '$token' where a time, a value change or a dump block belongs"
    }
}

# Take a value change, with the code that follows a vector or a real on its line
proc ital::activity::take_change {tokens index_name} {
    upvar 1 $index_name index where where widths widths kinds kinds start start now now \
        before before wave wave
    set token [lindex $tokens $index]

    # Split the change into its form, value and code
    if {[regexp {^([01xXzZ])(.*)$} $token -> value code]} {
        set form scalar
    } elseif {[regexp {^[bB]([01xXzZ]+)$} $token -> value]} {
        set form vector
    } elseif {[regexp {^[rR](.+)$} $token -> value] && [string is double -strict $value]} {
        set form real
    } else {
        ital::fail "$where: garbled line, '$token' is no time, value change or keyword"
    }
    if {$form ne "scalar"} {
        if {$index + 1 >= [llength $tokens]} {
            ital::fail "$where: the $form change '$token' has no code after it on its line"
        }
        set code [lindex $tokens [incr index]]
    } elseif {$code eq ""} {
        ital::fail "$where: the scalar change '$token' has no code"
    }

    # Record the level of a 1-bit variable
    if {![info exists widths($code)]} {
        ital::fail "$where: a value change for the undeclared code $code"
    }
    set level [level $form $value $code $widths($code) $kinds($code) $where]
    if {$level ne ""} {
        record $code $level
    }
}

# Check that the file ends outside every section and block, after a span of time
proc ital::activity::check_end {} {
    upvar 1 file file section section opened opened block block block_line block_line \
        definitions definitions last last start start ended ended now now time_line time_line
    if {$section ne ""} {
        ital::fail "$file:$opened: the file ends inside this \$$section, before its \$end"
    }
    if {$block ne ""} {
        ital::fail "$file:$block_line: the file ends inside this \$$block, before its \$end"
    }
    if {$definitions} {
        ital::fail "$file:$last: the file ends with no \$enddefinitions"
    }
    if {$start eq ""} {
        ital::fail "$file:$ended: the file ends with no time after this \$enddefinitions"
    }
    if {$now == $start} {
        ital::fail "$file:$time_line: the dump spans no time, its only time being #$now"
    }
}

# Sum the time at each level and build the result of read_vcd
# WAVE is a dict of each code to its wave.
proc ital::activity::build_result {path timescale tick start end names others wave} {
    set variables {}
    set waves {}
    dict for {name code} $names {
        if {![dict exists $waves $code]} {
            dict set waves $code [dict get $wave $code]
            set spent($code) [levels [dict get $wave $code] $end]
        }
        lassign $spent($code) low high unknown
        dict set variables $name [dict create code $code low $low high $high unknown $unknown \
            seconds [dict create low [expr {$low * $tick}] high [expr {$high * $tick}] unknown [expr {$unknown * $tick}]]]
    }
    set span [expr {$end - $start}]
    return [dict create path $path timescale $timescale tick $tick start $start end $end span $span \
        seconds [expr {$span * $tick}] variables $variables others $others waves $waves]
}

# Read a $timescale into its text and the seconds of one unit
proc ital::activity::timescale {body where} {
    variable units
    set text [join $body ""]
    if {[llength $body] in {1 2} && [regexp {^(1|10|100)([munpf]?s)$} $text -> number unit]
            && ([llength $body] == 1 || [lindex $body 0] eq $number)} {
        return [list "$number $unit" [expr {double("${number}e[dict get $units $unit]")}]]
    }
    ital::fail "$where: garbled \$timescale '[join $body]', where 1, 10 or 100 and a unit of\
        [join [dict keys $units] {, }] belong"
}

# Read the words of a $var into its name, type, width, code and kind
# The kind is real for real and realtime, event for event and level for the
# rest. The name joins the scopes and the reference with dots, and the bit
# select follows the reference with no space, as a netlist writes it.
proc ital::activity::declaration {body scopes where} {
    variable variable_types
    if {[llength $body] ni {4 5}} {
        ital::fail "$where: \$var of a bad form, '[join $body]' where a type, a size, a code,\
            a reference and a bit select if any belong"
    }
    lassign $body type width code reference select
    if {$type ni $variable_types} {
        ital::fail "$where: \$var of a bad form, unknown type $type"
    }
    if {![regexp {^[1-9][0-9]*$} $width]} {
        ital::fail "$where: \$var of a bad form, size $width is no whole number above 0"
    }
    if {![regexp {^[!-~]+$} $code]} {
        ital::fail "$where: \$var of a bad form, the code $code holds a character that is not printable"
    }
    if {$select ne "" && ![regexp {^\[-?[0-9]+(:-?[0-9]+)?\]$} $select]} {
        ital::fail "$where: \$var of a bad form, bit select $select where \[N\] or \[M:N\] belongs"
    }
    set kind [expr {$type in {real realtime} ? "real" : ($type eq "event" ? "event" : "level")}]
    return [list [join [concat $scopes [list $reference$select]] .] $type $width $code $kind]
}

# Check a value change against its variable
# Returns the level 0, 1 or x of a 1-bit variable, or nothing for others.
proc ital::activity::level {form value code width kind where} {
    switch -- $form {
        scalar {
            if {$kind eq "real" || $width > 1} {
                ital::fail "$where: a scalar value for the code $code of a [described $width $kind]"
            }
        }
        vector {
            if {$kind ne "level"} {
                ital::fail "$where: a vector value for the code $code of a [described $width $kind]"
            }
            if {[string length $value] > $width} {
                ital::fail "$where: a vector value of [string length $value] bits for the code $code of a [described $width $kind]"
            }
        }
        real {
            if {$kind ne "real"} {
                ital::fail "$where: a real value for the code $code of a [described $width $kind]"
            }
        }
    }
    if {$kind ne "level" || $width > 1} {
        return ""
    }
    return [string map {X x z x Z x} $value]
}

proc ital::activity::described {width kind} {
    return [expr {$kind eq "level" ? "$width-bit variable" : "$kind variable"}]
}

# Record a level of one code at the present time
# A level set before the first time is the one the span starts with. Of two
# changes at one time, the later one stands.
proc ital::activity::record {code level} {
    upvar 1 start start now now before before wave wave
    if {$start eq ""} {
        set before($code) $level
    } elseif {[lindex $wave($code) end-1] == $now} {
        lset wave($code) end $level
    } elseif {[lindex $wave($code) end] ne $level} {
        lappend wave($code) $now $level
    }
}

# Sum the time units at 0, at 1 and at x of one wave up to END
proc ital::activity::levels {wave end} {
    set spent [dict create 0 0 1 0 x 0]
    set count [llength $wave]
    for {set index 0} {$index < $count} {incr index 2} {
        set until [expr {$index + 2 < $count ? [lindex $wave $index+2] : $end}]
        dict incr spent [lindex $wave $index+1] [expr {$until - [lindex $wave $index]}]
    }
    return [list [dict get $spent 0] [dict get $spent 1] [dict get $spent x]]
}

# Strip the leading zeros of a time, which expr would read as octal
proc ital::activity::decimal {digits} {
    set trimmed [string trimleft $digits 0]
    return [expr {$trimmed eq "" ? 0 : $trimmed}]
}

# Find the entry of a 1-bit variable in a result of read_vcd
proc ital::activity::variable_entry {result name} {
    set file [ital::histograms::shown [dict get $result path]]
    if {[dict exists $result variables $name]} {
        return [dict get $result variables $name]
    }
    if {[dict exists $result others $name]} {
        lassign [dict get $result others $name] type width
        ital::fail "$file: $name is a $type of width $width, and only 1-bit variables have levels"
    }
    ital::fail "$file has no variable $name"
}

# Give the fractions of the span that NAME is low and that it is x or z
# Returns a dict of low and unknown.
proc ital::activity::low_fraction {result name} {
    set entry [variable_entry $result $name]
    set span [dict get $result span]
    return [dict create low [expr {double([dict get $entry low]) / $span}] \
        unknown [expr {double([dict get $entry unknown]) / $span}]]
}

# Share out the span among the combinations of levels of NAMES
# A combination is the levels of NAMES in their order, first name first,
# such as 01 where the first is low and the second high. Returns a dict of
# names, shares and ticks, each combination to its fraction and to its time
# units, every combination listed, and unknown and unknown_ticks for the time
# that any of NAMES is x or z.
proc ital::activity::combination_shares {result names} {
    variable most_inputs
    set file [ital::histograms::shown [dict get $result path]]
    set count [llength $names]
    if {$count == 0} {
        ital::fail "$file: no variable to share the span among"
    }
    if {$count > $most_inputs} {
        ital::fail "$file: $count variables, more than the $most_inputs whose combinations are shared out"
    }
    if {[llength [lsort -unique $names]] != $count} {
        ital::fail "$file: a variable is named twice among [join $names {, }]"
    }
    set waves [lmap name $names {dict get $result waves [dict get [variable_entry $result $name] code]}]

    set ticks {}
    for {set combination 0} {$combination < (1 << $count)} {incr combination} {
        dict set ticks [format %0${count}b $combination] 0
    }
    set unknown 0

    # Step through the changes of all waves in time order
    set end [dict get $result end]
    set now [dict get $result start]
    set positions [lrepeat $count 0]
    while {$now < $end} {
        set next $end
        foreach wave $waves position $positions {
            if {$position + 2 < [llength $wave] && [lindex $wave $position+2] < $next} {
                set next [lindex $wave $position+2]
            }
        }
        set levels [join [lmap wave $waves position $positions {lindex $wave $position+1}] ""]
        if {[string first x $levels] >= 0} {
            incr unknown [expr {$next - $now}]
        } else {
            dict incr ticks $levels [expr {$next - $now}]
        }
        set positions [lmap wave $waves position $positions {
            expr {$position + 2 < [llength $wave] && [lindex $wave $position+2] == $next ? $position + 2 : $position}
        }]
        set now $next
    }

    set span [dict get $result span]
    set shares [dict map {combination spent} $ticks {expr {double($spent) / $span}}]
    return [dict create names $names shares $shares ticks $ticks \
        unknown [expr {double($unknown) / $span}] unknown_ticks $unknown]
}
