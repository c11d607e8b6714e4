# Deck chunks: their sizes, whole rows, and a point in a large chunk against the point alone

source [file join [file dirname [info script]] common.tcl]

set ::env(ITAL_BUILD) [scratch chunk]
set size $ital::deck::deck_points

# Members of N rows of LENGTH loads, one row a slew, all in one group
proc rows {count length {group g}} {
    set members {}
    for {set row 0} {$row < $count} {incr row} {
        for {set load 0} {$load < $length} {incr load} {
            lappend members [list $group.$row.$load $group $row $load {} text]
        }
    }
    return $members
}

# Check that no row is split between chunks
proc rows_whole {chunks} {
    set home {}
    set index 0
    foreach chunk $chunks {
        foreach member $chunk {
            set row [list [lindex $member 1] [lindex $member 2]]
            if {[dict exists $home $row] && [dict get $home $row] != $index} {
                return 0
            }
            dict set home $row $index
        }
        incr index
    }
    return 1
}

puts "chunk: sizes and rows"

test chunks-even {1584 points of 12-point rows make the fewest decks of whole rows that hold the deck size} {
    set chunks [ital::deck::chunks [rows 132 12]]
    set sizes [lmap chunk $chunks {llength $chunk}]
    list [llength $chunks] [tcl::mathop::+ {*}$sizes] \
        [expr {[tcl::mathfunc::max {*}$sizes] < $size + 12 && [tcl::mathfunc::min {*}$sizes] > $size / 2}] [rows_whole $chunks]
} [list [expr {(1584 + $size - 1) / $size}] 1584 1 1]

test chunks-as-many-as-jobs {eight times the deck size makes eight decks, enough for eight jobs} {
    llength [ital::deck::chunks [rows [expr {8 * $size / 10}] 10]]
} 8

test chunks-size {a given size overrides the minimum, and a row is never split} {
    list [llength [ital::deck::chunks [rows 12 12] 1]] [llength [ital::deck::chunks [rows 20 12] 240]]
} {12 1}

test chunks-order {chunks keep the rows in order} {
    set chunks [ital::deck::chunks [rows 20 12]]
    set order {}
    foreach chunk $chunks {
        foreach member $chunk {
            lappend order [lindex $member 2]
        }
    }
    expr {$order eq [lsort -integer $order]}
} 1

test chunks-at-size {a pass of the deck size stays in one deck} {
    set members [rows $size 1]
    list [llength $members] [llength [ital::deck::chunks $members]]
} [list $size 1]

test chunks-past-size {one point more than the deck size makes two decks} {
    llength [ital::deck::chunks [rows [expr {$size + 1}] 1]]
} 2

test chunks-empty {no member makes no chunk} {
    ital::deck::chunks {}
} {}

puts "chunk: inv_1 in one deck of its grid, then points alone"

set corner tt_025C_1v80
set name sky130_fd_sc_hd__inv_1
ital::header::build $corner [list $name]
ital::extract::corner $corner [list $name]
set cell [ital::char::prepare $corner $name [ital::header::load [ital::build header $corner.dict]]]
set context [dict get $cell context]
set points [ital::char::grid_points $cell]
set decks [ital::deck::write $context $points large [llength $points]]
foreach deck $decks {
    ital::run::deck $deck
}
set hashes [lmap point $points {ital::char::hash $context $point}]
set first {}
foreach hash $hashes {
    dict set first $hash [ital::run::result $hash]
}

puts "chunk: the same deck keeping every plot and vector"
set plain [file rootname [lindex $decks 0]].plain.sp
ital::write_file $plain [join [lmap line [split [ital::read_file [lindex $decks 0]] \n] {
    expr {[regexp {^\s*destroy all\s*$|^\.save\s} $line] ? [continue] : $line}
}] \n]
file delete -force [ital::build points]
ital::run::deck $plain

test chunk-plots-identical {destroy all and .save leave every figure of the deck identical} {
    set differing 0
    foreach hash $hashes {
        if {[ital::run::result $hash] ne [dict get $first $hash]} {
            incr differing
        }
    }
    list [regexp -all -line {^\s*destroy all$} [ital::read_file [lindex $decks 0]]] \
        [regexp -all -line {^\.save } [ital::read_file [lindex $decks 0]]] \
        [regexp -all -line {^\s*destroy all$|^\.save } [ital::read_file $plain]] $differing
} [list [expr {2 * [llength $points]}] 1 0 0]

puts "chunk: the same deck loading the kit's models with .lib"
set models [ital::kit_path models]
set section [ital::deck::model_section $models tt]
set library [file rootname [lindex $decks 0]].library.sp
set text [ital::read_file [lindex $decks 0]]
if {[string first $section $text] < 0} {
    error "the deck does not hold the kit's tt section written out"
}
ital::write_file $library [string map [list $section ".lib \"$models\" tt"] $text]
file delete -force [ital::build points]
ital::run::deck $library

test chunk-section-identical {the tt section written out gives every figure that .lib of the kit's file gives} {
    set differing 0
    foreach hash $hashes {
        if {[ital::run::result $hash] ne [dict get $first $hash]} {
            incr differing
        }
    }
    list [regexp -all -line {^\.lib } $text] [regexp -all -line {^\.lib } [ital::read_file $library]] $differing
} {0 1 0}

# Keep the chunk's results, then run three points alone: lightest, middle and heaviest load
set alone {}
foreach index [list 0 [expr {[llength $points] / 2}] [expr {[llength $points] - 1}]] {
    lappend alone [lindex $points $index]
}
set large {}
foreach point $alone {
    set hash [ital::char::hash $context $point]
    dict set large $hash [ital::run::result $hash]
    file delete [ital::build points $hash.txt]
}
foreach point $alone {
    foreach deck [ital::deck::write $context [list $point] alone 1] {
        ital::run::deck $deck
    }
}

test chunk-one-deck {the grid ran in one deck} {
    llength $decks
} 1

test chunk-alone-agrees {each point alone agrees with the large chunk within the settle tolerance} {
    set worst 0.0
    dict for {hash values} $large {
        set single [ital::run::result $hash]
        foreach figure {cell_rise cell_fall rise_transition fall_transition charge_rise charge_fall} {
            set a [dict get $values $figure]
            set b [dict get $single $figure]
            set worst [expr {max($worst, abs($a - $b) / max(abs($a), abs($b)))}]
        }
    }
    puts "chunk: largest relative difference [format %.5f%% [expr {100 * $worst}]], bound [expr {100 * $ital::deck::settle_fraction}]%"
    expr {$worst <= $ital::deck::settle_fraction}
} 1

cleanupTests
