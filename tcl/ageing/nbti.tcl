# ITAL trapping-detrapping NBTI model and mission scenarios

namespace eval ital::nbti {
    # Boltzmann's constant, eV/K, and the zero of the Celsius scale, K
    variable boltzmann 8.617333262e-5
    variable kelvin 273.15

    # Range of the model's temperatures, C; outside it a run reports an extrapolation
    variable coldest -40.0
    variable hottest 125.0

    # Keys of a coefficient file and of a mission
    variable coefficient_keys {A_NBTI B_NBTI K E_a T_ref E_T E_F_stress E_F_relax R beta}
    variable mission_keys {years stress_probability off_hours segments coefficients}
    variable segment_keys {hours temperature}

    variable hours_a_year 8760
}

# Read a file of comment lines and one dict
proc ital::nbti::read_dict {path what} {
    if {![file readable $path]} {
        ital::fail "cannot read the $what $path"
    }
    set lines {}
    foreach line [split [ital::read_file $path] \n] {
        if {![string match "#*" [string trim $line]]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {[catch {dict size $text} size] || $size == 0} {
        ital::fail "the $what $path holds no dict of keys and values"
    }
    return $text
}

# Check a dict's keys against the known and the required ones
proc ital::nbti::keys {entries known required what} {
    foreach key [dict keys $entries] {
        if {$key ni $known} {
            ital::fail "$what has an unknown key $key; the keys are [join $known {, }]"
        }
    }
    foreach key $required {
        if {![dict exists $entries $key]} {
            ital::fail "$what has no $key"
        }
    }
}

# Check that a value is a finite number, and more than LOW where LOW is given
proc ital::nbti::number {value where {low ""}} {
    if {![ital::finite $value]} {
        ital::fail "$where is '$value', not a finite number"
    }
    if {$low ne "" && $value <= $low} {
        ital::fail "$where is $value, not above $low"
    }
    return $value
}

# Read and check a coefficient file
proc ital::nbti::coefficients {path} {
    variable coefficient_keys
    set coefficients [read_dict $path "coefficient file"]
    keys $coefficients $coefficient_keys $coefficient_keys "the coefficient file $path"
    foreach key $coefficient_keys {
        number [dict get $coefficients $key] "$key of $path"
    }
    foreach key {B_NBTI K R beta} {
        number [dict get $coefficients $key] "$key of $path" 0
    }
    number [dict get $coefficients T_ref] "T_ref of $path" -273.15
    return $coefficients
}

# Read and check a mission scenario
proc ital::nbti::mission {path} {
    variable mission_keys
    variable segment_keys
    variable hours_a_year
    set mission [read_dict $path "mission"]
    keys $mission $mission_keys {years stress_probability off_hours segments} "the mission $path"
    set years [dict get $mission years]
    if {![string is integer -strict $years] || $years < 1} {
        ital::fail "years of $path is '$years', not a whole number of one or more"
    }
    set probability [number [dict get $mission stress_probability] "stress_probability of $path"]
    if {$probability < 0 || $probability > 1} {
        ital::fail "stress_probability of $path is $probability, not from 0 to 1"
    }
    set off [number [dict get $mission off_hours] "off_hours of $path"]
    if {$off < 0} {
        ital::fail "off_hours of $path is $off, a negative time"
    }
    set segments [dict get $mission segments]
    if {[llength $segments] == 0} {
        ital::fail "the mission $path has an empty temperature profile"
    }
    set total $off
    set index 0
    foreach segment $segments {
        incr index
        if {[catch {dict size $segment}]} {
            ital::fail "segment $index of $path is not a dict of hours and temperature"
        }
        keys $segment $segment_keys $segment_keys "segment $index of $path"
        set hours [number [dict get $segment hours] "hours of segment $index of $path"]
        if {$hours < 0} {
            ital::fail "hours of segment $index of $path is $hours, a negative time"
        }
        number [dict get $segment temperature] "temperature of segment $index of $path" -273.15
        set total [expr {$total + $hours}]
    }
    if {$total > $hours_a_year} {
        ital::fail "the segments and off hours of $path make $total hours a year, more than $hours_a_year"
    }
    return $mission
}

# Temperature factor of the trapped charge at temperature T, C, and stress probability D
# phi is an Arrhenius factor about T_ref times the occupancy of the trap
# level E_T at the effective Fermi level, which the stress probability sets
# between its stress and relaxed values.
proc ital::nbti::phi {coefficients temperature probability} {
    variable boltzmann
    variable kelvin
    dict with coefficients {}
    set kelvins [expr {$temperature + $kelvin}]
    set fermi [expr {$probability * $E_F_stress + (1.0 - $probability) * $E_F_relax}]
    return [expr {exp(-$E_a / $boltzmann * (1.0 / $kelvins - 1.0 / ($T_ref + $kelvin)))
        / (1.0 + exp(($E_T - $fermi) / ($boltzmann * $kelvins)))}]
}

# Mean trapped charge at the log of the equivalent time, u = ln(t / 1 s)
proc ital::nbti::charge {coefficients phi u} {
    return [expr {$phi * ([dict get $coefficients A_NBTI] + [dict get $coefficients B_NBTI] * $u)}]
}

# Log of the equivalent time that gives the charge N at PHI
proc ital::nbti::equivalent {coefficients phi n} {
    return [expr {($n / $phi - [dict get $coefficients A_NBTI]) / [dict get $coefficients B_NBTI]}]
}

# Add SECONDS to the equivalent time whose log is U, in the log
# This is ln(exp(u) + dt) taken without forming either exponential, as a
# fall of phi at a segment's start can make u far too large for exp.
proc ital::nbti::advance {u seconds} {
    if {$seconds <= 0} {
        return $u
    }
    set step [expr {log($seconds)}]
    set high [expr {max($u, $step)}]
    set low [expr {min($u, $step)}]
    return [expr {$high + log(1.0 + exp($low - $high))}]
}

# Run a mission and return the shift and a row for each year
# The charge starts at zero. Each powered segment finds the equivalent time
# that gives the present charge at its temperature and stress probability
# and advances it by the segment's length. The off hours of a year follow
# ITAL's own detrapping law, n / (1 + R (t_off / t_stress)^beta), where
# t_stress is the equivalent stress time at the last powered segment's phi,
# and the next powered segment starts from the lowered charge.
proc ital::nbti::run {mission coefficients args} {
    variable coldest
    variable hottest
    set options [dict merge {-probability ""} $args]
    set probability [dict get $mission stress_probability]
    if {[dict get $options -probability] ne ""} {
        set probability [dict get $options -probability]
    }
    set n 0.0
    set phi ""
    set u ""
    set years {}
    set trace {}
    set extrapolated {}
    for {set year 1} {$year <= [dict get $mission years]} {incr year} {
        set index 0
        foreach segment [dict get $mission segments] {
            incr index
            set where "year $year, segment $index"
            set temperature [dict get $segment temperature]
            if {$temperature > $hottest || $temperature < $coldest} {
                dict set extrapolated $temperature 1
            }
            set seconds [expr {[dict get $segment hours] * 3600.0}]
            if {$seconds == 0} {
                continue
            }
            set phi [phi $coefficients $temperature $probability]
            if {![ital::finite $phi] || $phi <= 0} {
                ital::fail "the temperature factor is '$phi' in $where at $temperature C"
            }
            # Start where the charge is zero, or at the present charge's equivalent time
            if {$n == 0} {
                set u [expr {-[dict get $coefficients A_NBTI] / double([dict get $coefficients B_NBTI])}]
            } else {
                set u [equivalent $coefficients $phi $n]
            }
            set u [advance $u $seconds]
            set n [charge $coefficients $phi $u]
            if {![ital::finite $n]} {
                ital::fail "the trapped charge is '$n' after $where"
            }
            lappend trace [dict create year $year segment $index charge $n]
        }
        set off [expr {[dict get $mission off_hours] * 3600.0}]
        if {$off > 0 && $n > 0 && $u ne ""} {
            # Take (t_off / t_stress)^beta through logs, as t_stress = exp(u) may overflow
            set ratio [expr {exp([dict get $coefficients beta] * (log($off) - $u))}]
            set n [expr {$n / (1.0 + [dict get $coefficients R] * $ratio)}]
            if {![ital::finite $n]} {
                ital::fail "the trapped charge is '$n' after the off hours of year $year"
            }
            lappend trace [dict create year $year segment off charge $n]
        }
        lappend years [dict create year $year charge $n shift [expr {[dict get $coefficients K] * $n}]]
    }
    return [dict create shift [dict get [lindex $years end] shift] charge $n years $years trace $trace \
        extrapolated [lsort -real [dict keys $extrapolated]] probability $probability]
}

# Make the static worst case of a mission: its highest temperature all year,
# stress probability 1 and no off time, over the same years
proc ital::nbti::worst_case {mission} {
    variable hours_a_year
    set hottest [tcl::mathfunc::max {*}[lmap segment [dict get $mission segments] {dict get $segment temperature}]]
    return [dict create years [dict get $mission years] stress_probability 1.0 off_hours 0 \
        segments [list [dict create hours $hours_a_year temperature $hottest]]]
}

# Find a mission's coefficient file
# -coefficients wins, then the mission's own coefficients key, then the shipped set.
proc ital::nbti::coefficient_path {mission given} {
    if {$given ne ""} {
        return $given
    }
    set name [expr {[dict exists $mission coefficients] ? [dict get $mission coefficients] : "shipped"}]
    if {![regexp {^[A-Za-z0-9_-]+$} $name]} {
        ital::fail "the mission names the coefficient set '$name', which is no file name under missions/coefficients"
    }
    return [file join $ital::root missions coefficients $name.tcl]
}

# List the shipped missions
proc ital::nbti::shipped {} {
    set folder [file join $ital::root missions]
    set paths [lsort [glob -nocomplain -directory $folder *.tcl]]
    if {[llength $paths] == 0} {
        ital::fail "no mission under $folder"
    }
    return $paths
}

# Write the report of the missions at PATHS beside their static worst cases
proc ital::nbti::report {paths path command} {
    set commit [string trim [exec git -C $ital::root rev-parse --short HEAD]]
    set rows {}
    set notes {}
    foreach mission_path $paths {
        set mission [mission $mission_path]
        set coefficient_path [coefficient_path $mission ""]
        set coefficients [coefficients $coefficient_path]
        set result [run $mission $coefficients]
        set worst [run [worst_case $mission] $coefficients]
        set name [file rootname [file tail $mission_path]]
        set temperatures [lmap segment [dict get $mission segments] {dict get $segment temperature}]
        set on [tcl::mathop::+ {*}[lmap segment [dict get $mission segments] {dict get $segment hours}]]
        lappend rows [list $name [file tail $coefficient_path] [dict get $mission years] \
            [dict get $mission stress_probability] [ital::number $on] [ital::number [dict get $mission off_hours]] \
            "[tcl::mathfunc::min {*}$temperatures] to [tcl::mathfunc::max {*}$temperatures]" \
            [format %.2f [dict get $result shift]] [format %.2f [dict get $worst shift]] \
            [format %.2f [expr {[dict get $worst shift] / [dict get $result shift]}]]]
        foreach temperature [dict get $result extrapolated] {
            lappend notes "The mission $name runs at $temperature C, outside the model's range, where the model is extrapolated."
        }
    }
    set text "# NBTI shifts of the shipped missions

This file is generated by `$command` (tcl/ageing/nbti.tcl) and is rewritten with each such run.

## Run

The figures come from `$command` at commit $commit, run on [clock format [clock seconds] -format %Y-%m-%d -gmt 1].

## Shifts

Each mission runs the trapping-detrapping model of Cha, Liu and Milor (2017), section Key Technical Terms and Definitions, with ITAL's own form of phi and its own detrapping law of the off hours, from zero trapped charge. The static worst case of a mission runs its highest temperature all year at a stress probability of 1 with no off time, over the same years. The shipped coefficients are not calibrated for sky130, so the shifts show the method and not the kit.

[ital::report::table {mission coefficients years {stress probability} {powered hours a year} {off hours a year} {temperatures, C} {shift, mV} {static worst case, mV} {worst case over mission}} $rows]
"
    if {[llength $notes] > 0} {
        append text "\n[join $notes { }]\n"
    }
    ital::write_file $path $text
    return $rows
}
