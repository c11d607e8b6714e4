# Table interpolation and the refinement criterion

source [file join [file dirname [info script]] common.tcl]

# Compare within a relative tolerance of 1e-12
proc near {value expected} {
    if {abs($value - $expected) <= 1e-12 * max(abs($expected), 1e-30)} {
        return near
    }
    return "$value, expected $expected"
}

# Slew in ns, load in pF; the four corners all differ, and the centre
# 0.075 is not the bilinear value of its neighbours
set slews {0.01 0.05 0.2}
set loads {0.001 0.01 0.05}
set delays {
    {0.020 0.060 0.200}
    {0.030 0.075 0.230}
    {0.070 0.120 0.290}
}

proc lookup {x1 x2} {
    ital::table::interpolate $::slews $::loads $::delays $x1 $x2
}

puts "table: grid points"

test grid-exact {every grid point returns its value exactly} {
    set misses {}
    foreach slew $slews row $delays {
        foreach load $loads value $row {
            if {[lookup $slew $load] != $value} {
                lappend misses "$slew $load"
            }
        }
    }
    set misses
} {}

puts "table: inside the grid"

# The first cell's corners are 0.020 and 0.060 on slew 0.01, 0.030 and 0.075
# on slew 0.05. Its centre is slew 0.03 and load 0.0055, where bilinear
# weighting gives the mean of all four, (0.020 + 0.060 + 0.030 + 0.075) / 4
# = 0.04625. Splitting the cell into triangles would give the mean of one
# diagonal instead, 0.0475 or 0.045.
test cell-centre {the centre of a cell is the mean of its four corners, not of a diagonal} {
    set value [lookup 0.03 0.0055]
    list [near $value 0.04625] [expr {$value == 0.0475}] [expr {$value == 0.045}]
} {near 0 0}

# Slew 0.02 is a quarter into 0.01..0.05, load 0.0055 half into 0.001..0.01:
# 0.75*0.5*0.020 + 0.75*0.5*0.060 + 0.25*0.5*0.030 + 0.25*0.5*0.075
# = 0.0075 + 0.0225 + 0.00375 + 0.009375 = 0.043125, not the plain mean 0.04625
test cell-weights {off the centre the corners are weighted, not averaged} {
    set value [lookup 0.02 0.0055]
    list [near $value 0.043125] [expr {$value == 0.04625}]
} {near 0}

# Slew 0.02 is a quarter into 0.01..0.05, load 0.00775 three quarters into
# 0.001..0.01: 0.75*0.25*0.020 + 0.75*0.75*0.060 + 0.25*0.25*0.030
# + 0.25*0.75*0.075 = 0.00375 + 0.03375 + 0.001875 + 0.0140625 = 0.0534375
test off-grid-both {off the grid in both axes at once} {
    near [lookup 0.02 0.00775] 0.0534375
} near

# Slew 0.0875 is a quarter into 0.05..0.2, load 0.04 three quarters into
# 0.01..0.05: 0.75*0.25*0.075 + 0.75*0.75*0.230 + 0.25*0.25*0.120
# + 0.25*0.75*0.290 = 0.0140625 + 0.129375 + 0.0075 + 0.054375 = 0.2053125
test last-interval-both {in the last interval of both axes} {
    near [lookup 0.0875 0.04] 0.2053125
} near

# Slew 0.0875 on load 0.01: 0.75*0.075 + 0.25*0.120 = 0.08625
test last-interval-slew {in the last slew interval on a grid load} {
    near [lookup 0.0875 0.01] 0.08625
} near

# Load 0.04 on slew 0.05: 0.25*0.075 + 0.75*0.230 = 0.19125
test last-interval-load {in the last load interval on a grid slew} {
    near [lookup 0.05 0.04] 0.19125
} near

puts "table: outside the grid"

# Slew 0 lies a quarter interval below 0.01: 1.25*0.060 - 0.25*0.075 = 0.05625
test below-first-slew {extrapolate below the first slew} {
    near [lookup 0.0 0.01] 0.05625
} near

# Slew 0.35 lies one interval above 0.2: -1*0.075 + 2*0.120 = 0.165
test above-last-slew {extrapolate above the last slew} {
    near [lookup 0.35 0.01] 0.165
} near

