# ITAL commands

namespace eval ital::command {}

# Count the processors a run may use
proc ital::command::jobs {} {
    if {[info exists ::env(ITAL_JOBS)]} {
        return $::env(ITAL_JOBS)
    }
    return [exec nproc]
}

proc ital::command::header {settings} {
    ital::header::build [dict get $settings -corner] [dict get $settings -cells] -kit [dict get $settings -kit]
}

proc ital::command::extract {settings} {
    ital::extract::corner [dict get $settings -corner] [dict get $settings -cells] -kit [dict get $settings -kit]
}

proc ital::command::char {settings} {
    set outcome [ital::char::run [dict get $settings -corner] [dict get $settings -cells] \
        -jobs [dict get $settings -jobs] -kit [dict get $settings -kit]]
    foreach entry $outcome {
        lassign $entry name status reason
        ital::say "$name: $status[expr {$reason eq "" ? "" : " ($reason)"}]"
    }
    ital::char::require_rows [dict get $settings -corner] $outcome [file join $ital::root signoff pending]
}

proc ital::command::cell {settings} {
    set options [dict create -jobs [dict get $settings -jobs] -kit [dict get $settings -kit]]
    switch -- [dict get $settings -stage] {
        fresh { set call ital::char::run_cell }
        train { set call ital::train::run_cell }
        default { ital::fail "unknown stage [dict get $settings -stage]; it is fresh or train" }
    }
    lassign [$call [dict get $settings -corner] [dict get $settings -cell] $options] name status reason
    ital::say "$name: $status[expr {$reason eq "" ? "" : " ($reason)"}]"
}

# Train the cells at the training shifts, each as soon as its fresh run is done
proc ital::command::train {settings} {
    set corner [dict get $settings -corner]
    set options [dict create -jobs [dict get $settings -jobs] -kit [dict get $settings -kit]]
    set names [dict get $settings -cells]
    if {[llength $names] == 1} {
        set outcome [list [ital::char::run_cell $corner [lindex $names 0] $options]]
        lappend outcome [ital::train::run_cell $corner [lindex $names 0] $options]
        set outcome [lrange $outcome 1 end]
    } else {
        set outcome [ital::char::dispatch $corner $names $options train]
    }
    foreach entry $outcome {
        lassign $entry name status reason
        ital::say "$name trained: $status[expr {$reason eq "" ? "" : " ($reason)"}]"
    }
}

proc ital::command::fit {settings} {
    set corner [dict get $settings -corner]
    set names [dict get $settings -cells]
    ital::fit::run $corner $names
    set report [dict get $settings -report]
    if {$report ne ""} {
        set command "bin/ital fit -corner $corner -report $report"
        if {[info exists ::env(ITAL_BUILD)]} {
            set command "ITAL_BUILD=[ital::histograms::shown $::env(ITAL_BUILD)] $command"
        }
        set counts [ital::fit::report $corner $names $report $command]
        ital::say "wrote $report: [dict get $counts below] of [dict get $counts lines] lines below R² $ital::fit::thesis_r2"
    }
}

proc ital::command::scale {settings} {
    set corner [dict get $settings -corner]
    set path [dict get $settings -mission]
    if {$path eq ""} {
        if {[dict get $settings -shift] eq ""} {
            ital::fail "scale needs -shift MV or -mission FILE"
        }
        ital::scale::run $corner [dict get $settings -cells] [dict get $settings -shift]
        return
    }
    set mission [ital::nbti::mission $path]
    set coefficients [ital::nbti::coefficients [ital::nbti::coefficient_path $mission [dict get $settings -coefficients]]]
    set result [ital::nbti::run $mission $coefficients]
    mission_warnings $path $result
    set name [file rootname [file tail $path]]
    ital::say "mission $name: PMOS threshold shift [::format %.3f [dict get $result shift]] mV"
    ital::scale::run $corner [dict get $settings -cells] [dict get $result shift] -name ${corner}_$name
}

