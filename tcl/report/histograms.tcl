# ITAL error histograms

namespace eval ital::histograms {
    variable quantities {delay slew}
    variable edges {rise fall}
    variable senses {positive_unate negative_unate}

    # Lower bounds of the bins of absolute error in percent, the last bin open
    variable bounds {0 1 2 5 10 25}
    variable bin_labels {0-1 1-2 2-5 5-10 10-25 >25}
    variable percentile 90

    variable csv_columns {cell arc timing_type table index own_ps kit_ps}
    variable kit_tables {
        cell_rise {delay rise} cell_fall {delay fall}
        rise_transition {slew rise} fall_transition {slew fall}
    }

    # Constraint rows share the reference file but are no delay or slew
    variable constraint_tables {rise_constraint fall_constraint}

    variable sources {arcs {against ngspice} kit {against the kit}}
}

# Write the report and its SVG for one corner
# OPTIONS: -json, -csv and -report paths, -run text, -config the signoff
# configuration, -command the command line named in the report.
proc ital::histograms::run {corner args} {
    set options [dict merge [list -json "" -csv "" -report "" -run "" \
        -config [file join $ital::root signoff ital.toml] -command "bin/ital histograms -corner $corner"] $args]
    set json [dict get $options -json]
    set csv [dict get $options -csv]
    set report [dict get $options -report]

    # Read sign-off's output folder of the configuration, named after its file
    set name [file rootname [file tail [dict get $options -config]]]
    if {$json eq ""} {
        set json [file join $ital::root build signoff $name report.json]
    }
    if {$csv eq ""} {
        set csv [file join $ital::root build signoff $name models reference.$corner.csv]
    }
    if {$report eq ""} {
        set report [file join $ital::root reports errors_$corner.md]
    }
    set svg [file rootname $report].svg

    set config [dict get $options -config]
    ital::say "histograms: reading the library of $corner named in [shown $config]"
    set libraries [corner_libraries $config $corner]
    set library [read_library [lmap entry $libraries {lindex $entry 1}]]
    set unlike [corner_unlike $config $corner]

    ital::say "histograms: reading [shown $json]"
    set signoff [read_signoff $json]
    check_library $signoff $libraries
    set arcs [arc_errors [dict get $signoff items] $corner $library]

    # Compare with the kit only where the corner is like it
    if {$unlike eq ""} {
        ital::say "histograms: reading [shown $csv]"
        set reference [read_reference $csv]
        set kit [kit_errors [dict get $reference rows] $library]
        set medians [cell_medians [dict get $reference rows]]
        set used [dict keys $ital::histograms::sources]
    } else {
        ital::say "histograms: $corner is unlike the kit ($unlike), so no kit table is compared"
        set reference [dict create rows {} constraints 0]
        set kit {}
        set medians {}
        set csv ""
        set used arcs
    }
    set summary [summarise [concat [dict get $arcs records] $kit]]

    ital::say "histograms: drawing [shown $svg] with gnuplot"
    plot $corner $summary $svg [dict get $options -run] $used

    set inputs [dict create json $json csv $csv libraries [lmap entry $libraries {lindex $entry 0}] svg $svg unlike $unlike]
    ital::write_file $report [markdown $corner $signoff $arcs $reference $summary $medians $inputs \
        [dict get $options -run] [dict get $options -command]]
    return [dict create report $report svg $svg summary $summary medians $medians \
        arcs [llength [dict get $arcs records]] kit [llength $kit]]
}

