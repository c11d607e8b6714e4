# ITAL table stage

namespace eval ital::table {}

# Reject NaN, Inf and overflow too, which string is double accepts
proc ital::table::check_number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        ital::fail "$what is \"$value\", not a finite number"
    }
}

proc ital::table::check_index {index name} {
    if {[llength $index] == 0} {
        ital::fail "$name is empty"
    }
    set previous ""
    foreach value $index {
        check_number $value "entry of $name"
        if {$previous ne "" && $value <= $previous} {
            ital::fail "$name is not strictly increasing: $value follows $previous in {$index}"
        }
        set previous $value
    }
}

proc ital::table::locate {index x} {
    check_index $index index
    check_number $x "table input"
    set last [expr {[llength $index] - 2}]
    if {$last < 0} {
        ital::fail "index {$index} has one point and so no interval"
    }

    # Clamp to the end intervals
    for {set interval $last} {$interval > 0} {incr interval -1} {
        if {$x >= [lindex $index $interval]} {
            break
        }
    }
    return $interval
}

proc ital::table::midpoints {index} {
    check_index $index index
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

# Place X within its interval
proc ital::table::fraction {index interval x} {
    set low [lindex $index $interval]
    set high [lindex $index $interval+1]
    return [expr {($x - $low) / double($high - $low)}]
}

# Locate X on one axis
proc ital::table::axis {index x} {
    if {[llength $index] == 1} {
        return {0 0 0.0}
    }
    set interval [locate $index $x]
    return [list $interval [expr {$interval + 1}] [fraction $index $interval $x]]
}

proc ital::table::interpolate {index1 index2 values x1 x2} {
    check_index $index1 index_1
    check_index $index2 index_2
    check_number $x1 "index_1 input"
    check_number $x2 "index_2 input"

    # Check the table shape
    set rows [llength $index1]
    set columns [llength $index2]
    if {[llength $values] != $rows} {
        ital::fail "table has [llength $values] rows, but index_1 has $rows entries"
    }
    set row 0
    foreach line $values {
        if {[llength $line] != $columns} {
            ital::fail "table row $row has [llength $line] values, but index_2 has $columns entries"
        }
        foreach value $line {
            check_number $value "value in table row $row"
        }
        incr row
    }

    lassign [axis $index1 $x1] interval1 next1 fraction1
    lassign [axis $index2 $x2] interval2 next2 fraction2

    # Weight the four corners
    set lower_lower [lindex $values $interval1 $interval2]
    set lower_upper [lindex $values $interval1 $next2]
    set upper_lower [lindex $values $next1 $interval2]
    set upper_upper [lindex $values $next1 $next2]
    return [expr {
        (1.0 - $fraction1) * (1.0 - $fraction2) * $lower_lower
        + (1.0 - $fraction1) * $fraction2 * $lower_upper
        + $fraction1 * (1.0 - $fraction2) * $upper_lower
        + $fraction1 * $fraction2 * $upper_upper
    }]
}

# Flag misses beyond both bounds
proc ital::table::error_check {table_value simulated percent seconds} {
    check_number $table_value "table value"
    check_number $simulated "simulated value"
    check_number $percent "relative bound"
    check_number $seconds "absolute bound"
    if {$percent < 0 || $seconds < 0} {
        ital::fail "bounds must not be negative: $percent% and $seconds"
    }
    set difference [expr {abs($table_value - $simulated)}]
    set relative [expr {$percent / 100.0 * abs($simulated)}]
    return [expr {$difference > $relative && $difference > $seconds}]
}