# Check every aged library of the corner against its reference netlists
proc ital::command::check {settings} {
    set corner [dict get $settings -corner]
    set report [dict get $settings -report]
    set command "bin/ital check -corner $corner"
    if {$report ne ""} {
        append command " -report $report"
    }
    if {[info exists ::env(ITAL_BUILD)]} {
        set command "ITAL_BUILD=[ital::histograms::shown $::env(ITAL_BUILD)] $command"
    }
    ital::check::run $corner [dict get $settings -cells] [ital::scale::libraries $corner] \
        -jobs [dict get $settings -jobs] -report $report -command $command
}

# Warn of a mission's temperatures outside the model's range
proc ital::command::mission_warnings {path result} {
    foreach temperature [dict get $result extrapolated] {
        ital::warn "$path runs at $temperature C, outside the model's $ital::nbti::coldest to $ital::nbti::hottest C, so the model is extrapolated there"
    }
}

# Report the shipped missions
proc ital::command::missions {settings} {
    set report [dict get $settings -report]
    set paths [ital::nbti::shipped]
    ital::nbti::report $paths $report "bin/ital missions -report $report"
    ital::say "wrote $report: [llength $paths] missions"
}

# Print a mission's shift and its shift year by year
proc ital::command::mission {settings path} {
    set mission [ital::nbti::mission $path]
    set coefficient_path [ital::nbti::coefficient_path $mission [dict get $settings -coefficients]]
    set coefficients [ital::nbti::coefficients $coefficient_path]
    set result [ital::nbti::run $mission $coefficients -probability [dict get $settings -probability]]
    mission_warnings $path $result
    puts "mission [file rootname [file tail $path]] with the coefficients [file tail $coefficient_path], stress probability [dict get $result probability]"
    puts [::format "%-6s %-14s %s" year "trapped charge" "shift (mV)"]
    foreach row [dict get $result years] {
        puts [::format "%-6d %-14.6g %.4f" [dict get $row year] [dict get $row charge] [dict get $row shift]]
    }
    puts "shift [::format %.4f [dict get $result shift]] mV"
}

# Print each instance input pin's shares of the simulated time
proc ital::command::activity {settings} {
    set corner [dict get $settings -corner]
    set vcd [dict get $settings -vcd]
    if {$vcd eq ""} {
        set vcd [ital::adder::simulate $corner]
    }
    set activity [ital::activity::read_vcd $vcd]
    set header [ital::header::load [ital::build header $corner.dict]]
    puts [::format "%-12s %-26s %-5s %-8s %s" instance cell pin low "x or z"]
    foreach entry [dict get [ital::adder::read_netlist [ital::adder::mapped $corner]] instances] {
        lassign $entry instance cell
        foreach pin [ital::adder::cell_inputs $header $cell] {
            set fractions [ital::activity::low_fraction $activity ital_testbench.dut.$instance.$pin]
            puts [::format "%-12s %-26s %-5s %-8.4f %.4f" $instance $cell $pin \
                [dict get $fractions low] [dict get $fractions unknown]]
        }
    }
}

# Print the cells of a limits file
proc ital::command::cells {settings path} {
    puts [join [ital::limits_cells $path]]
}

# Age the mapped adder and write its report
proc ital::command::adder {settings} {
    set corner [dict get $settings -corner]
    set result [ital::adder::run $corner -jobs [dict get $settings -jobs]]
    set report [dict get $settings -report]
    if {$report ne ""} {
        ital::adder::report $result $report "bin/ital adder -jobs [dict get $settings -jobs] -report $report"
        ital::say "wrote $report"
    }
    set problems [ital::adder::judge $result [file join $ital::root signoff pending]]
    if {[llength $problems] > 0} {
        ital::fail "the adder's timed paths fail:\n[join $problems \n]"
    }
    ital::say "every gated path of the adder is within $ital::adder::path_bound% of the transistor-level deck"
}

proc ital::command::run {settings deck} {
    ital::run::deck $deck
}

proc ital::command::shift {settings} {
    set corner [dict get $settings -corner]
    set cells [dict get $settings -cells]
    set report [dict get $settings -report]
    ital::shift::run $corner $cells -kit [dict get $settings -kit]
    if {$report ne ""} {
        set words [list bin/ital shift -corner $corner -cells "\"[lrange $cells 0 end]\"" -report $report]
        ital::report::vth_bench $corner $report [join $words " "]
        ital::say "wrote $report"
    }
}