# Give a path relative to the project where it lies inside it
proc ital::histograms::shown {path} {
    set full [file normalize $path]
    set root [file normalize $ital::root]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

# The signoff configuration

# List the libraries of one corner as {written absolute} pairs
# This reads the keys name and lib of each [[corner]] table, following
# include, which is all that the configuration gives the histograms.
# Give the reason a corner is unlike the kit, or nothing where it is like it
proc ital::histograms::corner_unlike {config corner} {
    set corners [read_corners $config]
    if {![dict exists $corners $corner]} {
        ital::fail "[shown $config] has no \[\[corner\]\] named $corner"
    }
    return [dict get $corners $corner unlike]
}

proc ital::histograms::corner_libraries {config corner} {
    set corners [read_corners $config]
    if {![dict exists $corners $corner]} {
        ital::fail "[shown $config] has no \[\[corner\]\] named $corner"
    }
    set written [dict get $corners $corner lib]
    if {[llength $written] == 0} {
        ital::fail "corner $corner has no library in [shown $config], so signoff compared no table of it"
    }
    set result {}
    foreach path $written {
        if {[regexp {[$*?]} $path]} {
            ital::fail "library path $path of corner $corner holds a variable or a pattern, which the histograms do not expand"
        }
        set absolute [expr {[file pathtype $path] eq "relative" ? [file join $ital::root $path] : $path}]
        if {![file exists $absolute]} {
            ital::fail "library $path of corner $corner is missing"
        }
        lappend result [list $path $absolute]
    }
    return $result
}

# Read a dict of corner name to library paths from a configuration and its includes
proc ital::histograms::read_corners {config {seen {}}} {
    if {$config in $seen} {
        ital::fail "[shown $config] includes itself"
    }
    lappend seen $config
    set corners {}
    set section ""
    set entry {}
    set number 0
    foreach line [split [ital::read_file $config] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Close the last corner at any table header
        if {[string index $line 0] eq "\["} {
            set corners [close_corner $corners $entry $config]
            set entry {}
            set section [expr {[regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $line] ? "corner" : "other"}]
            continue
        }

        if {$section eq "" && [regexp {^include\s*=} $line]} {
            foreach path [toml_strings $line $config $number] {
                set path [expr {[file pathtype $path] eq "relative" ? [file join $ital::root $path] : $path}]
                set corners [dict merge $corners [read_corners $path $seen]]
            }
        } elseif {$section eq "corner" && [regexp {^(name|lib|unlike_kit)\s*=} $line -> key]} {
            set values [toml_strings $line $config $number]
            if {$key eq "unlike_kit"} {
                if {[llength $values] != 1 || [regexp {=\s*\[} $line]} {
                    ital::fail "[shown $config]:$number: a corner's unlike_kit must be one string"
                }
                dict set entry unlike_kit [lindex $values 0]
            } elseif {$key eq "name"} {
                if {[llength $values] != 1 || [regexp {=\s*\[} $line]} {
                    ital::fail "[shown $config]:$number: a corner's name must be one string"
                }
                dict set entry name [lindex $values 0]
            } else {
                if {![regexp {=\s*\[} $line]} {
                    ital::fail "[shown $config]:$number: a corner's lib must be a list on one line"
                }
                dict set entry lib $values
            }
        }
    }
    return [close_corner $corners $entry $config]
}

proc ital::histograms::close_corner {corners entry config} {
    if {[llength $entry] == 0} {
        return $corners
    }
    if {![dict exists $entry name]} {
        ital::fail "[shown $config] has a \[\[corner\]\] without a name"
    }
    set libraries [expr {[dict exists $entry lib] ? [dict get $entry lib] : {}}]
    set unlike [expr {[dict exists $entry unlike_kit] ? [dict get $entry unlike_kit] : ""}]
    dict set corners [dict get $entry name] [dict create lib $libraries unlike $unlike]
    return $corners
}

# Read the strings of one key = "text" or key = ["text", ...] line
proc ital::histograms::toml_strings {line config number} {
    set string {"(?:[^"\\]|\\.)*"}
    set value "^\[A-Za-z_\]+\\s*=\\s*(?:($string)|\\\[\\s*((?:$string\\s*,\\s*)*(?:$string)?)\\s*,?\\s*\\\])\\s*(?:#.*)?\$"
    if {![regexp $value $line -> single list]} {
        ital::fail "[shown $config]:$number: unreadable line: $line"
    }
    set strings [regexp -all -inline $string "$single$list"]
    return [lmap item $strings {string map {\\\" \" \\\\ \\} [string range $item 1 end-1]}]
}

# The library

# Read the timing groups of every cell
# Returns a dict of cell to a list of groups, each a dict of name (the arc
# as signoff names it), sense and tables, whose figures are in ps and fF.
proc ital::histograms::read_library {paths} {
    set cells {}
    foreach path $paths {
        set tree [ital::liberty::read $path]
        set time_ps [expr {[ital::header::unit $tree time_unit \
            [ital::liberty::attribute $tree time_unit] $ital::header::time_scale] * 1e12}]
        set arguments [ital::liberty::complex_args $tree capacitive_load_unit]
        if {[llength $arguments] != 2} {
            ital::fail "$path: capacitive_load_unit needs a value and a unit"
        }
        set load_ff [expr {[ital::header::unit $tree capacitive_load_unit \
            [join [lmap argument $arguments {ital::liberty::unquote $argument}] ""] $ital::header::capacitance_scale] * 1e15}]
        set templates {}
        foreach template [ital::liberty::groups $tree lu_table_template] {
            dict set templates [ital::liberty::name $template] $template
        }

        foreach cell [ital::liberty::groups $tree cell] {
            set groups {}
            foreach pin [ital::liberty::groups $cell pin] {
                foreach timing [ital::liberty::groups $pin timing] {
                    lappend groups {*}[read_timing $cell $pin $timing $templates $time_ps $load_ff]
                }
            }
            dict set cells [ital::liberty::name $cell] $groups
        }
    }
    return $cells
}

# One entry for each related pin of a timing group
proc ital::histograms::read_timing {cell pin timing templates time_ps load_ff} {
    set output [ital::liberty::name $pin]
    set sense [ital::liberty::attribute_or $timing timing_sense ""]
    set when [ital::liberty::attribute_or $timing when 1]
    set condition ""
    if {$when ne "1"} {
        regsub -all {\s*([^\w\s])\s*} $when {\1} condition
        set condition @[string map {* &} $condition]
    }
    set tables {}
    foreach table_name {cell_rise cell_fall rise_transition fall_transition} {
        foreach table [ital::liberty::groups $timing $table_name] {
            dict set tables $table_name [read_table $cell $table $templates $time_ps $load_ff]
        }
    }
    set result {}
    foreach related [ital::liberty::attribute_or $timing related_pin ""] {
        lappend result [dict create name $related-$output$condition sense $sense tables $tables]
    }
    return $result
}

# Read a table's axes and values in ps and fF
proc ital::histograms::read_table {cell table templates time_ps load_ff} {
    set where "cell [ital::liberty::name $cell] [ital::liberty::type $table]"
    set template_name [ital::liberty::name $table]
    if {![dict exists $templates $template_name]} {
        ital::fail "$where: no lu_table_template $template_name"
    }
    set template [dict get $templates $template_name]
    set axes {}
    foreach number {1 2} {
        set variable [ital::liberty::attribute_or $template variable_$number ""]
        set source [expr {[catch {ital::liberty::complex_args $table index_$number}] ? $template : $table}]
        set index [ital::liberty::numbers [lindex [ital::liberty::complex_args $source index_$number] 0]]
        switch -- $variable {
            input_net_transition {
                lappend axes [list slew ps [lmap value $index {expr {$value * $time_ps}}]]
            }
            total_output_net_capacitance {
                lappend axes [list load fF [lmap value $index {expr {$value * $load_ff}}]]
            }
            default {
                ital::fail "$where: template $template_name has variable_$number '$variable', not a slew or a load"
            }
        }
    }
    set values [lmap row [ital::liberty::complex_args $table values] {
        lmap value [ital::liberty::numbers $row] {expr {$value * $time_ps}}
    }]
    return [dict create axes $axes values $values]
}

# Find the one timing group that an arc's name and table settle
# An arc with both senses has two groups of the same name. Signoff's arcs
# check then adds ~pos or ~neg to the name, and the reference file does not,
# so there the value at the row's index decides. Where both groups hold the
# same value, OCCURRENCE decides, as signoff writes the rows of the groups in
# the library's order: the second row of one table and index is the second
# group's.
proc ital::histograms::find_group {library cell arc table item {value ""}} {
    if {![dict exists $library $cell]} {
        ital::fail "$item: the library has no cell $cell"
    }
    set base $arc
    set suffix ""
    regexp {^(.*)~([a-z]+)$} $arc -> base suffix
    set found {}
    foreach group [dict get $library $cell] {
        if {[dict get $group name] eq $base && [dict exists $group tables $table]
                && ($suffix eq "" || [string range [dict get $group sense] 0 2] eq $suffix)} {
            lappend found $group
        }
    }
    if {[llength $found] == 0} {
        ital::fail "$item: the library has no arc $arc of $cell with a $table table"
    }
    if {[llength $found] > 1 && $value ne ""} {
        lassign $value index ps occurrence
        set matching [lmap group $found {
            set values [dict get $group tables $table values]
            if {[llength [lindex $values {*}$index]] != 1 || ![same_value [lindex $values {*}$index] $ps]} {
                continue
            }
            set group
        }]
        set ordered [lindex $found $occurrence-1]
        if {[llength $matching] > 1 && $ordered in $matching} {
            set matching [list $ordered]
        }
        if {[llength $matching] != 1} {
            ital::fail "$item: the arc $arc of $cell has timing groups of both senses, and [llength $matching] of them give $ps ps at index $index, not one"
        }
        set found $matching
    }
    if {[llength $found] > 1} {
        set list [join [lmap group $found {dict get $group sense}] " and "]
        ital::fail "$item: the name does not settle the timing sense, as $cell has [llength $found] timing groups for $arc with a $table table ($list)"
    }
    set group [lindex $found 0]
    set sense [dict get $group sense]
    if {$sense ni $ital::histograms::senses} {
        set shown [expr {$sense eq "" ? "no timing_sense" : "timing_sense $sense"}]
        ital::fail "$item: the arc $arc of $cell has $shown, outside the classes positive_unate and negative_unate"
    }
    return $group
}

# Compare a table value with a reference file's, which holds six digits
proc ital::histograms::same_value {first second} {
    return [expr {abs($first - $second) <= 1e-5 * max(abs($first), abs($second))}]
}

proc ital::histograms::table_value {table index item} {
    set values [dict get $table values]
    lassign $index row column
    if {$row >= [llength $values] || $column >= [llength [lindex $values $row]]} {
        ital::fail "$item: index $index lies outside the library's table"
    }
    return [lindex $values $row $column]
}

# Describe a grid point by its index and its slew and load
proc ital::histograms::grid_point {table index item} {
    table_value $table $index $item
    set words [list "grid point $index"]
    foreach position $index axis [dict get $table axes] {
        lassign $axis name unit values
        lappend words "$name [format %.4g [lindex $values $position]] $unit"
    }
    return [join $words ", "]
}

# Signoff's report

# Read the arcs items, inputs, figures, version and verdict
proc ital::histograms::read_signoff {path} {
    package require json
    if {![file exists $path]} {
        ital::fail "no signoff report at [shown $path]; run signoff first"
    }
    if {[catch {json::json2dict [ital::read_file $path]} report]} {
        ital::fail "[shown $path] is not readable JSON: $report"
    }
    if {![dict exists $report checks arcs items]} {
        ital::fail "[shown $path] has no checks.arcs.items, the section the histograms read"
    }
    set result [dict create items [dict get $report checks arcs items] path $path]
    foreach key {inputs figures version verdict} {
        dict set result $key [expr {[dict exists $report $key] ? [dict get $report $key] : {}}]
    }
    return $result
}

# Require the library that signoff read, by its digest
proc ital::histograms::check_library {signoff libraries} {
    set inputs [dict get $signoff inputs]
    foreach entry $libraries {
        lassign $entry written path
        if {![dict exists $inputs $written]} {
            ital::fail "the signoff report does not list the library $written among its inputs, so the timing senses could come from another library"
        }
        set digest [dict get [ital::sha256_files [list $path]] $path]
        if {$digest ne [dict get $inputs $written]} {
            ital::fail "the library $written differs from the one that signoff read; run signoff again"
        }
    }
}

# Measure the arcs items of one corner against ngspice
# Returns the records and the count of items left out, by kind.
proc ital::histograms::arc_errors {items corner library} {
    set records {}
    set left {}
    foreach item $items {
        if {![dict exists $item name]} {
            ital::fail "an arcs item has no name"
        }
        set name [dict get $item name]
        set parts [split $name /]
        lassign $parts cell item_corner kind arc edge
        if {$item_corner ne $corner} {
            continue
        }
        if {$kind ni $ital::histograms::quantities} {
            dict incr left $kind
            continue
        }
        if {[llength $parts] < 5 || $edge ni $ital::histograms::edges} {
            ital::fail "arcs item $name: no rise or fall edge where the name should have it"
        }
        set place ""
        foreach part [lrange $parts 5 end] {
            if {$part eq "between"} {
                append place ", between grid points"
            } elseif {[regexp {^bend([0-9]+)$} $part -> bend]} {
                append place ", point $bend about the sharpest bend of the tables"
            } else {
                ital::fail "arcs item $name: unknown part $part after the edge"
            }
        }

        lassign [item_numbers $item $name] table ngspice
        lassign $ngspice low high
        if {$kind eq "delay"} {
            set reference $high
        } elseif {$table < $low} {
            set reference $low
        } elseif {$table > $high} {
            set reference $high
        } else {
            set reference $table
        }
        if {$reference <= 0} {
            ital::fail "arcs item $name: ngspice gives $reference ps, from which no relative error follows"
        }

        if {![regexp {at slew ([^ ]+) ps \([^)]*\), load ([^ ]+) fF} [dict get $item text] -> slew load]} {
            ital::fail "arcs item $name: the text gives no slew and load"
        }
        set table_name [expr {$kind eq "delay" ? "cell_$edge" : "${edge}_transition"}]
        set group [find_group $library $cell $arc cell_$edge "arcs item $name"]
        lappend records [dict create source arcs quantity $kind edge $edge sense [dict get $group sense] \
            error [expr {100.0 * ($table - $reference) / $reference}] \
            where "$cell [lindex [split $arc ~] 0] $table_name, slew $slew ps, load $load fF$place"]
    }
    return [dict create records $records left $left]
}

# Check the table and ngspice figures of one item
proc ital::histograms::item_numbers {item name} {
    if {![dict exists $item table_ps] || ![ital::finite [dict get $item table_ps]]} {
        ital::fail "arcs item $name has no numeric table_ps"
    }
    if {![dict exists $item ngspice_ps] || [llength [dict get $item ngspice_ps]] != 2} {
        ital::fail "arcs item $name has no ngspice_ps pair of a low and a high figure"
    }
    lassign [dict get $item ngspice_ps] low high
    if {![ital::finite $low] || ![ital::finite $high] || $low > $high} {
        ital::fail "arcs item $name has an ngspice_ps pair that is not a low and a high number: [dict get $item ngspice_ps]"
    }
    return [list [dict get $item table_ps] [list $low $high]]
}

# The reference file

# Read the delay and transition rows of a reference file
# Returns the rows, each a dict of the columns with quantity and edge, and the
# count of constraint rows left out.
proc ital::histograms::read_reference {path} {
    variable csv_columns
    variable kit_tables
    variable constraint_tables
    if {![file exists $path]} {
        ital::fail "no reference file at [shown $path]; run signoff first"
    }
    set lines [split [string trimright [ital::read_file $path] \n] \n]
    set header [csv_fields [lindex $lines 0] "[shown $path]:1"]
    foreach column $csv_columns {
        if {$column ni $header} {
            ital::fail "[shown $path] has no column $column in its header: [lindex $lines 0]"
        }
    }
    set rows {}
    set constraints 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "[shown $path]:$number"
        set fields [csv_fields $line $where]
        if {[llength $fields] != [llength $header]} {
            ital::fail "$where: [llength $fields] fields where the header has [llength $header]: $line"
        }
        set row {}
        foreach column $header field $fields {
            dict set row $column $field
        }
        set table [dict get $row table]
        if {$table in $constraint_tables} {
            incr constraints
            continue
        }
        if {![dict exists $kit_tables $table]} {
            ital::fail "$where: unknown table [dict get $row table]"
        }
        foreach column {own_ps kit_ps} {
            if {![ital::finite [dict get $row $column]]} {
                ital::fail "$where: $column is not a number: [dict get $row $column]"
            }
        }
        if {[dict get $row kit_ps] <= 0} {
            ital::fail "$where: kit_ps is [dict get $row kit_ps], from which no relative error follows"
        }
        if {![regexp {^[0-9]+ [0-9]+$} [dict get $row index]]} {
            ital::fail "$where: index is not two grid positions: [dict get $row index]"
        }
        lassign [dict get $kit_tables $table] quantity edge
        dict set row quantity $quantity
        dict set row edge $edge
        dict set row error [expr {100.0 * ([dict get $row own_ps] - [dict get $row kit_ps]) / [dict get $row kit_ps]}]
        dict set row line $number
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        ital::fail "[shown $path] has no delay or transition row"
    }
    return [dict create rows $rows constraints $constraints path $path]
}

# Split one line of the reference file
# Signoff quotes a field only where it holds a comma or a quote, which no
# cell, arc, table or number does, so a quote marks a line not understood.
proc ital::histograms::csv_fields {line where} {
    if {[string first \" $line] >= 0} {
        ital::fail "$where: a quoted field, which no column of the reference file should need: $line"
    }
    return [split $line ,]
}

# Class each reference row by the library's timing sense
proc ital::histograms::kit_errors {rows library} {
    set records {}
    set seen {}
    foreach row $rows {
        dict with row {}
        set item "reference row $line ($cell $arc $table $index)"
        dict incr seen [list $cell $arc $table $index]
        set occurrence [dict get $seen [list $cell $arc $table $index]]
        set group [find_group $library $cell $arc $table $item [list $index $own_ps $occurrence]]
        lappend records [dict create source kit quantity $quantity edge $edge sense [dict get $group sense] \
            error $error where "$cell $arc $table, [grid_point [dict get $group tables $table] $index $item]"]
    }
    return $records
}

# Median of the kit's tables per cell from a reference file
# Returns a dict of cell to rows, absolute and signed, the last two in
# percent, and rise and fall, each a dict of the same three.
proc ital::histograms::kit_medians {path} {
    return [cell_medians [dict get [read_reference $path] rows]]
}

proc ital::histograms::cell_medians {rows} {
    set errors {}
    foreach row $rows {
        dict lappend errors [dict get $row cell] [list [dict get $row edge] [dict get $row error]]
    }
    set result {}
    dict for {cell pairs} $errors {
        set entry [median_entry [lmap pair $pairs {lindex $pair 1}]]
        foreach edge $ital::histograms::edges {
            set values [lmap pair $pairs {expr {[lindex $pair 0] eq $edge ? [lindex $pair 1] : [continue]}}]
            dict set entry $edge [median_entry $values]
        }
        dict set result $cell $entry
    }
    return $result
}

proc ital::histograms::median_entry {values} {
    if {[llength $values] == 0} {
        return [dict create rows 0 absolute "" signed ""]
    }
    return [dict create rows [llength $values] absolute [median [lmap value $values {expr {abs($value)}}]] \
        signed [median $values]]
}

# Statistics

# The middle value, or the mean of the two middle values, as signoff takes it
proc ital::histograms::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        ital::fail "no value to take the median of"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Nearest rank: the smallest value with at least PERCENT of the values at or below it
proc ital::histograms::percentile {values percent} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        ital::fail "no value to take the percentile of"
    }
    set rank [expr {max(1, ($percent * $count + 99) / 100)}]
    return [lindex $sorted $rank-1]
}

# The record of the largest absolute error, the first of equal ones
proc ital::histograms::worst {records} {
    if {[llength $records] == 0} {
        ital::fail "no record to take the worst of"
    }
    set found [lindex $records 0]
    foreach record [lrange $records 1 end] {
        if {abs([dict get $record error]) > abs([dict get $found error])} {
            set found $record
        }
    }
    return $found
}

# Count absolute errors into the bins, each from its bound up to the next
proc ital::histograms::bin_counts {values} {
    variable bounds
    set counts [lrepeat [llength $bounds] 0]
    foreach value $values {
        set size [expr {abs($value)}]
        set bin 0
        foreach bound $bounds {
            if {$size >= $bound} {
                set at $bin
            }
            incr bin
        }
        lset counts $at [expr {[lindex $counts $at] + 1}]
    }
    return $counts
}

# Sum up every class of both sources
# Returns a dict of source to class, each class a dict of count, median,
# signed, percentile, worst (a record or empty) and bins.
proc ital::histograms::summarise {records} {
    variable sources
    variable percentile
    set result {}
    foreach source [dict keys $sources] {
        foreach class [classes] {
            lassign $class quantity edge sense
            set chosen {}
            foreach record $records {
                if {[dict get $record source] eq $source && [dict get $record quantity] eq $quantity
                        && [dict get $record edge] eq $edge && [dict get $record sense] eq $sense} {
                    lappend chosen $record
                }
            }
            set errors [lmap record $chosen {dict get $record error}]
            set sizes [lmap value $errors {expr {abs($value)}}]
            set entry [dict create count [llength $chosen] bins [bin_counts $errors] \
                median "" signed "" percentile "" worst ""]
            if {[llength $chosen] > 0} {
                dict set entry median [median $sizes]
                dict set entry signed [median $errors]
                dict set entry percentile [percentile $sizes $percentile]
                dict set entry worst [worst $chosen]
            }
            dict set result $source $class $entry
        }
    }
    return $result
}

proc ital::histograms::classes {} {
    variable quantities
    variable edges
    variable senses
    set result {}
    foreach quantity $quantities {
        foreach edge $edges {
            foreach sense $senses {
                lappend result [list $quantity $edge $sense]
            }
        }
    }
    return $result
}

# The report

proc ital::histograms::percent {value {digits 2}} {
    if {$value eq ""} {
        return -
    }
    return [format %.${digits}f%% $value]
}

proc ital::histograms::signed {value {digits 2}} {
    if {$value eq ""} {
        return -
    }
    return [format %+.${digits}f%% $value]
}

proc ital::histograms::markdown {corner signoff arcs reference summary medians inputs run command} {
    variable percentile
    set libraries [join [dict get $inputs libraries] ", "]
    set lines {}
    lappend lines "# Errors of the $corner tables by class of arcs" ""
    set files [shown [dict get $inputs json]]
    if {[dict get $inputs csv] ne ""} {
        append files ", [shown [dict get $inputs csv]]"
    }
    lappend lines "Generated by `$command` from $files\
        and the library $libraries, which gives each arc its timing sense. Do not edit it by hand." ""
    if {$run ne ""} {
        lappend lines "The inputs come from $run." ""
    } else {
        lappend lines "The signoff run ([signoff_words $signoff]) is named by its inputs and their SHA-256 digests." ""
        set rows {}
        dict for {path digest} [dict get $signoff inputs] {
            lappend rows [list $path [string range $digest 0 15]]
        }
        lappend lines [ital::report::table {Input {SHA-256, first 16 digits}} $rows] ""
    }

    lappend lines "## How the errors are measured" ""
    lappend lines "Each error is in percent of the reference, positive where ITAL's table is the larger.\
        A class is one quantity (delay or slew) of one output edge (rise or fall) and one timing sense\
        (positive_unate or negative_unate)." ""
    lappend lines "Against ngspice, signoff's arcs check gives for each delay and slew it simulated again\
        the table's figure and the lowest and highest figure of ngspice over the side states.\
        A delay must equal the slowest state, so its error is measured against the highest figure.\
        A slew may be that of any simulated state, so its error is zero inside the range and is measured\
        to the nearer end outside it." ""
    lappend lines "Against the kit, each grid point that signoff's reference check compared with the kit's table\
        of the same arc has the error (own - kit) / kit." ""
    lappend lines "The median is the middle absolute error, or the mean of the two middle ones for an even count,\
        as signoff takes it. The signed median is taken the same way over the signed errors.\
        The ${percentile}th percentile is by nearest rank, the smallest absolute error with at least\
        $percentile% of the class at or below it. The worst is the largest absolute error, the first in\
        the input where two are equal, and keeps its sign. A bin counts the absolute errors from its\
        lower bound up to its upper bound, the upper bound itself in the next bin.\
        A class without an entry has a count of 0 and dashes." ""

    set left [dict get $arcs left]
    set note [expr {[dict size $left] == 0 ? "" : " The histograms leave out [join [lmap {kind count} $left {string cat "$count $kind"}] {, }] items."}]
    lappend lines "## Arcs against ngspice" ""
    lappend lines "The arcs check gives [llength [dict get $arcs records]] delay and slew items at $corner.$note" ""
    lappend lines {*}[source_tables [dict get $summary arcs]]

    if {[dict get $inputs unlike] ne ""} {
        lappend lines "## The kit's tables" ""
        lappend lines "The configuration sets unlike_kit at $corner, [dict get $inputs unlike]. Sign-off compares no kit table there, so this report has no errors against the kit." ""
    } else {
        set constraints [dict get $reference constraints]
        set note [expr {$constraints == 0 ? "" : " The histograms leave out its $constraints constraint rows."}]
        lappend lines "## The kit's tables" ""
        lappend lines "The reference file gives [llength [dict get $reference rows]] delay and transition rows.$note" ""
        lappend lines {*}[source_tables [dict get $summary kit]]

        lappend lines "### Median per cell" ""
        set all [lmap row [dict get $reference rows] {dict get $row error}]
        set figure kit_median_error_${corner}_extracted_pct
        set stated [expr {[dict exists $signoff figures $figure] ?
            " Signoff's figure $figure is [format %.4f%% [dict get $signoff figures $figure]], taken over the cells with extracted netlists." : ""}]
        lappend lines "Over all rows the median absolute error is [percent [median [lmap value $all {expr {abs($value)}}]] 4]\
            and the signed median is [signed [median $all] 4].$stated" ""
        set rows {}
        dict for {cell entry} $medians {
            set row [list $cell [dict get $entry rows] [percent [dict get $entry absolute]] [signed [dict get $entry signed]]]
            foreach edge {rise fall} {
                lappend row [percent [dict get $entry $edge absolute]] [signed [dict get $entry $edge signed]]
            }
            lappend rows $row
        }
        lappend lines [ital::report::table {Cell Rows Median {Signed median} {Rise median} {Rise signed} {Fall median} {Fall signed}} $rows] ""
    }

    lappend lines "## Histograms" ""
    lappend lines "gnuplot drew the same bin counts, by class, with a panel for each quantity and source." ""
    lappend lines "!\[Error histograms of $corner\]([file tail [dict get $inputs svg]])" ""
    return [join $lines \n]
}

proc ital::histograms::signoff_words {signoff} {
    set words {}
    if {[dict get $signoff version] ne ""} {
        lappend words "signoff [dict get $signoff version]"
    }
    if {[dict get $signoff verdict] ne ""} {
        lappend words "verdict [dict get $signoff verdict]"
    }
    return [join $words ", "]
}

# The class table and the bin table of one source
proc ital::histograms::source_tables {classes} {
    variable percentile
    variable bin_labels
    set rows {}
    set bins {}
    dict for {class entry} $classes {
        set name [join $class ", "]
        set worst [dict get $entry worst]
        if {$worst eq ""} {
            lappend rows [list $name 0 - - - - -]
        } else {
            lappend rows [list $name [dict get $entry count] [percent [dict get $entry median]] \
                [signed [dict get $entry signed]] [percent [dict get $entry percentile]] \
                [signed [dict get $worst error]] [dict get $worst where]]
        }
        lappend bins [list $name {*}[dict get $entry bins]]
    }
    set labels [lmap label $bin_labels {string map {> {over }} $label}]
    return [list [ital::report::table [list Class Count Median {Signed median} "${percentile}th percentile" Worst Where] $rows] "" \
        "The bins of absolute error in percent:" "" \
        [ital::report::table [list Class {*}$labels] $bins] ""]
}

# The SVG

# Step the count axis by 1, 2 or 5 times a power of ten, four steps or fewer
# Fewer ticks keep the SVG of four panels under the 50,000 bytes of a
# committed file.
proc ital::histograms::tick_step {top} {
    for {set scale 1} {1} {set scale [expr {$scale * 10}]} {
        foreach factor {1 2 5} {
            if {$factor * $scale * 4 >= $top} {
                return [expr {$factor * $scale}]
            }
        }
    }
}

# Draw the bin counts with gnuplot from a data file in the build folder
# RUN names the run that made the inputs, in the title
proc ital::histograms::plot {corner summary svg {run ""} {used ""}} {
    variable bin_labels
    variable sources
    variable quantities
    if {$used eq ""} {
        set used [dict keys $sources]
    }
    if {[auto_execok gnuplot] eq ""} {
        ital::fail "gnuplot is missing, and the histograms need it for [shown $svg]; install Debian's gnuplot-nox"
    }
    set data [ital::build histograms errors_$corner.dat]
    set script [ital::build histograms errors_$corner.gp]

    # Write one column a class, one block a panel
    set text "# Generated by bin/ital histograms: bin counts of absolute error in percent\n"
    set panels {}
    foreach source $used {
        foreach quantity $quantities {
            set chosen [lmap class [classes] {expr {[lindex $class 0] eq $quantity ? $class : [continue]}}]
            append text "# $source $quantity: bin [join [lmap class $chosen {join [lrange $class 1 end] /}] { }]\n"
            set highest 0
            set bin 0
            foreach label $bin_labels {
                set counts [lmap class $chosen {lindex [dict get $summary $source $class bins] $bin}]
                set highest [tcl::mathfunc::max $highest {*}$counts]
                append text "$label [join $counts { }]\n"
                incr bin
            }
            append text "\n\n"
            lappend panels [list "[string totitle $quantity] [dict get $sources $source]" $chosen $highest]
        }
    }
    ital::write_file $data $text

    set title "Error histograms of $corner by class"
    if {$run ne ""} {
        append title ", from $run"
    }
    set quoted [lmap path [list $svg $data] {string cat ' [string map {' ''} $path] '}]
    lassign $quoted svg_text data_text
    set lines [list "# Generated by bin/ital histograms" \
        "set terminal svg size 760,520 font 'sans,10' noenhanced" \
        "set output $svg_text" \
        "set multiplot layout [llength $used],2 title '[string map {' ''} $title]'" \
        "set tics nomirror" \
        "set border 3" \
        "set style data histograms" \
        "set style histogram clustered gap 1" \
        "set style fill solid 0.8 noborder" \
        "set key top right font ',8'" \
        "set xlabel 'absolute error, %'" \
        "set ylabel 'count'"]
    set block 0
    foreach panel $panels {
        lassign $panel title chosen highest
        set top [expr {max(1, int(ceil($highest * 1.6)))}]
        lappend lines "set title '$title'" "set yrange \[0:$top\]" "set ytics 0, [tick_step $top]"
        set curves {}
        set column 2
        foreach class $chosen {
            set using [expr {$column == 2 ? "$column:xtic(1)" : $column}]
            lappend curves "$data_text index $block using $using title '[join [lrange $class 1 end] {, }]'"
            incr column
        }
        lappend lines "plot [join $curves {, }]"
        incr block
    }
    lappend lines "unset multiplot" "set output"
    ital::write_file $script "[join $lines \n]\n"

    # Fail on any word from gnuplot, which prints only warnings and errors
    file delete $svg
    file mkdir [file dirname $svg]
    set status [catch {exec {*}[ital::watchdog 60] gnuplot $script 2>@1} message options]
    ital::check_exit gnuplot $status $message $options 60
    if {[string trim $message] ne ""} {
        ital::fail "gnuplot printed for [shown $script]: [lindex [split [string trim $message] \n] 0]"
    }
    if {![file exists $svg] || [string first "<svg" [ital::read_file $svg]] < 0} {
        ital::fail "gnuplot wrote no SVG at [shown $svg]"
    }
}