# Load 0 lies a ninth of an interval below 0.001: (10*0.030 - 0.075)/9 = 0.025
test below-first-load {extrapolate below the first load} {
    near [lookup 0.05 0.0] 0.025
} near

# Load 0.09 lies one interval above 0.05: -1*0.075 + 2*0.230 = 0.385
test above-last-load {extrapolate above the last load} {
    near [lookup 0.05 0.09] 0.385
} near

# Both fractions are 2: 0.075 - 2*0.120 - 2*0.230 + 4*0.290 = 0.535
test above-both {extrapolate above the last point of both axes} {
    near [lookup 0.35 0.09] 0.535
} near

puts "table: one-point axes"

test one-point-slew {a one-point slew axis is constant along slew} {
    set row {{0.030 0.075 0.230}}
    list [near [ital::table::interpolate {0.05} $loads $row 0.01 0.03] 0.1525] \
        [near [ital::table::interpolate {0.05} $loads $row 0.9 0.03] 0.1525]
} {near near}

test one-point-load {a one-point load axis is constant along load} {
    set column {0.060 0.075 0.120}
    list [near [ital::table::interpolate $slews {0.01} [lmap value $column {list $value}] 0.0875 0.001] 0.08625] \
        [near [ital::table::interpolate $slews {0.01} [lmap value $column {list $value}] 0.0875 0.5] 0.08625]
} {near near}

test one-point-both {a one-point table is its value everywhere} {
    list [ital::table::interpolate {0.05} {0.01} {{0.075}} 0.0 0.0] \
        [ital::table::interpolate {0.05} {0.01} {{0.075}} 1.0 1.0]
} {0.075 0.075}

puts "table: garbled tables"

test short-row {a row shorter than index_2 fails} -body {
    ital::table::interpolate $slews $loads {{0.020 0.060 0.200} {0.030 0.075} {0.070 0.120 0.290}} 0.02 0.002
} -returnCodes error -errorCode ITAL -result {table row 1 has 2 values, but index_2 has 3 entries}

test long-row {a row longer than index_2 fails} -body {
    ital::table::interpolate $slews $loads {{0.020 0.060 0.200} {0.030 0.075 0.230} {0.070 0.120 0.290 0.4}} 0.02 0.002
} -returnCodes error -errorCode ITAL -result {table row 2 has 4 values, but index_2 has 3 entries}

test extra-row {a row more than index_1 fails} -body {
    ital::table::interpolate $slews $loads [linsert $delays end {0.1 0.2 0.3}] 0.02 0.002
} -returnCodes error -errorCode ITAL -result {table has 4 rows, but index_1 has 3 entries}

test missing-row {a row fewer than index_1 fails} -body {
    ital::table::interpolate $slews $loads [lrange $delays 0 1] 0.02 0.002
} -returnCodes error -errorCode ITAL -result {table has 2 rows, but index_1 has 3 entries}

test decreasing-index-1 {a decreasing index_1 fails} -body {
    ital::table::interpolate {0.01 0.2 0.05} $loads $delays 0.02 0.002
} -returnCodes error -errorCode ITAL -result {index_1 is not strictly increasing: 0.05 follows 0.2 in {0.01 0.2 0.05}}

test decreasing-index-2 {a decreasing index_2 fails} -body {
    ital::table::interpolate $slews {0.01 0.001 0.05} $delays 0.02 0.002
} -returnCodes error -errorCode ITAL -result {index_2 is not strictly increasing: 0.001 follows 0.01 in {0.01 0.001 0.05}}

test repeated-index {a repeated index value fails} -body {
    ital::table::interpolate $slews {0.001 0.01 0.01} $delays 0.02 0.002
} -returnCodes error -errorCode ITAL -result {index_2 is not strictly increasing: 0.01 follows 0.01 in {0.001 0.01 0.01}}

test non-number-value {a non-number in the table fails} -body {
    ital::table::interpolate $slews $loads {{0.020 0.060 0.200} {0.030 x 0.230} {0.070 0.120 0.290}} 0.02 0.002
} -returnCodes error -errorCode ITAL -result {value in table row 1 is "x", not a finite number}

test nan-value {NaN in the table fails} -body {
    ital::table::interpolate $slews $loads {{0.020 0.060 0.200} {0.030 0.075 0.230} {0.070 NaN 0.290}} 0.02 0.002
} -returnCodes error -errorCode ITAL -result {value in table row 2 is "NaN", not a finite number}