proc ital::command::netlists {settings} {
    ital::netlists::run [dict get $settings -cells] -kit [dict get $settings -kit]
}

proc ital::command::write {settings} {
    ital::write::fresh [dict get $settings -corner] [dict get $settings -cells]
}

proc ital::command::report {settings} {
    ital::report::characterisation [dict get $settings -corner] [dict get $settings -cells] [dict get $settings -out]
}

proc ital::command::histograms {settings} {
    set corner [dict get $settings -corner]
    set words [list bin/ital histograms -corner $corner]
    if {[dict get $settings -config] ne "signoff/ital.toml"} {
        lappend words -config [dict get $settings -config]
    }
    foreach option {-report -json -csv -run} {
        if {[dict get $settings $option] ne ""} {
            lappend words $option [dict get $settings $option]
        }
    }
    set result [ital::histograms::run $corner -config [file join $ital::root [dict get $settings -config]] \
        -report [dict get $settings -report] -json [dict get $settings -json] \
        -csv [dict get $settings -csv] -run [dict get $settings -run] -command [join [lmap word $words {
            expr {[regexp {^[-\w./]+$} $word] ? $word : "\"$word\""}
        }] " "]]
    ital::say "wrote [ital::histograms::shown [dict get $result report]] and [ital::histograms::shown [dict get $result svg]]: [dict get $result arcs] arcs items, [dict get $result kit] kit rows"
}

proc ital::command::bench {settings} {
    set corner [dict get $settings -corner]
    set report [dict get $settings -report]
    set result [ital::bench::run $corner $report "bin/ital bench -corner $corner -report $report" [jobs]]
    ital::say "wrote $report: the cached make took [::format %.3f [dict get $result make ratio]] of a cold build"
}

# Map the adder to one library, or to every library ITAL wrote
proc ital::command::map {settings} {
    set library [dict get $settings -lib]
    ital::mapping::run [expr {$library ne "" ? [list $library] : [ital::mapping::libraries]}] \
        -listed [ital::mapping::listed [file join $ital::root signoff pending]]
}

# Round trip of a kit corner or of any library
proc ital::command::roundtrip {settings} {
    set report [dict get $settings -report]
    if {[dict get $settings -lib] ne ""} {
        set result [ital::roundtrip::run_library [dict get $settings -lib]]
        set words [list bin/ital roundtrip -lib [dict get $settings -lib]]
    } else {
        set result [ital::roundtrip::run [dict get $settings -corner]]
        set words [list bin/ital roundtrip -corner [dict get $settings -corner]]
    }
    set peak [ital::roundtrip::peak_memory]
    roundtrip_summary $result
    ital::roundtrip::check $result
    if {$report ne ""} {
        lappend words -report $report
        set times [ital::roundtrip::read_times [dict get $result library] 7]
        set ratio [ital::roundtrip::report $result $times $peak $report [join $words " "]]
        roundtrip_ratio $report $ratio $peak
    }
}

proc ital::command::roundtrip_summary {result} {
    set readback [dict get $result readback]
    ital::say "round trip: OpenSTA readback of [dict get $readback lines] lines, [dict get $readback differing] differing lines"
}

# Hold ITAL's read time to the architecture's bound
proc ital::command::roundtrip_ratio {report ratio peak} {
    ital::say "wrote $report: read time ratio [::format %.1f $ratio], peak [expr {$peak / 1024}] MB"
    if {$ratio > 20} {
        ital::fail "ITAL's read took [::format %.1f $ratio] times as long as OpenSTA's, over the bound of 20"
    }
}

