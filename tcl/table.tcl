# ITAL table stage

namespace eval ital::table {}

# Reject NaN, Inf and overflow too, which string is double accepts
proc ital::table::CheckNumber {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        ital::fail "$what is \"$value\", not a finite number"
    }
}

proc ital::table::CheckIndex {index name} {
    if {[llength $index] == 0} {
        ital::fail "$name is empty"
    }
    set previous ""
    foreach value $index {
        CheckNumber $value "entry of $name"
        if {$previous ne "" && $value <= $previous} {
            ital::fail "$name is not strictly increasing: $value follows $previous in {$index}"
        }
        set previous $value
    }
}

proc ital::table::locate {index x} {
    CheckIndex $index index
    CheckNumber $x "table input"
    set last [expr {[llength $index] - 2}]
    if {$last < 0} {
        ital::fail "index {$index} has one point and so no interval"
    }

    # Clamp to the first or last interval outside the grid
    for {set interval $last} {$interval > 0} {incr interval -1} {
        if {$x >= [lindex $index $interval]} {
            break
        }
    }
    return $interval
}

proc ital::table::midpoints {index} {
    CheckIndex $index index
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

# Position of X in its interval, 0 at the lower point and 1 at the upper
proc ital::table::Fraction {index interval x} {
    set low [lindex $index $interval]
    set high [lindex $index $interval+1]
    return [expr {($x - $low) / double($high - $low)}]
}

# Interval, next point and fraction along one axis; a one-point axis is constant
proc ital::table::Axis {index x} {
    if {[llength $index] == 1} {
        return {0 0 0.0}
    }
    set interval [locate $index $x]
    return [list $interval [expr {$interval + 1}] [Fraction $index $interval $x]]
}

proc ital::table::interpolate {index1 index2 values x1 x2} {
    CheckIndex $index1 index_1
    CheckIndex $index2 index_2
    CheckNumber $x1 "index_1 input"
    CheckNumber $x2 "index_2 input"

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
            CheckNumber $value "value in table row $row"
        }
        incr row
    }

    lassign [Axis $index1 $x1] interval1 next1 fraction1
    lassign [Axis $index2 $x2] interval2 next2 fraction2

    # Weight the four corners of the cell
    set lowLow [lindex $values $interval1 $interval2]
    set lowHigh [lindex $values $interval1 $next2]
    set highLow [lindex $values $next1 $interval2]
    set highHigh [lindex $values $next1 $next2]
    return [expr {
        (1.0 - $fraction1) * (1.0 - $fraction2) * $lowLow
        + (1.0 - $fraction1) * $fraction2 * $lowHigh
        + $fraction1 * (1.0 - $fraction2) * $highLow
        + $fraction1 * $fraction2 * $highHigh
    }]
}

# Refinement criterion: a miss lies outside both the relative and the absolute bound
proc ital::table::error_check {table_value simulated percent seconds} {
    CheckNumber $table_value "table value"
    CheckNumber $simulated "simulated value"
    CheckNumber $percent "relative bound"
    CheckNumber $seconds "absolute bound"
    if {$percent < 0 || $seconds < 0} {
        ital::fail "bounds must not be negative: $percent% and $seconds"
    }
    set difference [expr {abs($table_value - $simulated)}]
    set relative [expr {$percent / 100.0 * abs($simulated)}]
    return [expr {$difference > $relative && $difference > $seconds}]
}