test non-number-index {a non-number in an index fails} -body {
    ital::table::interpolate {0.01 0.05ns 0.2} $loads $delays 0.02 0.002
} -returnCodes error -errorCode ITAL -result {entry of index_1 is "0.05ns", not a finite number}

test non-number-input {a non-number table input fails} -body {
    ital::table::interpolate $slews $loads $delays 0.02 {}
} -returnCodes error -errorCode ITAL -result {index_2 input is "", not a finite number}

test empty-index {an empty index fails} -body {
    ital::table::interpolate {} $loads {} 0.02 0.002
} -returnCodes error -errorCode ITAL -result {index_1 is empty}

puts "table: locate and midpoints"

test locate-inside {a value inside the grid finds its interval} {
    lmap x {0.01 0.03 0.0499 0.05 0.1 0.2} {ital::table::locate $slews $x}
} {0 0 0 1 1 1}

test locate-outside {a value outside the grid finds the first or last interval} {
    lmap x {-1 0.0099 0.2001 5} {ital::table::locate $slews $x}
} {0 0 1 1}

test locate-one-point {an index of one point has no interval} -body {
    ital::table::locate {0.05} 0.05
} -returnCodes error -errorCode ITAL -result {index {0.05} has one point and so no interval}

test midpoints {the centre of every interval} {
    lmap value [ital::table::midpoints $slews] {format %.6g $value}
} {0.03 0.125}

test midpoints-one-point {an index of one point has no midpoints} {
    ital::table::midpoints {0.05}
} {}

test midpoints-decreasing {a decreasing index fails} -body {
    ital::table::midpoints {0.2 0.05}
} -returnCodes error -errorCode ITAL -result {index is not strictly increasing: 0.05 follows 0.2 in {0.2 0.05}}

puts "table: refinement criterion"

# 100 ps simulated: 2.5% is 2.5 ps, above the 1 ps floor
test miss-relative-high {2.6 ps over 100 ps misses} {
    ital::table::error_check 102.6e-12 100e-12 2.5 1e-12
} 1

test miss-relative-low {2.6 ps under 100 ps misses} {
    ital::table::error_check 97.4e-12 100e-12 2.5 1e-12
} 1

test hit-relative-high {2.4 ps over 100 ps does not miss} {
    ital::table::error_check 102.4e-12 100e-12 2.5 1e-12
} 0

test hit-relative-low {2.4 ps under 100 ps does not miss} {
    ital::table::error_check 97.6e-12 100e-12 2.5 1e-12
} 0

test hit-past-absolute {2 ps off 100 ps is past 1 ps but under 2.5%} {
    list [ital::table::error_check 102e-12 100e-12 2.5 1e-12] \
        [ital::table::error_check 98e-12 100e-12 2.5 1e-12]
} {0 0}

# 20 ps simulated: 2.5% is 0.5 ps, so the 1 ps floor decides
test hit-absolute {0.9 ps off 20 ps is past 2.5% but under 1 ps} {
    list [ital::table::error_check 20.9e-12 20e-12 2.5 1e-12] \
        [ital::table::error_check 19.1e-12 20e-12 2.5 1e-12]
} {0 0}

test miss-absolute {1.1 ps off 20 ps is past both bounds} {
    list [ital::table::error_check 21.1e-12 20e-12 2.5 1e-12] \
        [ital::table::error_check 18.9e-12 20e-12 2.5 1e-12]
} {1 1}

test miss-negative-simulated {the relative bound uses the size of a negative value} {
    list [ital::table::error_check -102.6e-12 -100e-12 2.5 1e-12] \
        [ital::table::error_check -102.4e-12 -100e-12 2.5 1e-12]
} {1 0}

test error-check-garbled {a non-number fails} -body {
    ital::table::error_check 1e-12 fast 2.5 1e-12
} -returnCodes error -errorCode ITAL -result {simulated value is "fast", not a finite number}

test error-check-negative-bound {a negative bound fails} -body {
    ital::table::error_check 1e-12 1e-12 -2.5 1e-12
} -returnCodes error -errorCode ITAL -result {bounds must not be negative: -2.5% and 1e-12}

cleanupTests