# Round trip of a kit corner, then every library of the kit
# The report is written before any check fails the run, so that it shows
# every library that differs.
proc ital::command::survey {settings} {
    set corner [dict get $settings -corner]
    set report [dict get $settings -report]
    set jobs [dict get $settings -jobs]
    set words [list bin/ital survey -corner $corner {*}[expr {$jobs == 2 ? "" : "-jobs $jobs"}] -report $report]

    set result [ital::roundtrip::run $corner]
    set peak [ital::roundtrip::peak_memory]
    roundtrip_summary $result
    set times [ital::roundtrip::read_times [dict get $result library] 7]

    set survey [ital::roundtrip::survey [ital::roundtrip::kit_libraries] [ital::build roundtrip survey] \
        -jobs $jobs -base [file join [ital::kit_root] libs.ref]]
    ital::roundtrip::survey_csv $survey [ital::build reports liberty_survey.csv]
    dict set result title "$corner and every library of the kit"
    set ratio [ital::roundtrip::report $result $times $peak $report [join $words " "] \
        [ital::roundtrip::survey_lines $survey]]

    all_checks {
        {ital::roundtrip::check $result}
        {ital::roundtrip::survey_check $survey}
        {roundtrip_ratio $report $ratio $peak}
    }
}

# Run every check, then fail with the messages of all that failed
# An error that is not ITAL's stops at once.
proc ital::command::all_checks {checks} {
    set failures {}
    foreach check $checks {
        if {[catch {uplevel 1 $check} message options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "ITAL"} {
                return -options $options $message
            }
            lappend failures $message
        }
    }
    if {[llength $failures] > 0} {
        ital::fail [join $failures "\nital: "]
    }
}

# Liberty tools

# Count groups by type
proc ital::command::describe_tree {tree} {
    set counts {}
    set stack [list $tree]
    while {[llength $stack] > 0} {
        set group [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        dict incr counts [ital::liberty::type $group]
        lappend stack {*}[ital::liberty::groups $group]
    }
    return $counts
}

proc ital::command::liberty_read {settings path} {
    set tree [ital::liberty::read $path]
    set counts [describe_tree $tree]
    set cells [expr {[dict exists $counts cell] ? [dict get $counts cell] : 0}]
    ital::say "$path: library [ital::liberty::name $tree], $cells cells, [tcl::mathop::+ {*}[dict values $counts]] groups"
}

proc ital::command::liberty_write {settings input output} {
    ital::liberty::write [ital::liberty::read $input] $output {*}$settings
    ital::say "wrote $output"
}

proc ital::command::liberty_subset {settings input output} {
    set cells [dict get $settings -cells]
    ital::liberty::write [ital::liberty::subset [ital::liberty::read $input] $cells] $output
    ital::say "wrote $output: [llength $cells] cells"
}

proc ital::command::liberty_merge {settings output args} {
    set merged [ital::liberty::merge [lmap path $args {ital::liberty::read $path}]]
    ital::liberty::write $merged $output
    ital::say "wrote $output: [llength [ital::liberty::groups $merged cell]] cells"
}

# Edit with -set PATH VALUE triples
proc ital::command::liberty_edit {settings input output args} {
    set tree [ital::liberty::read $input]
    foreach {flag path value} $args {
        set tree [ital::liberty::edit $tree $path $value]
    }
    ital::liberty::write $tree $output
    ital::say "wrote $output"
}

proc ital::command::liberty_split {settings input folder} {
    set split [ital::liberty::split_library [ital::liberty::read $input] $folder [dict get $settings -numbers]]
    ital::say "wrote [dict get $split files] files to $folder, the largest [dict get $split largest] bytes, [llength [dict get $split cut]] cells in parts"
}

# Join a split folder, reading the text before it is written
proc ital::command::liberty_join {settings folder output} {
    set text [ital::liberty::join_split $folder]
    set tree [ital::liberty::parse $text $output]
    ital::write_file $output $text
    ital::say "wrote $output: [llength [ital::liberty::groups $tree cell]] cells"
}

proc ital::command::liberty_compare {settings first second} {
    set result [ital::liberty::compare [ital::liberty::read $first] [ital::liberty::read $second]]
    ital::say "compared [dict get $result groups] groups, [dict get $result attributes] statements and [dict get $result values] values"
    foreach line [dict get $result first] {
        ital::say "differs at $line"
    }
    if {[dict get $result differences] > 0} {
        ital::fail "the libraries differ in [dict get $result differences] places"
    }
}
